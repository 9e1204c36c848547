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


def test_slower_word_in_both_orders():
    print("the slower of the array's two words with k bits, whichever path it is")
    assert mb.slower_word({("d1", 1): 0.97e-9, ("d0", 1): 0.95e-9, ("d1", 2): 0.6e-9}, 1) == 0.97e-9
    assert mb.slower_word({("d1", 1): 0.95e-9, ("d0", 1): 0.97e-9, ("d0", 2): 0.6e-9}, 1) == 0.97e-9
    with pytest.raises(KeyError):
        mb.slower_word({("d1", 1): 0.95e-9}, 1)


# The drawn array

def test_array_words_mismatch_their_own_search_in_k_bits():
    print("each measured word mismatches the key of its own search in its k highest bits alone,")
    print("storing 0 there against a key of 1 on SL-DB, and 1 against a key of 0 on SLB-D")
    for word, (path, k) in mb.ARRAY_WORDS.items():
        key = mb.SEARCH_KEYS[mb.MEASURED_SEARCH[path]]
        stored = mb.array_word(word)
        mismatching = [bit for bit in range(16) if stored[bit] != key]
        assert mismatching == list(range(16 - k, 16))
        assert {stored[bit] for bit in mismatching} == {0 if path == "d0" else 1}
    assert mb.array_word(15) == [1] * 15 + [0]
    assert mb.array_word(14) == [0] * 15 + [1]
    print("both paths and every k are measured once")
    assert sorted(mb.ARRAY_WORDS.values()) == sorted((path, k) for path in ("d0", "d1") for k in mb.KS)
    print("an unmeasured word stores both levels, so that it discharges in every search")
    for word in set(range(16)) - set(mb.ARRAY_WORDS):
        assert set(mb.array_word(word)) == {0, 1}
    print("every measured search follows a search with the other key")
    for search in mb.MEASURED_SEARCH.values():
        assert search >= 1 and mb.SEARCH_KEYS[search] != mb.SEARCH_KEYS[search - 1]


def test_array_search_times_at_100_mhz():
    print("the first search rises after the settling time, each next one 10 ns later, its key 2.5 ns before")
    assert mb.search_times(0)[0] == pytest.approx(mb.ARRAY_SETTLE)
    rise, launch = mb.search_times(2)
    assert rise == pytest.approx(mb.ARRAY_SETTLE + 20e-9)
    assert launch == pytest.approx(rise - 2.5e-9)
    assert mb.array_pwl([(0, 0), (5e-9, 1), (15e-9, 0)]) == "pwl(0 0 5e-09 0 5.1e-09 {vdd} 1.5e-08 {vdd} 1.51e-08 0)"


def array_levels(tmp_path, switches=16):
    word = tmp_path / "tcam_word.spice"
    word.write_text("* tcam_word\n")
    level = tmp_path / "tcam_array.spice"
    lines = (CASES / "model_array.spice").read_text().splitlines(keepends=True)
    level.write_text("".join(line for line in lines if switches == 16 or not line.startswith("xsw15 ")))
    return word, level


def test_array_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(mb, "ARRAY_LEVELS", array_levels(tmp_path))
    env = SimpleNamespace(header="header.spice", netlist="cells.spice", vddp=VDD, cells=mb.Netlist(CASES / "model_cells.spice"))
    deck, vectors, levels = mb.array_deck(env)
    text = deck.text()
    lines = text.splitlines()
    print("SEARCH, 16 key bits and 51 held inputs through kit buffers, 16 MATCH loads, no multiplier")
    assert sum(line.endswith(" sg13g2_buf_2") for line in lines) == 1 + 16 + 51
    assert sum(line.endswith(" sg13g2_inv_1") for line in lines) == 16
    assert " m=" not in text.lower()
    print("SEARCH rises at 5, 15 and 25 ns, the key turns to ones at 12.5 ns and back at 22.5 ns")
    search = next(line for line in lines if line.startswith("vsearch "))
    assert "5e-09 0 5.1e-09 {vdd} 1e-08 {vdd} 1.01e-08 0 1.5e-08 0 1.51e-08 {vdd}" in search
    key = next(line for line in lines if line.startswith("vkey "))
    assert key.endswith("pwl(0 0 1.25e-08 0 1.26e-08 {vdd} 2.25e-08 {vdd} 2.26e-08 0)")
    print("word 15 stores 0 in bit 15 and 1 in bit 0; VDDP, the MIM plates and the first key's SLB start high")
    assert ".ic v(xarr.xw15.xs3.xc3_d)=0" in lines and ".ic v(xarr.xw15.xs0.xc0_d)={vdd}" in lines
    for node in ("xarr.vddp", "xarr.ml15", "xarr.xsw0.x2.1", "xarr.xsw15.x5.1", "xarr.slb15", "xarr.mblb3"):
        assert f".ic v({node})={{vdd}}" in lines
    assert ".ic v(xarr.sl15)={vdd}" not in lines
    print("the stored states of the ten measured words are kept, and their SO")
    assert len(levels) == 10 * 64 and all(f"v({name})" in vectors for name, _ in levels)
    assert {"v(xarr.so15)", "v(xarr.so6)", "v(xarr.eval)", "v(xarr.vddp)", "v(xarr.ml0)"} <= set(vectors)
    assert "v(xarr.so0)" not in vectors


