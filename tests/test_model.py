"""Match-line model tests."""

import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import model_bench as mb  # noqa: E402
import tcam_model as tm  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2
GRID = np.linspace(0.0, 1.5, 151)


def line(stack=20e-6, stack_d0=None, leak=0.0, keeper=1e-12, **figures):
    """A match line with constant currents, 40 fF, trip at 0.6 V and a flat 100 ps sense delay."""
    values = dict(vdd=VDD, ml_v=GRID, trip_v=0.6, c_ml=40e-15, c_wiring=16e-15, v_start=VDD, q_turn_on=0.0,
                  sense_current=[1e-6, 1e-3], sense_delay=[100e-12, 100e-12])
    values.update(figures)
    flat = np.ones_like(GRID)
    return tm.Characterisation(stack_d1=stack * flat, stack_d0=(stack if stack_d0 is None else stack_d0) * flat,
                               leak=leak * flat, keeper=keeper * flat, **values)


# Discharge

def test_constant_current_discharge():
    ch = line()
    print("one stack of 20 uA on 40 fF from 1.2 V to the 0.6 V trip: 1.2 ns, and 100 ps to SO")
    t_trip, v = tm.integrate(ch, 1, trip=ch.trip_v)
    assert v == ch.trip_v
    assert t_trip == pytest.approx(40e-15 * 0.6 / 20e-6, rel=1e-4)
    delay, tripped = tm.search_delay(ch, 1)
    assert tripped
    assert delay == pytest.approx(1.2e-9 + 100e-12, rel=1e-4)


def test_two_bits_halve_the_discharge():
    ch = line()
    print("two mismatching bits draw twice the current: 0.6 ns to the trip")
    t_one, _ = tm.integrate(ch, 1, trip=ch.trip_v)
    t_two, _ = tm.integrate(ch, 2, trip=ch.trip_v)
    assert t_two == pytest.approx(t_one / 2, rel=1e-4)
    assert tm.search_delay(ch, 16)[0] == pytest.approx(1.2e-9 / 16 + 100e-12, rel=1e-4)


def test_keeper_and_leak_act_with_their_signs():
    print("a 4 uA keeper slows one stack to 16 uA net; 15 leaks of 0.2 uA speed it to 19 uA")
    held = line(keeper=4e-6)
    assert tm.integrate(held, 1, trip=held.trip_v)[0] == pytest.approx(24e-15 / 16e-6, rel=1e-4)
    leaky = line(keeper=4e-6, leak=0.2e-6)
    assert tm.integrate(leaky, 1, trip=leaky.trip_v)[0] == pytest.approx(24e-15 / 19e-6, rel=1e-4)


def test_turn_on_and_start_level_add_to_the_delay():
    print("a 20 fC turn-on charge at 20 uA is 1 ns; a start 0.1 V above VDD adds 0.2 ns")
    ch = line(q_turn_on=20e-15, v_start=1.3)
    assert tm.turn_on_time(ch) == pytest.approx(1e-9, rel=1e-6)
    assert tm.search_delay(ch, 1)[0] == pytest.approx(1e-9 + 1.4e-9 + 100e-12, rel=1e-4)


def test_line_that_never_precharges_fails_its_search():
    print("a line left at 0.19 V, below the 0.6 V trip, reports the window; 0.9 V still senses")
    low = line(v_start=0.19)
    tm.check(low)
    assert tm.search_delay(low, 1) == (tm.WINDOW, False)
    assert tm.match_margin(low) < 0
    weak = line(v_start=0.9)
    assert tm.search_delay(weak, 1)[0] == pytest.approx(40e-15 * 0.3 / 20e-6 + 100e-12, rel=1e-4)
    with pytest.raises(tm.CharacterisationError):
        tm.check(line(v_start=1.6))


