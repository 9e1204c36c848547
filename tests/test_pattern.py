"""TCAM pattern test scripts."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from pattern_schedule import (BITS, EDGE_NS, WORDS, PatternError, Schedule, codes, matches,  # noqa: E402
                              parse_pattern)

PATTERN = ROOT / "tests/cases/pattern.txt"
VDD = 1.2


def step(points, time, level):
    points += [(time, points[-1][1]), (time + EDGE_NS, level)]


def pulse(points, start, stop, level):
    points += [(start, points[-1][1]), (start + EDGE_NS, level), (stop, level), (stop + EDGE_NS, points[-1][1])]


def clean_run(schedule, idd=1e-3, leakage=2.56e-6, awake=5.12e-6, idd_logic=2e-4, logic_leakage=3e-7,
              matches_at=None, sl_delay=None, results_at=None, vssa_slopes=None, vddp_dips=None, bumps=None):
    """PWL points of every column of a run that does everything right.

    vssa_slopes gives a word's VSSA slope in V/ns while it sleeps, vddp_dips a drop of VDDP
    in V in the middle of an operation, and bumps a short pulse (net, time ns, level V)."""
    period, t = schedule.period, schedule.start
    matches_at, sl_delay, results_at, vssa_slopes = matches_at or {}, sl_delay or {}, results_at or {}, vssa_slopes or {}
    waves = {"vdd": [(0.0, VDD)], "idd": [(0.0, idd)], "idd_logic": [(0.0, idd_logic)], "pre_b_far": [(0.0, VDD)],
             "vddp": [(0.0, VDD)], "vddl": [(0.0, VDD)]}
    waves.update({f"slb{b}": [(0.0, VDD)] for b in range(BITS)})
    groups = ("match", "dcode", "ccode", "sl", "vssa", "wl")
    for name in (["eval_far", "lat_far", "hit", "valid", "stby_l"] + [f"addr{b}" for b in range(4)]
                 + [f"{group}{n}" for group in groups for n in range(16)]):
        waves[name] = [(0.0, 0.0)]

    # drop VDDP and VDDL through every sleep, and dip VDDP where asked
    for first, length in schedule.sleeps:
        pulse(waves["vddp"], t(first + 1) + 1, t(first + length + 1) + 1, 0.0)
        pulse(waves["vddl"], t(first + 2) + 1, t(first + length) + 1, 0.1)
        pulse(waves["stby_l"], t(first + 2) + 0.2, t(first + length) + 0.2, VDD)
    for k, drop in (vddp_dips or {}).items():
        pulse(waves["vddp"], t(k) + 0.3 * period, t(k) + 0.4 * period, VDD - drop)
    waves["vddp"].sort()

    # leakage while awake before the sleep and at the end of the sleep
    for window, macro, logic in ((schedule.awake_window(), awake, idd_logic),
                                 (schedule.standby_window(), leakage, logic_leakage)):
        if window:
            step(waves["idd"], window[0] - EDGE_NS, macro)
            step(waves["idd"], window[1], idd)
            step(waves["idd_logic"], window[0] - EDGE_NS, logic)
            step(waves["idd_logic"], window[1], idd_logic)

    # raise VSSA two operations into every sleep and drop it as the wake starts
    for first, length in schedule.sleeps:
        rise, fall = t(first + 2) + 1, t(first + length)
        for w in range(WORDS):
            top = 0.25 + vssa_slopes.get(w, 0.0) * (fall - rise)
            waves[f"vssa{w}"] += [(rise, 0.0), (rise + EDGE_NS, 0.25), (fall, top), (fall + EDGE_NS, 0.0)]

    # store the writes
    for k, op in enumerate(schedule.ops):
        if op.kind == "write":
            data, care = codes(op.bits)
            step(waves[f"dcode{op.word}"], t(k) + 0.75 * period, data)
            step(waves[f"ccode{op.word}"], t(k) + 0.75 * period, care)
            pulse(waves[f"wl{op.word}"], t(k) + 0.5 * period + 0.4, t(k + 1) + 0.1, VDD)

    # search, evaluate and report
    for k in schedule.searches():
        key = schedule.ops[k].bits
        for b in range(BITS):
            bit = int(key[BITS - 1 - b])
            step(waves[f"sl{b}"], t(k) + sl_delay.get(k, 0.25 * period + 0.3), bit * VDD)
            step(waves[f"slb{b}"], t(k) + sl_delay.get(k, 0.25 * period + 0.3), (1 - bit) * VDD)
        step(waves["eval_far"], t(k) + 0.5 * period + 0.2, VDD)
        step(waves["eval_far"], t(k + 1) + 0.2, 0.0)
        step(waves["lat_far"], t(k) + 0.5 * period + 0.3, VDD)
        step(waves["lat_far"], t(k + 1) + 0.1, 0.0)
        step(waves["pre_b_far"], t(k + 1) + 0.5, 0.0)
        step(waves["pre_b_far"], t(k + 1) + 0.5 * period, VDD)
        for w in range(WORDS):
            level = matches_at.get((k, w), float(bool(schedule.expected[k][w])))
            step(waves[f"match{w}"], t(k + 1) + 0.2, level * VDD)

    # register each result at the end of the next first half
    for k, op in enumerate(schedule.ops[:-1]):
        words = [w for w in range(WORDS) if op.kind == "search" and schedule.expected[k][w]]
        result = {"valid": int(op.kind == "search" and schedule.valid[k]), "hit": int(bool(words))}
        result.update({f"addr{b}": (words[0] if words else 0) >> b & 1 for b in range(4)})
        result.update(results_at.get(k, {}))
        for name, level in result.items():
            if op.kind == "search" or name == "valid":
                step(waves[name], t(k + 1) + 0.5 * period + 0.2, level * VDD)

    for net, time, level in bumps or ():
        waves[net] = sorted(waves[net] + [(time - 1e-3, float(np.interp(time - 1e-3, *zip(*waves[net])))),
                                          (time, level),
                                          (time + 1e-3, float(np.interp(time + 1e-3, *zip(*waves[net]))))])
    return waves


def write_dat(path, waves, stop, drop=()):
    # irregular steps plus every breakpoint keep the edges exact
    base = np.cumsum(np.tile([0.3, 0.9], int(stop)))
    grid = np.unique(np.concatenate([[0.0, stop], base[base < stop]] + [[p[0] for p in w] for w in waves.values()]))
    names = [name for name in sorted(waves) if name not in drop]
    columns = [grid * 1e-9] + [np.interp(grid, *zip(*waves[name])) for name in names]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e", header=" ".join(["time"] + names), comments="")
    return path


def check(*args):
    result = subprocess.run([sys.executable, "benches/pattern_check.py", *map(str, args)],
                            cwd=ROOT, capture_output=True, text=True)
    found = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return result.returncode, {name: float(value) for name, value in found.items()}, result.stderr


@pytest.fixture(scope="module")
def schedule():
    return Schedule(parse_pattern(PATTERN), 10)


def run(tmp_path, schedule, **options):
    waves = clean_run(schedule, **options)
    data = write_dat(tmp_path / "pattern.dat", waves, schedule.stop_ns)
    return check("--period-ns", schedule.period, "--data", data)


def test_pattern_file_has_the_required_cases():
    ops = parse_pattern(PATTERN)
    assert {op.kind for op in ops} == {"write", "search", "idle", "sleep", "wake"}
    writes = ops[:16]
    assert len(ops) == 677 and sum(op.kind == "search" for op in ops) == 36
    assert [op.word for op in writes] == list(range(16)) and writes[15].bits == "x" * 16
    assert ops[32].kind == "write" and ops[32].word == 15 and "0" in ops[32].bits

    # pair every key with the rules it meets
    before = [op.bits for op in writes]
    after = before[:15] + [ops[32].bits]
    searches = [(op.bits, before if k < 32 else after) for k, op in enumerate(ops[:49]) if op.kind == "search"]
    hits = [sum(matches(rule, key) for rule in rules) for key, rules in searches]
    assert all(hits[:16]) and 0 in hits[16:]
    assert sum(count > 1 for count in hits) >= 3

    inverse = str.maketrans("01", "10")
    assert any(key in rules and following == key.translate(inverse)
               for (key, rules), (following, _) in zip(searches, searches[1:]))

    for b in range(BITS):
        assert {codes(rule)[0] >> b & 1 for rule in before} == {0, 1}
        assert {codes(rule)[1] >> b & 1 for rule in before} == {0, 1}

    def misses(rule, key):
        return sum(r != "x" and r != k for r, k in zip(rule, key))
    assert any(misses(rule, key) == 1 for key, rules in searches for rule in rules)

    # a long idle awake, a long sleep, and searches from the first operation after waking
    assert [op.kind for op in ops[49:69]] == ["idle"] * 20
    assert [op.kind for op in ops[69:672]] == ["sleep"] * 600 + ["wake"] * 3
    after_sleep = [op.bits for op in ops[672:] if op.kind == "search"]
    assert ops[672].kind == "search" and len(after_sleep) == 4
    hits = [sum(matches(rule, key) for rule in after) for key in after_sleep[:3]]
    assert hits[0] > 1 and 0 in hits and ops[675].kind == "write"


@pytest.mark.parametrize("period, stop", [(10, 6811), (5, 3406)])
def test_schedule_times(period, stop):
    timing = Schedule(parse_pattern(PATTERN), period)
    levels = timing.levels()
    first_op = 1 + period
    assert len(timing.ops) == 680 and timing.stop_ns == stop
    assert timing.idle_start_ns == first_op + 677 * period
    assert timing.clock_start() == 1 and timing.reset_release() == pytest.approx(1 + 0.4 * period)
    assert levels["rst_n"] == [(0.0, 0), (timing.reset_release(), 1)]

    # the clock rises at the start and middle of every operation, except where it stops
    rises = [time for time, level in levels["clk"] if level == 1]
    falls = [time for time, level in levels["clk"] if level == 0][1:]
    assert rises[0] == 1 and rises[2] == timing.start(0) and rises[3] == timing.start(0) + period / 2
    assert falls[0] == 1 + period / 4 and len(falls) == len(rises)
    spans = [(timing.start(51), timing.start(67)), (timing.start(72), timing.start(667)),
             (timing.start(679), float("inf"))]
    assert timing.clock_stops() == spans
    for begin, end in spans:
        assert not [time for time in rises if begin <= time < end]
        assert begin - period / 2 in rises and (end == float("inf") or end in rises)
    assert rises[-1] == pytest.approx(timing.start(679) - period / 2)
    assert len(rises) == 2 * (680 + 1) - 2 * (16 + 595 + 1)

    # requests, data and sleep from the middle of the ready clock
    assert levels["req_write"][:3] == [(0.0, 0), (first_op - period / 4, 1), (first_op + 15.75 * period, 0)]
    assert levels["req_search"][1] == (first_op + 15.75 * period, 1)
    assert levels["waddr0"][1] == (first_op + 0.75 * period, 1) and levels["key15"][1] == (first_op + 15.75 * period, 1)
    assert levels["sleep"] == [(0.0, 0), (first_op + 68.75 * period, 1), (first_op + 668.75 * period, 0)]
    assert timing.sample_time(16) == first_op + 17.35 * period and timing.result_time(16) == first_op + 17.75 * period
    assert timing.window(16) == (first_op + 16 * period, first_op + 17 * period)

    # stored states after every write and once after the wake
    checks = [time for time, _ in timing.state_checks]
    assert len(checks) == 18 and checks[15:] == [first_op + 16.2 * period, first_op + 33.2 * period,
                                                 first_op + 676.2 * period]
    assert [len(words) for _, words in timing.state_checks] == list(range(1, 17)) + [16, 16]
    assert timing.retention_checks == [(first_op + 672.2 * period, timing.state_checks[-2][1])]

    # leakage windows and the quiet span
    assert timing.measured_sleep() == (69, 600)
    assert timing.awake_window() == (first_op + 69 * period - 5, first_op + 69 * period)
    assert timing.standby_window() == (first_op + 667 * period - 5, first_op + 667 * period)
    end = first_op + 667 * period
    assert timing.slope_windows() == ((end - 150, end - 50), (end - 50, end))
    assert timing.quiet_span() == (first_op + 49 * period, end)


def test_any_sequence_of_operations(tmp_path):
    pattern = tmp_path / "rules.txt"
    pattern.write_text("write 3 1x0x1x0x1x0x1x0x\nsearch 1000100010001000\nidle 2\n"
                       + "".join(f"write {w} {w:016b}\n" for w in range(16) if w != 3)
                       + "write 3 1x0x1x0x1x0x1x0x\nsearch 0000000000000101\nsearch 1000100010001000\n")
    timing = Schedule(parse_pattern(pattern), 10)
    kinds = [op.kind for op in timing.ops[:timing.pattern_ops]]
    assert kinds == ["write", "search", "idle", "idle"] + ["write"] * 16 + ["search"] * 2

    # before every word is written, only word 3 is predicted and the result is not valid
    assert timing.expected[1] == [None] * 3 + [True] + [None] * 12 and not timing.valid[1]
    assert timing.expected[20] == [w == 5 for w in range(16)] and timing.valid[20]
    assert [w for w in range(16) if timing.expected[21][w]] == [3] and timing.valid[21]
    assert timing.first_rules[3] == "1x0x1x0x1x0x1x0x" and timing.first_rules[0] == "0" * 16


@pytest.mark.parametrize("period", [10, 5])
def test_clean_run(tmp_path, period):
    code, figures, log = run(tmp_path, Schedule(parse_pattern(PATTERN), period))
    assert code == 0, log
    assert figures["errors"] == 0 and figures["state_errors"] == 0 and figures["searches"] == 36
    assert figures["retention_errors"] == 0 and figures["wakes"] == 1
    assert figures["energy_pj"] == pytest.approx(1.44 * period, rel=0.01)
    assert figures["leakage_na_per_bit"] == pytest.approx(10, rel=0.01)
    assert figures["awake_leakage_na_per_bit"] == pytest.approx(20, rel=0.01)
    assert figures["logic_leakage_na"] == pytest.approx(300, rel=0.01)
    assert figures["vssa_cdvdt_na"] == pytest.approx(0, abs=1e-6) and figures["vssa_low_v"] == pytest.approx(0.25)
    assert figures["vssa_headroom_v"] == pytest.approx(VDD - 0.25)
    assert figures["eval_sl_gap_ps"] == pytest.approx(250 * period + 100)
    assert figures["lat_pre_gap_ps"] == pytest.approx(400)


def test_clean_run_droop_and_sleep_levels(tmp_path, schedule):
    code, figures, log = run(tmp_path, schedule)
    assert code == 0, log
    assert figures["vddp_droop_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["sleep_glitch_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["vddl_asleep_v"] == pytest.approx(0.1)


@pytest.mark.parametrize("dips", [{20: 0.06, 40: 0.12}, {20: 0.12, 40: 0.06}])
def test_largest_vddp_droop_awake_wins(tmp_path, schedule, dips):
    code, figures, log = run(tmp_path, schedule, vddp_dips=dips)
    assert code == 0, log
    assert figures["vddp_droop_mv"] == pytest.approx(120, abs=0.1)
    assert figures["vddp_droop_pct"] == pytest.approx(10, abs=0.01)


def test_vddp_off_in_the_sleep_is_no_droop(tmp_path, schedule):
    first, length = schedule.sleeps[0]
    code, figures, log = run(tmp_path, schedule, vddp_dips={first + length + 2: 0.5})
    assert code == 0, log
    assert figures["vddp_droop_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("bumps", [[("wl5", 0, 0.06), ("lat_far", -1, 0.08)],
                                   [("wl5", 0, 0.08), ("lat_far", -1, 0.06)]])
def test_highest_sleep_excursion_wins(tmp_path, schedule, bumps):
    first, length = schedule.sleeps[0]
    middle = schedule.start(first + length // 2)
    wake = schedule.start(first + length + 2) + 1
    moments = {0: middle, -1: wake}
    code, figures, log = run(tmp_path, schedule, bumps=[(net, moments[at], level) for net, at, level in bumps])
    assert code == 0, log
    assert figures["sleep_glitch_mv"] == pytest.approx(80, abs=0.1)


def test_excursion_outside_the_sleep_is_not_counted(tmp_path, schedule):
    first, length = schedule.sleeps[0]
    before = schedule.start(first) + 0.4 * schedule.period
    after = schedule.start(first + length + 3) + 0.5
    code, figures, log = run(tmp_path, schedule, bumps=[("eval_far", before, 0.3), ("wl2", after, 0.3)])
    assert code == 0, log
    assert figures["sleep_glitch_mv"] == pytest.approx(0, abs=1e-6)


def test_energy_and_leakage_scale(tmp_path, schedule):
    code, figures, log = run(tmp_path, schedule, idd=2e-3, leakage=5.12e-6, awake=2.56e-6)
    assert code == 0, log
    assert figures["energy_pj"] == pytest.approx(26.4, rel=0.01)
    assert figures["leakage_na_per_bit"] == pytest.approx(20, rel=0.01)
    assert figures["awake_leakage_na_per_bit"] == pytest.approx(10, rel=0.01)


@pytest.mark.parametrize("macro, logic", [(2.56e-6, 1.28e-6), (1.28e-6, 2.56e-6)])
def test_logic_leakage_stays_apart(tmp_path, schedule, macro, logic):
    code, figures, log = run(tmp_path, schedule, leakage=macro, logic_leakage=logic)
    assert code == 0, log
    assert figures["leakage_na_per_bit"] == pytest.approx(macro / 256 * 1e9, rel=0.01)
    assert figures["logic_leakage_na"] == pytest.approx(logic * 1e9, rel=0.01)


def test_vssa_slope_of_a_known_ramp(tmp_path, schedule):
    # 4 uV/ns moves the mean by 0.4 mV in 100 ns: 0.4 mV / 100 ns * 250 fF / 16 = 0.0625 nA
    code, figures, log = run(tmp_path, schedule, vssa_slopes={3: 4e-6})
    assert code == 0, log
    assert figures["vssa_cdvdt_na"] == pytest.approx(0.0625, rel=0.01)
    assert figures["vssa_low_v"] == pytest.approx(0.25, abs=1e-4)


@pytest.mark.parametrize("slopes", [{2: 2e-6, 9: -5e-6}, {2: -5e-6, 9: 2e-6}])
def test_steepest_vssa_wins_either_sign(tmp_path, schedule, slopes):
    code, figures, log = run(tmp_path, schedule, vssa_slopes=slopes)
    assert code == 0, log
    assert figures["vssa_cdvdt_na"] == pytest.approx(0.078125, rel=0.01)

    # the falling word ends lowest and the rising one highest, after about 6 us of slope from 0.25 V
    span = sum(schedule.standby_window()) / 2 - schedule.start(schedule.sleeps[0][0] + 2) - 1
    assert figures["vssa_low_v"] == pytest.approx(0.25 - 5e-6 * span, abs=1e-4)
    assert figures["vssa_headroom_v"] == pytest.approx(VDD - 0.25 - 2e-6 * span, abs=1e-4)


def test_vssa_still_moving_fails(tmp_path, schedule):
    code, figures, log = run(tmp_path, schedule, vssa_slopes={15: 1e-5})
    assert code != 0 and not figures and "VSSA still takes 0.156 nA" in log, log


def test_pattern_without_a_stopped_sleep_has_no_standby_figures(tmp_path):
    pattern = tmp_path / "short.txt"
    pattern.write_text(PATTERN.read_text().replace("idle 20\nsleep 600", "idle 5\nsleep 5"))
    short = Schedule(parse_pattern(pattern), 10)
    assert short.measured_sleep() is None and short.awake_window() is None and short.quiet_span() is None
    assert len(short.clock_stops()) == 1
    data = write_dat(tmp_path / "pattern.dat", clean_run(short), short.stop_ns)
    code, figures, log = check("--period-ns", 10, "--data", data, "--pattern", pattern)
    assert code == 0 and figures["errors"] == 0 and figures["retention_errors"] == 0, log
    assert not {"leakage_na_per_bit", "awake_leakage_na_per_bit", "vssa_cdvdt_na"} & set(figures)


def test_longest_long_sleep_is_measured(tmp_path):
    pattern = tmp_path / "two.txt"
    pattern.write_text(PATTERN.read_text().replace("idle 20\nsleep 600", "sleep 8\nidle 20\nsleep 300\nsleep 400\nsleep 400"))
    timing = Schedule(parse_pattern(pattern), 10)
    assert [length for _, length in timing.sleeps] == [8, 300, 400, 400]
    assert len(timing.clock_stops()) == 6
    first = timing.sleeps[2][0]
    assert timing.measured_sleep() == (first, 400) and timing.standby_window()[1] == timing.start(first + 398)
    assert timing.awake_window() is None and len(timing.retention_checks) == 4

    # at 200 MHz the clock stops for 395 operations of 5 ns, short of 2 us
    assert Schedule(parse_pattern(pattern), 5).measured_sleep() is None


@pytest.mark.parametrize("level", [0.0, 1.0, 0.5])
def test_one_bad_match_sample(tmp_path, schedule, level):
    k = schedule.searches()[4]
    word = next(w for w in range(WORDS) if schedule.expected[k][w] != level)
    code, figures, log = run(tmp_path, schedule, matches_at={(k, word): level})
    assert code == 0, log
    assert figures["errors"] == 1 and f"op {k}" in log


def test_lost_word_counts_at_every_state_check_after_its_write(tmp_path, schedule):
    waves = clean_run(schedule)
    waves["dcode6"] = [(0.0, 0.0)]
    data = write_dat(tmp_path / "pattern.dat", waves, schedule.stop_ns)
    code, figures, log = check("--period-ns", 10, "--data", data)
    assert code == 0, log
    assert figures["state_errors"] == 12 and figures["retention_errors"] == 1 and "word 6" in log


def test_word_lost_in_standby_is_a_retention_error(tmp_path, schedule):
    waves = clean_run(schedule)
    moment = schedule.retention_checks[0][0]
    data, care = codes(schedule.ops[9].bits)
    waves["ccode9"] = [point for point in waves["ccode9"] if point[0] < moment - 10] + [(moment - 10, care),
                                                                                       (moment - 9.9, care ^ 0x0100)]
    data_file = write_dat(tmp_path / "pattern.dat", waves, schedule.stop_ns)
    code, figures, log = check("--period-ns", 10, "--data", data_file)
    assert code == 0, log
    # the state check after the write that follows the wake sees it too
    assert figures["retention_errors"] == 1 and figures["state_errors"] == 1 and "word 9" in log


def test_sl_before_eval_gives_negative_gap(tmp_path, schedule):
    code, figures, log = run(tmp_path, schedule, sl_delay={20: 0.0})
    assert code == 0, log
    assert figures["eval_sl_gap_ps"] == pytest.approx(-200)


@pytest.mark.parametrize("delays", [{20: 1.0, 40: 2.0}, {20: 2.0, 40: 1.0}])
def test_smallest_gap_wins(tmp_path, schedule, delays):
    code, figures, log = run(tmp_path, schedule, sl_delay=delays)
    assert code == 0, log
    assert figures["eval_sl_gap_ps"] == pytest.approx(800)


def damage(path, how):
    lines = path.read_text().splitlines()
    if how == "truncated":
        lines = lines[: len(lines) // 2]
    elif how == "garbled":
        fields = lines[100].split()
        lines[100] = " ".join(fields[:3] + ["1.2.3e-9"] + fields[4:])
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("how", ["missing column", "missing logic supply", "missing VSSA", "missing word line",
                                 "missing VDDP", "truncated", "garbled", "missing file"])
def test_broken_data_fails(tmp_path, schedule, how):
    waves = clean_run(schedule)
    drop = {"missing column": ["lat_far"], "missing logic supply": ["idd_logic"], "missing VSSA": ["vssa7"],
            "missing word line": ["wl3"], "missing VDDP": ["vddp"]}
    data = write_dat(tmp_path / "pattern.dat", waves, schedule.stop_ns, drop=drop.get(how, ()))
    damage(data, how)
    if how == "missing file":
        data.unlink()
    code, figures, log = check("--period-ns", 10, "--data", data)
    assert code != 0 and not figures, log


@pytest.mark.parametrize("edit", [("write 3 0011", "write 3 z011"),
                                  ("search 0101101001011011", "search 010110100101101"),
                                  ("write 15 1010xx0110100101", "idle 0"),
                                  ("write 14 ", "write 16 "),
                                  ("sleep 600", "sleep 2"),
                                  ("sleep 600", "sleep")])
def test_bad_pattern_fails(tmp_path, schedule, edit):
    pattern = tmp_path / "pattern.txt"
    pattern.write_text(PATTERN.read_text().replace(*edit, 1))
    data = write_dat(tmp_path / "pattern.dat", clean_run(schedule), schedule.stop_ns)
    code, figures, log = check("--period-ns", 10, "--data", data, "--pattern", pattern)
    assert code != 0 and not figures, log


def test_stimulus_matches_schedule(tmp_path, schedule):
    out = tmp_path / "stim.spice"
    subprocess.run([sys.executable, "benches/make_stimulus.py", "--period-ns", "10",
                    "--pattern", "tests/cases/pattern.txt", "--out", out], cwd=ROOT, check=True)
    text = out.read_text()
    assert text.startswith("* TCAM pattern stimulus") and "do not edit" in text.splitlines()[1]
    level = {"0": 0, "{vdd}": 1}

    # start states are complements of the first writes
    start = {m[0]: level[m[1]] for m in re.findall(r"v\((xarr[\w.]+)\)=(\S+)", text)}
    assert len(start) == WORDS * BITS * 4
    for w, rule in enumerate(schedule.first_rules):
        data, care = codes(rule)
        for b in range(BITS):
            cell = f"xarr.xw{w}.xs{b // 4}.xc{b % 4}"
            written_d, written_c = data >> b & 1, care >> b & 1
            assert (start[cell + "_d"], start[cell + "_db"]) == (1 - written_d, written_d)
            assert (start[cell + "_c"], start[cell + "_cb"]) == (1 - written_c, written_c)

    # edges fall where the schedule puts them
    joined = text.replace("\n+", " ")
    sources = re.findall(r"^v(\w+)_src \w+ 0 pwl\(([^)]*)\)", joined, re.M)
    assert len(sources) == 5 + 3 * 16 + 4
    for node, body in sources:
        net = node.removeprefix("user_")
        tokens = body.split()
        times = [float(token.rstrip("n") or 0) for token in tokens[::2]]
        values = [level[token] for token in tokens[1::2]]
        edges = [(times[i], values[i + 1]) for i in range(len(values) - 1) if values[i] != values[i + 1]]
        assert all(times[i + 1] - times[i] == pytest.approx(EDGE_NS) for i in range(len(values) - 1)
                   if values[i] != values[i + 1])
        expected = schedule.levels()[net]
        assert values[0] == expected[0][1]
        assert [level for _, level in edges] == [level for _, level in expected[1:]], net
        assert [time for time, _ in edges] == pytest.approx([time for time, _ in expected[1:]]), net
        assert f"r{node} {node}_drv {node} 500" in text


@pytest.mark.parametrize("period, name", [(10, "pattern_stim_100mhz.spice"), (5, "pattern_stim_200mhz.spice")])
def test_committed_stimulus_is_current(tmp_path, period, name):
    out = tmp_path / name
    subprocess.run([sys.executable, "benches/make_stimulus.py", "--period-ns", str(period),
                    "--pattern", "tests/cases/pattern.txt", "--out", out], cwd=ROOT, check=True)
    body = [line for line in out.read_text().splitlines() if "make_stimulus.py" not in line]
    committed = [line for line in (ROOT / "benches" / name).read_text().splitlines() if "make_stimulus.py" not in line]
    assert body == committed, f"run make stimulus to renew {name}"


def test_highest_index_first_is_an_error(tmp_path, schedule):
    k = next(k for k in schedule.searches() if sum(bool(m) for m in schedule.expected[k]) > 1)
    highest = max(w for w in range(WORDS) if schedule.expected[k][w])
    code, figures, log = run(tmp_path, schedule, results_at={k: {f"addr{b}": highest >> b & 1 for b in range(4)}})
    assert code == 0, log
    assert figures["errors"] == 1 and f"op {k} " in log and "address" in log


@pytest.mark.parametrize("kind, level", [("write", 1), ("idle", 1), ("search", 0)])
def test_wrong_valid_is_an_error(tmp_path, schedule, kind, level):
    k = [k for k, op in enumerate(schedule.ops[:-1]) if op.kind == kind][-1]
    code, figures, log = run(tmp_path, schedule, results_at={k: {"valid": level}})
    assert code == 0, log
    assert figures["errors"] == 1 and f"op {k} " in log and "valid" in log


def test_valid_before_every_word_is_written_is_an_error(tmp_path):
    pattern = tmp_path / "early.txt"
    pattern.write_text(PATTERN.read_text().replace("write 15 xxxxxxxxxxxxxxxx\n",
                                                   "search 1100101011110000\nwrite 15 xxxxxxxxxxxxxxxx\n"))
    early = Schedule(parse_pattern(pattern), 10)
    assert early.ops[15].kind == "search" and not early.valid[15]
    for results, errors in (({}, 0), ({15: {"valid": 1}}, 1)):
        data = write_dat(tmp_path / "pattern.dat", clean_run(early, results_at=results), early.stop_ns)
        code, figures, log = check("--period-ns", 10, "--data", data, "--pattern", pattern)
        assert code == 0 and figures["errors"] == errors, log


GENERATED = {1: ROOT / "tests/cases/pattern_shuffled_1.txt", 2: ROOT / "tests/cases/pattern_shuffled_2.txt"}


@pytest.mark.parametrize("seed", sorted(GENERATED))
def test_committed_shuffled_pattern_is_current(tmp_path, seed):
    out = tmp_path / "pattern.txt"
    subprocess.run([sys.executable, "benches/random_pattern.py", "--seed", str(seed), "--out", out],
                   cwd=ROOT, check=True)
    body = [line for line in out.read_text().splitlines() if "random_pattern.py" not in line]
    committed = [line for line in GENERATED[seed].read_text().splitlines() if "random_pattern.py" not in line]
    assert body == committed, f"regenerate {GENERATED[seed].name} with benches/random_pattern.py"


@pytest.mark.parametrize("seed", sorted(GENERATED))
def test_shuffled_pattern_has_the_required_cases(seed):
    ops = parse_pattern(GENERATED[seed])
    timing = Schedule(ops, 10)
    writes = [k for k, op in enumerate(ops) if op.kind == "write"]
    first_writes = [ops[k].word for k in writes][:WORDS]
    assert sorted(first_writes) == list(range(WORDS)) and first_writes != list(range(WORDS))

    # a search before the last first write, with valid low
    last_first_write = writes[WORDS - 1]
    early = [k for k in timing.searches() if k < last_first_write]
    assert early and not any(timing.valid[k] for k in early)

    # idles, sleeps each followed by a search, rewrites, several matches and keys that match nothing
    assert any(op.kind == "idle" for op in ops) and len(writes) > WORDS
    assert len(timing.sleeps) == 2 and len(timing.clock_stops()) == 2
    assert all(ops[first + length + 3].kind == "search" for first, length in timing.sleeps)
    later = [k for k in timing.searches() if k > writes[-1]]
    assert later and all(timing.valid[k] for k in later)
    hits = [sum(bool(m) for m in timing.expected[k]) for k in timing.searches() if timing.valid[k]]
    assert max(hits) > 1 and 0 in hits


def test_seeds_give_other_patterns():
    assert GENERATED[1].read_text().splitlines()[3:] != GENERATED[2].read_text().splitlines()[3:]