def test_array_deck_without_its_levels_fails(tmp_path, monkeypatch):
    env = SimpleNamespace(header="header.spice", netlist="cells.spice", vddp=VDD, cells=mb.Netlist(CASES / "model_cells.spice"))
    word, level = array_levels(tmp_path, switches=15)
    monkeypatch.setattr(mb, "ARRAY_LEVELS", (word, level))
    print("an array with 15 periphery switches fails")
    with pytest.raises(mb.BenchError, match="15 periphery switches"):
        mb.array_deck(env)
    print("a missing array level fails")
    level.unlink()
    with pytest.raises(mb.BenchError, match="make array"):
        mb.array_deck(env)


def array_table(delays, vddp=None, ml_low=()):
    """Waves of the array bench: EVAL rising 0.3 ns after each search rise, every measured SO
    rising that delay after EVAL at mid-supply in its own search, and also 0.1 ns after it in
    the other measured search, where it mismatches in the other bits."""
    time = np.linspace(0, mb.search_times(2)[0] + 6e-9, 30001)
    table = {"time": time, "v(xarr.eval)": np.zeros_like(time),
             "v(xarr.vddp)": np.full_like(time, VDD) if vddp is None else vddp(time)}
    evals = {}
    for search in range(3):
        rise = mb.search_times(search)[0]
        table["v(xarr.eval)"] += np.clip((time - rise - 0.25e-9) / 100e-12, 0, 1) * (time < rise + 5e-9)
        evals[search] = rise + 0.3e-9
    table["v(xarr.eval)"] *= VDD
    for word in range(16):
        table[f"v(xarr.ml{word})"] = np.full_like(time, 0.1 if word in ml_low else VDD)
    for word, (path, k) in mb.ARRAY_WORDS.items():
        so = np.zeros_like(time)
        for search in (1, 2):
            t_eval = evals[search]
            delay = delays[path, k] if search == mb.MEASURED_SEARCH[path] else 0.1e-9
            so += (time >= t_eval + delay - 50e-12) * (time < t_eval + 4e-9) * np.clip((time - t_eval - delay + 50e-12) / 100e-12, 0, 1)
        table[f"v(xarr.so{word})"] = VDD * so
    return table, evals


def test_array_delays_in_their_own_search():
    delays = {(path, k): (1.0 if path == "d0" else 1.5) * 1e-9 / k for path in ("d0", "d1") for k in mb.KS}
    table, _ = array_table(delays)
    print("SL-DB words trip 1 / k ns and SLB-D words 1.5 / k ns after EVAL, each in its own search")
    measured = mb.array_delays(table, VDD)
    assert measured == {key: pytest.approx(value, rel=2e-3) for key, value in delays.items()}
    print("a word whose SO never rises in its search reports the window")
    table["v(xarr.so14)"] = np.where(table["time"] > mb.search_times(2)[0], 0.0, table["v(xarr.so14)"])
    assert mb.array_delays(table, VDD)["d1", 1] == tm.WINDOW