def test_sense_delay_from_the_table():
    ch = line(sense_current=[10e-6, 40e-6], sense_delay=[300e-12, 100e-12])
    print("sense delay half way between 10 and 40 uA on a log scale: 200 ps")
    assert tm.sense_delay(ch, 20e-6) == pytest.approx(200e-12, rel=1e-6)
    assert tm.sense_delay(ch, 1e-6) == pytest.approx(300e-12)
    assert tm.sense_delay(ch, 1e-3) == pytest.approx(100e-12)


def test_a_held_line_reports_the_window():
    print("a keeper stronger than the stack: the window, not a crash")
    ch = line(keeper=30e-6)
    assert tm.search_delay(ch, 1) == (tm.WINDOW, False)
    slow = line(stack=2e-6)
    print("a line that trips after the window: the window")
    assert tm.search_delay(slow, 1) == (tm.WINDOW, False)


def test_sign_errors_are_rejected():
    print("a stack that charges ML, or a keeper that discharges it, is refused")
    with pytest.raises(tm.CharacterisationError, match="does not discharge"):
        line(stack=-20e-6)
    with pytest.raises(tm.CharacterisationError, match="does not discharge"):
        line(stack_d0=-20e-6)
    with pytest.raises(tm.CharacterisationError, match="does not hold ML up"):
        line(keeper=-1e-6)
    with pytest.raises(tm.CharacterisationError, match="charges ML"):
        line(leak=-1e-9)


def test_wiring_only_capacitance_is_rejected():
    print("a C_ML equal to the extracted wiring sum holds no device charge and is refused")
    with pytest.raises(tm.CharacterisationError, match="wiring alone"):
        line(c_ml=16e-15, c_wiring=16e-15)
    with pytest.raises(tm.CharacterisationError, match="wiring alone"):
        line(c_ml=18e-15, c_wiring=16e-15)
    assert line(c_ml=41e-15, c_wiring=16e-15).c_ml == 41e-15


def test_garbled_characterisation_is_rejected():
    print("not-a-number, a short sweep, a trip outside the supply and a falling sweep are refused")
    with pytest.raises(tm.CharacterisationError, match="not a number"):
        line(trip_v=math.nan)
    flat = np.ones(5)
    with pytest.raises(tm.CharacterisationError, match="points"):
        tm.Characterisation(vdd=VDD, ml_v=np.linspace(0, 1.3, 5), stack_d1=flat, stack_d0=flat, leak=0 * flat,
                            keeper=flat, trip_v=0.6, c_ml=40e-15, c_wiring=0, v_start=VDD, q_turn_on=0,
                            sense_current=[1e-6, 1e-5], sense_delay=[1e-10, 1e-10])
    with pytest.raises(tm.CharacterisationError, match="trip"):
        line(trip_v=1.15)
    with pytest.raises(tm.CharacterisationError, match="increasing"):
        line(ml_v=GRID[::-1])
    with pytest.raises(tm.CharacterisationError, match="sense"):
        line(sense_current=[1e-6], sense_delay=[1e-10])


# Worst of two

def test_slower_path_in_both_orders():
    print("the weaker compare path sets the delay, whichever it is")
    assert tm.slower_path(line(stack=20e-6, stack_d0=10e-6), 1) == "d0"
    assert tm.slower_path(line(stack=10e-6, stack_d0=20e-6), 1) == "d1"
    assert tm.slower_path(line(), 1) == "d1"


def test_worst_error_in_both_orders():
    print("the larger error of the two paths is reported")
    simulated = {"d1": 1.0e-9, "d0": 1.0e-9}
    assert mb.worst_error({"d1": 1.2e-9, "d0": 1.05e-9}, simulated) == (pytest.approx(20.0), "d1")
    assert mb.worst_error({"d1": 1.05e-9, "d0": 0.8e-9}, simulated) == (pytest.approx(20.0), "d0")
    print("the larger words' delays do not enter the single-bit error")
    simulated.update(k2=0.1e-9)
    assert mb.worst_error({"d1": 1.2e-9, "d0": 1.05e-9}, simulated) == (pytest.approx(20.0), "d1")


def test_percent_error_of_a_fast_and_a_slow_model():
    print("0.9 and 1.1 ns against 1.0 ns are both 10 %; 1.0 ns against 0.8 ns is 25 %")
    assert mb.percent_error(0.9e-9, 1.0e-9) == pytest.approx(10.0)
    assert mb.percent_error(1.1e-9, 1.0e-9) == pytest.approx(10.0)
    assert mb.percent_error(1.0e-9, 0.8e-9) == pytest.approx(25.0)
    print("a simulated delay of zero or not a number is refused")
    for simulated in (0.0, -1e-9, math.nan):
        with pytest.raises(mb.BenchError, match="not positive"):
            mb.percent_error(1e-9, simulated)


def test_slower_single_bit_word_in_both_orders():
    print("the slower of the two single-bit words, whichever path it is")
    assert mb.single_bit_delay({"d1": 0.97e-9, "d0": 0.95e-9, "k2": 0.6e-9}) == 0.97e-9
    assert mb.single_bit_delay({"d1": 0.95e-9, "d0": 0.97e-9, "k2": 0.6e-9}) == 0.97e-9
    with pytest.raises(KeyError):
        mb.single_bit_delay({"d1": 0.95e-9})


# Extracted words

def test_mismatching_words():
    print("two bits through SLB-D: bits 14 and 15 store 1 against a key of 0, the rest match at 1")
    word = mb.mismatching_word(2, "d1")
    assert word == [(1, 1)] * 14 + [(1, 0)] * 2
    print("16 bits through SL-DB: every bit stores 0 against a key of 1")
    assert mb.mismatching_word(16, "d0") == [(0, 1)] * 16
    assert mb.mismatching_word(1, "d0") == [(0, 0)] * 15 + [(0, 1)]
    for k, path in ((0, "d1"), (17, "d1"), (2, "d2")):
        with pytest.raises(ValueError):
            mb.mismatching_word(k, path)


@pytest.mark.parametrize("stacks, path", [((20e-6, 10e-6), "d0"), ((10e-6, 20e-6), "d1")])
def test_larger_words_take_the_slower_path(stacks, path):
    print(f"stacks of {stacks[0] * 1e6:.0f} and {stacks[1] * 1e6:.0f} uA: the larger words mismatch through {path}")
    words, paths = mb.search_words(line(stack=stacks[0], stack_d0=stacks[1]))
    assert paths == {k: path for k in mb.WORD_KS}
    assert words["d1"] == mb.mismatching_word(1, "d1") and words["d0"] == mb.mismatching_word(1, "d0")
    for k in mb.WORD_KS:
        assert words[f"k{k}"] == mb.mismatching_word(k, path)


def test_word_deck_gives_every_word_its_own_instances():
    env = SimpleNamespace(header="header.spice", netlist="cells.spice", flat=True)
    words = {"d1": mb.mismatching_word(1, "d1"), "k4": mb.mismatching_word(4, "d0")}
    text, vectors, levels = mb.word_deck(env, words)
    text = text.text()
    print("two words: eight slices, two stages, no multiplier, bits 12 to 15 of k4 on SL-DB")
    assert sum(line.endswith(" tcam_slice4") for line in text.splitlines()) == 8
    assert sum(line.endswith(" ml_stage") for line in text.splitlines()) == 2
    assert " m=" not in text.lower()
    assert "* word k4: bits 12, 13, 14, 15 mismatching" in text
    # bit lines idle high, key 1 (SL high, SLB low) and D started low in the four cells of the far slice
    far = next(line for line in text.splitlines() if line.startswith("xwk4s3 "))
    assert far.split()[1:25] == (["vdd"] * 4 + ["vdd", "0"]) * 4
    assert ".ic v(xwk4s3.xc3_d)=0" in text and ".ic v(xwk4s3.xc3_db)={vdd}" in text
    print("the single-bit word on SLB-D: key 0 in bit 15 alone, D started high")
    far = next(line for line in text.splitlines() if line.startswith("xwd1s3 ")).split()
    assert far[5:25:6] == ["vdd", "vdd", "vdd", "0"] and far[6:25:6] == ["0", "0", "0", "vdd"]
    assert ".ic v(xwd1s3.xc3_d)={vdd}" in text
    assert {"v(wk4_eval)", "v(wk4_so)", "v(wd1_so)"} <= set(vectors)
    assert len(levels) == 2 * 16 * 4