def test_settled_start():
    delays = {(path, k): 1e-9 / k for path in ("d0", "d1") for k in mb.KS}
    print("VDDP at VDD and every line precharged: VDDP is returned")
    assert mb.check_settled(array_table(delays)[0], VDD) == pytest.approx(VDD)
    print("VDDP 2 % low when the first search rises fails")
    with pytest.raises(mb.BenchError, match="VDDP"):
        mb.check_settled(array_table(delays, vddp=lambda t: np.full_like(t, 0.98 * VDD))[0], VDD)
    print("match line 3 left low fails, and is named")
    with pytest.raises(mb.BenchError, match="lines 3 are"):
        mb.check_settled(array_table(delays, ml_low=(3,))[0], VDD)


def test_evaluate_supply_over_the_single_bit_windows():
    delays = {(path, k): (1e-9 if path == "d0" else 2e-9) / k for path in ("d0", "d1") for k in mb.KS}
    _, evals = array_table(delays)
    # VDDP 100 mV low for the first nanosecond of each measured evaluate
    dips = [(evals[search], evals[search] + 1e-9) for search in (1, 2)]
    table, _ = array_table(delays, vddp=lambda t: VDD - 0.1 * sum((t >= a) & (t < b) for a, b in dips))
    print("a 100 mV dip over the whole 1 ns window and half the 2 ns window: 75 mV low on average")
    assert mb.evaluate_supply(table, delays, VDD) == pytest.approx(VDD - 0.075, abs=1e-3)
    print("the windows swapped between the paths give the same mean, and a shorter window a lower one")
    swapped = {(path, k): delays["d1" if path == "d0" else "d0", k] for path, k in delays}
    assert mb.evaluate_supply(table, swapped, VDD) == pytest.approx(VDD - 0.075, abs=1e-3)
    short = {key: 0.5e-9 for key in delays}
    assert mb.evaluate_supply(table, short, VDD) == pytest.approx(VDD - 0.1, abs=1e-3)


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


# Supply of the stage

def test_characterisation_runs_the_stage_and_phases_on_vddp():
    env = SimpleNamespace(header="header.spice", netlist="cells.spice", flat=True, vdd=VDD, vddp=1.05)
    print("the dc sweep: stages, EVAL and the search lines on VDDP at 1.05 V; the cells and the forced bit lines on VDD")
    dc = mb.dc_deck(env)[0].text().splitlines()
    assert "vddp vddp 0 1.05000" in dc and "vdd vdd 0 {vdd}" in dc
    assert "xk ml_k vddp vddp so_k match_k vddp vdd 0 ml_stage" in dc
    xb = next(line for line in dc if line.startswith("xb ")).split()
    assert xb[1:7] == ["vdd", "0", "vdd", "0", "0", "vddp"] and xb[-7:-1] == ["vdd", "ml_xb", "vddp", "vdd", "0", "0"]
    print("the C_ML transient: PRE_B and EVAL rise to 1.05 V and the word's stage sits on VDDP")
    cml = mb.cml_deck(env, 0.6)[0].text().splitlines()
    assert next(line for line in cml if line.startswith("veval ")).endswith(" 1.05000)")
    assert "xwst ml pre_b vddp so xw_match vddp vdd 0 ml_stage" in cml
    print("the sense table: every stage on VDDP")
    sense = mb.sense_deck(env, 0.6, 20e-6, 2e-6, 40e-15)[0].text().splitlines()
    stages = [line for line in sense if line.endswith(" ml_stage")]
    assert stages and all(line.split()[1:7] == [line.split()[1], "vddp", "vddp", line.split()[4], line.split()[5], "vddp"]
                          for line in stages)


def test_start_level_on_a_lower_supply():
    time = np.linspace(0, 2e-9, 2001)
    evaluate = np.clip((time - mb.CML_EVAL) / 100e-12, 0, 1) * 1.05
    ml = 1.05 + 0.1 * np.clip((time - mb.CML_EVAL) / 100e-12, 0, 1)
    print("EVAL rising to a VDDP of 1.05 V reaches 95 % of it, never 95 % of VDD")
    assert mb.start_level(time, ml, evaluate, 1.05) == pytest.approx(1.145, abs=2e-3)
    with pytest.raises(mb.BenchError, match="EVAL did not rise"):
        mb.start_level(time, ml, evaluate, VDD)