def word_waves(so_rise):
    time = np.linspace(0, 8e-9, 8001)
    evaluate = np.clip((time - 2.0e-9) / 100e-12, 0, 1) * VDD
    # SO glitches high before EVAL and falls again, to test that only a rise after EVAL counts
    glitch = (time > 0.5e-9) & (time < 0.8e-9)
    rise = np.zeros_like(time) if so_rise is None else np.clip((time - so_rise) / 100e-12, 0, 1)
    return time, evaluate, VDD * np.maximum(glitch, rise)


def test_word_delay_from_eval_to_so():
    print("EVAL at mid-supply at 2.05 ns, SO at mid-supply at 3.00 ns: 0.95 ns")
    time, evaluate, so = word_waves(2.95e-9)
    assert mb.word_delay(time, evaluate, so, VDD) == pytest.approx(0.95e-9, rel=1e-3)
    print("EVAL and SO swapped: SO has no rising edge after the first crossing of EVAL")
    assert mb.word_delay(time, so, evaluate, VDD) != pytest.approx(0.95e-9, rel=0.2)
    print("an SO that never rises, or rises after 5 ns, reports the window")
    assert mb.word_delay(*word_waves(None), VDD) == tm.WINDOW
    assert mb.word_delay(*word_waves(7.1e-9), VDD) == tm.WINDOW
    print("a flat EVAL fails")
    with pytest.raises(mb.BenchError, match="EVAL"):
        mb.word_delay(time, np.zeros_like(time), so, VDD)


def test_word_delays_from_a_table(tmp_path):
    time, evaluate, so = word_waves(2.95e-9)
    _, _, never = word_waves(None)
    columns = {"time": time, "v(wd1_eval)": evaluate, "v(wd1_so)": so, "v(wk2_eval)": evaluate, "v(wk2_so)": never}
    path = tmp_path / "word.txt"
    path.write_text(" ".join(columns) + "\n"
                    + "".join(" ".join(f"{wave[i]:.6e}" for wave in columns.values()) + "\n"
                              for i in range(len(time))))
    print("a word that trips at 0.95 ns and one that never trips: 0.95 ns and the window")
    table = mb.read_tables(path, list(columns)[1:], "time")
    assert mb.word_delays(table, ["d1", "k2"], VDD) == {"d1": pytest.approx(0.95e-9, rel=1e-3), "k2": tm.WINDOW}
    print("a table without the k2 word's SO fails")
    path.write_text(path.read_text().replace("v(wk2_so)", "v(wk2_s0)", 1))
    with pytest.raises(tm.CharacterisationError, match="lacks"):
        mb.read_tables(path, list(columns)[1:], "time")


# Matching word

def test_margin_of_a_linear_keeper():
    g, leak = 8e-6, 0.5e-9
    keeper = g * (VDD - GRID)
    ch = tm.Characterisation(vdd=VDD, ml_v=GRID, stack_d1=20e-6 * np.ones_like(GRID),
                             stack_d0=20e-6 * np.ones_like(GRID), leak=leak * np.ones_like(GRID), keeper=keeper,
                             trip_v=0.7, c_ml=40e-15, c_wiring=16e-15, v_start=1.35, q_turn_on=0.0,
                             sense_current=[1e-6, 1e-3], sense_delay=[1e-10, 1e-10])
    settled = VDD - 16 * leak / g
    expected = settled + (1.35 - settled) * math.exp(-g * tm.WINDOW / 40e-15) - 0.7
    print(f"keeper of 8 uS against 16 leaks of 0.5 nA from 1.35 V: margin {expected * 1e3:.2f} mV")
    assert tm.match_margin(ch) == pytest.approx(expected, abs=1e-5)


def test_false_miss_probability():
    print("a margin of 6 sigma misses with 9.866e-10")
    assert tm.false_miss_probability(0.3, 0.05) == pytest.approx(9.8659e-10, rel=1e-4)
    assert tm.false_miss_probability(-0.3, 0.05) == pytest.approx(1 - 9.8659e-10)
    assert tm.false_miss_log10(0.3, 0.05) == pytest.approx(math.log10(9.8659e-10), rel=1e-4)
    print("beyond the smallest double the tail is still told apart")
    assert tm.false_miss_log10(0.5, 0.01) < tm.false_miss_log10(0.5, 0.012) < -300


def test_zero_spread_is_refused():
    print("instances that did not vary, or a spread of zero, are refused")
    with pytest.raises(ValueError, match="zero"):
        tm.spread([0.52, 0.52, 0.52])
    with pytest.raises(ValueError, match="two values"):
        tm.spread([0.52])
    with pytest.raises(ValueError, match="not positive"):
        tm.false_miss_probability(0.5, 0.0)
    mean, sigma = tm.spread([0.50, 0.52, 0.54])
    assert (mean, sigma) == (pytest.approx(0.52), pytest.approx(0.02))


# Tables and netlists

def test_reads_the_dc_case():
    table = tm.read_table(CASES / "model_dc.txt", ["v(ml)", "i(vam_xa)", "i(vam_xb)", "i(vam_xc)", "i(vam_k)", "v(so_t)"])
    figures = mb.dc_figures(table, VDD)
    print("four leaks of 0.1 nA, stacks of 20 and 10 uA, a keeper of 1 uA and a trip at 0.7 V")
    assert figures["leak"] == pytest.approx(1e-10)
    assert figures["stack_d1"] == pytest.approx(20e-6)
    assert figures["stack_d0"] == pytest.approx(10e-6)
    assert figures["keeper"] == pytest.approx(1e-6)
    assert figures["trip_v"] == pytest.approx(0.7, abs=1e-9)


def test_missing_or_garbled_tables_fail(tmp_path):
    columns = ["v(ml)", "i(vam_xa)"]
    print("a missing file, a missing column, a garbled number, a short row and nan all fail")
    with pytest.raises(tm.CharacterisationError, match="missing"):
        tm.read_table(tmp_path / "dc.txt", columns)
    text = (CASES / "model_dc.txt").read_text()
    cases = {
        "lacks": text.replace("i(vam_xa)", "i(vam_xq)"),
        "could not convert": text.replace("4.0000000e-10", "4.0O00000e-10", 1),
        "unequal": text.rstrip("\n").rsplit(" ", 1)[0] + "\n",
        "not a number": text.replace("4.0000000e-10", "nan", 1),
        "no data": text.splitlines()[0] + "\n",
    }
    for message, garbled in cases.items():
        path = tmp_path / "dc.txt"
        path.write_text(garbled)
        with pytest.raises(tm.CharacterisationError, match=message):
            tm.read_table(path, columns)


def test_reads_a_table_split_by_wrdata(tmp_path):
    vectors = [f"v(n{i})" for i in range(45)]
    header = " time " + " ".join(vectors[:40]) + "\n"
    (tmp_path / "t.txt").write_text(header + "".join(f" {t} " + " ".join("1.0" for _ in range(40)) + "\n"
                                                     for t in (0, 1, 2)))
    print("the vectors past the 40th are read from t.txt.40, which is missing here")
    with pytest.raises(tm.CharacterisationError, match="missing"):
        mb.read_tables(tmp_path / "t.txt", vectors, "time")
    (tmp_path / "t.txt.40").write_text(" time " + " ".join(vectors[40:]) + "\n"
                                       + "".join(f" {t} " + " ".join("2.0" for _ in range(5)) + "\n"
                                                 for t in (0, 1, 2)))
    table = mb.read_tables(tmp_path / "t.txt", vectors, "time")
    assert table["v(n44)"][0] == 2.0 and table["v(n0)"][2] == 1.0 and table["time"][1] == 1.0


def test_wiring_of_the_case_netlist():
    cells = mb.Netlist(CASES / "model_cells.spice")
    print("four slices of 2.1 fF on ML and a stage of 2.7 fF: 11.1 fF")
    assert cells.flat_slice()
    assert cells.wiring_on("tcam_slice4", "ML") == pytest.approx(2.1e-15)
    assert cells.ml_wiring() == pytest.approx(11.1e-15)


def test_netlist_without_the_stage_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text((CASES / "model_cells.spice").read_text().split(".subckt ml_stage")[0])
    with pytest.raises(mb.BenchError, match="ml_stage"):
        mb.Netlist(path)


def test_spice_numbers():
    assert mb.spice_number("1.1f") == pytest.approx(1.1e-15)
    assert mb.spice_number("2meg") == pytest.approx(2e6)
    assert mb.spice_number("3.2e-16") == pytest.approx(3.2e-16)
    with pytest.raises(ValueError):
        mb.spice_number("f1")


# Waveform measures of the bench

def test_first_crossing():
    time = np.linspace(0, 1e-9, 11)
    wave = np.array([0, 0, 0.2, 0.6, 1.0, 1.2, 1.2, 0.8, 0.4, 0.0, 0.0])
    print("rising through 0.6 V at 0.3 ns, falling at 0.75 ns, nothing above 1.3 V")
    assert mb.first_crossing(time, wave, 0.5, rising=True) == pytest.approx(0.275e-9)
    assert mb.first_crossing(time, wave, 0.6, rising=False) == pytest.approx(0.75e-9)
    assert mb.first_crossing(time, wave, 0.5, rising=True, after=0.5e-9) is None
    assert mb.first_crossing(time, wave, 1.3, rising=True) is None


def test_ramp_capacitance_cancels_the_dc_current():
    c, dc, ramp, top, bottom = 40e-15, 3e-6, 1e-9, 1.2, 0.6
    time = np.linspace(0, 4e-9, 4001)
    start = mb.CML_START
    slope = (top - bottom) / ramp
    # the source takes the discharge current on the way down and gives it on the way up
    falling = (time > start) & (time <= start + ramp)
    rising = (time > start + ramp) & (time <= start + 2 * ramp)
    current = dc + c * slope * falling - c * slope * rising
    print("40 fF with a 3 uA DC current on both legs: 40 fF")
    assert mb.ramp_capacitance(time, current, start, ramp, top, bottom) == pytest.approx(c, rel=2e-3)


def test_turn_on_charge_of_a_late_stack():
    time = np.linspace(0, 4e-9, 4001)
    evaluate = np.clip((time - mb.CML_EVAL) / 100e-12, 0, 1) * VDD
    t_mid = mb.CML_EVAL + 50e-12
    stack = 20e-6 * (time >= t_mid + 60e-12)
    leak = np.full_like(time, -1e-9)
    print("a stack that starts 60 ps after EVAL at mid-supply leaves 1.2 fC")
    charge = mb.turn_on_charge(time, evaluate, leak - stack, leak, VDD)
    assert charge == pytest.approx(20e-6 * 60e-12, rel=2e-2)
    assert charge / 20e-6 == pytest.approx(60e-12, rel=2e-2)
