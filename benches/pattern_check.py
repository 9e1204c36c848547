#!/usr/bin/env python3
"""TCAM pattern test checker."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from pattern_schedule import BITS, WAKE_OPS, WORDS, PatternError, Schedule, parse_pattern  # noqa: E402

HIGH = 0.8
LOW = 0.2
END_TOLERANCE_NS = 1e-3
# A word's VSSA is weighed with 250 fF, twice its planned share of 2 pF and more than the
# extracted rail, and the standby current is read only once the charge it still takes is
# below 0.1 nA a bit.
VSSA_WORD_F = 250e-15
SETTLED_NA = 0.1

COLUMNS = (["time", "vdd", "idd", "idd_logic", "eval_far", "lat_far", "pre_b_far", "hit", "valid"]
           + [f"addr{b}" for b in range(4)]
           + [f"match{w}" for w in range(WORDS)]
           + [f"{name}{b}" for name in ("sl", "slb") for b in range(BITS)]
           + [f"{name}code{w}" for name in ("d", "c") for w in range(WORDS)]
           + [f"vssa{w}" for w in range(WORDS)]
           + ["stby_l", "vddl", "vddp"] + [f"wl{w}" for w in range(WORDS)])


class CheckError(Exception):
    pass


def progress(message):
    print(f"pattern_check: {message}", file=sys.stderr)


def read_table(path, columns=COLUMNS):
    """Columns of an ngspice wrdata file by name, time in ns."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise CheckError(f"{path} is empty")

    # accept both match0 and v(match0)
    names = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in lines[0].split()]
    missing = [name for name in columns if name not in names]
    if missing:
        raise CheckError(f"{path} lacks columns {' '.join(missing)}")

    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise CheckError(f"{path}: garbled row ({error})")
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise CheckError(f"{path}: garbled row")

    table = {name: data[:, names.index(name)] for name in columns}
    table["time"] = table["time"] * 1e9
    if len(table["time"]) < 2 or np.any(np.diff(table["time"]) < 0):
        raise CheckError(f"{path}: time does not increase")
    return table


def at(table, name, time):
    return float(np.interp(time, table["time"], table[name]))


def integral(table, values, start, stop):
    """Integral over [start, stop] ns of a column, in units of ns."""
    time = table["time"]
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2)


def crossings(table, name, falling_only=False):
    """Times where a column crosses vdd/2, in ns."""
    time = table["time"]
    offset = table[name] - table["vdd"] / 2
    before, after = offset[:-1], offset[1:]
    edges = (before > 0) & (after <= 0)
    if not falling_only:
        edges |= (before <= 0) & (after > 0)
    i = np.nonzero(edges)[0]
    return time[i] + (time[i + 1] - time[i]) * before[i] / (before[i] - after[i])


def first_in(times, start, stop):
    inside = times[(times >= start) & (times < stop)]
    return float(inside.min()) if inside.size else None


def level(table, name, moment):
    """Logic level of a column at a moment: 1, 0, or None when it sits between the bounds."""
    ratio = at(table, name, moment) / at(table, "vdd", moment)
    return 1 if ratio > HIGH else 0 if ratio < LOW else None


def describe(words):
    return f"words {words} (hit {int(bool(words))}, address {words[0] if words else '-'})"


def match_errors(table, schedule, k):
    """MATCH of search k, bit by bit, against the ternary rule; words not yet written are skipped."""
    moment = schedule.sample_time(k)
    known = [w for w in range(WORDS) if schedule.expected[k][w] is not None]
    expected = [w for w in known if schedule.expected[k][w]]
    levels = {w: level(table, f"match{w}", moment) for w in known}
    measured = [w for w in known if levels[w] == 1]
    unsure = [w for w in known if levels[w] is None]
    if measured == expected and not unsure:
        return None
    note = f", mid-rail words {unsure}" if unsure else ""
    return f"MATCH at {moment:g} ns: expected {describe(expected)}, measured {describe(measured)}{note}"


def result_errors(table, schedule, k):
    """The controller's valid, hit and addr for the operation before k+1, one operation later."""
    moment = schedule.result_time(k)
    op = schedule.ops[k]
    valid = op.kind == "search" and schedule.valid[k]
    got = {name: level(table, name, moment) for name in ["valid", "hit"] + [f"addr{b}" for b in range(4)]}
    if None in got.values():
        return f"result at {moment:g} ns: mid-rail {[name for name, value in got.items() if value is None]}"
    if got["valid"] != valid:
        return f"result at {moment:g} ns: valid {got['valid']}, expected {int(valid)}"
    if not valid:
        return None

    words = [w for w in range(WORDS) if schedule.expected[k][w]]
    address = sum(got[f"addr{b}"] << b for b in range(4))
    if got["hit"] != bool(words) or (words and address != words[0]):
        return (f"result at {moment:g} ns: expected {describe(words)}, controller gave hit {got['hit']}"
                f" address {address}")
    return None


def count_errors(table, schedule):
    """Each search whose MATCH or result is wrong, and each other operation that gives a valid result."""
    errors = 0
    for k, op in enumerate(schedule.ops[:-1]):
        faults = [result_errors(table, schedule, k)]
        if op.kind == "search":
            faults.append(match_errors(table, schedule, k))
        faults = [fault for fault in faults if fault]
        if faults:
            label = f"op {k} ({op.kind} {op.bits})".replace(" )", ")")
            print(f"{label}: {'; '.join(faults)}", file=sys.stderr)
            errors += 1
    return errors


def count_state_errors(table, checks):
    errors = 0
    for moment, words in checks:
        for w, (data, care) in words.items():
            stored = round(at(table, f"dcode{w}", moment)), round(at(table, f"ccode{w}", moment))
            if stored != (data, care):
                print(f"state at {moment:g} ns, word {w}: wrote data {data:04x} mask {care:04x},"
                      f" stored data {stored[0]:04x} mask {stored[1]:04x}", file=sys.stderr)
                errors += 1
    return errors


def mean(table, name, start, stop):
    return integral(table, table[name], start, stop) / (stop - start)


def vssa_slope(table, schedule):
    """Largest charge a bit still takes on a word's VSSA at the end of the measured sleep, nA."""
    early, late = schedule.slope_windows()
    steps = [abs(mean(table, f"vssa{w}", *late) - mean(table, f"vssa{w}", *early)) for w in range(WORDS)]
    span = (late[0] + late[1] - early[0] - early[1]) / 2 * 1e-9
    return max(steps) / span * VSSA_WORD_F / BITS * 1e9


def eval_sl_gap(table, schedule):
    falls = crossings(table, "eval_far", falling_only=True)
    moves = np.sort(np.concatenate([crossings(table, f"{name}{b}")
                                    for name in ("sl", "slb") for b in range(BITS)]))
    gaps = []
    for k in schedule.key_changes():
        fall, move = first_in(falls, *schedule.first_half(k)), first_in(moves, *schedule.first_half(k))
        if fall is not None and move is not None:
            gaps.append(move - fall)
    if not gaps:
        raise CheckError("no search op shows both an EVAL fall and an SL move")
    return min(gaps) * 1e3


def lat_pre_gap(table, schedule):
    latches = crossings(table, "lat_far", falling_only=True)
    precharges = crossings(table, "pre_b_far", falling_only=True)
    gaps = []
    for k in range(1, len(schedule.ops)):
        if schedule.ops[k - 1].kind != "search":
            continue
        latch = first_in(latches, *schedule.first_half(k))
        precharge = first_in(precharges, *schedule.first_half(k))
        if latch is not None and precharge is not None:
            gaps.append(precharge - latch)
    if not gaps:
        raise CheckError("no op after a search shows both a LAT fall and a PRE_B fall")
    return min(gaps) * 1e3


def vddp_droop(table, schedule):
    """Largest drop of VDDP below VDD in the operations taken awake, in V."""
    drops = []
    for k, op in enumerate(schedule.ops):
        if op.kind in ("search", "write", "idle"):
            start, stop = schedule.window(k)
            inside = (table["time"] >= start) & (table["time"] <= stop)
            if np.any(inside):
                drops.append(np.max(table["vdd"][inside] - table["vddp"][inside]))
    if not drops:
        raise CheckError("no operation taken awake to read VDDP in")
    return max(drops)


def sleep_excursion(table, schedule):
    """Highest EVAL, LAT or word line from the middle of the second entry operation to the
    first operation taken after the wake, over every sleep, in V."""
    nets = ["eval_far", "lat_far"] + [f"wl{w}" for w in range(WORDS)]
    highest = None
    for first, length in schedule.sleeps:
        start = schedule.start(first) + 0.5 * schedule.period
        stop = schedule.start(first + length + WAKE_OPS)
        inside = (table["time"] >= start) & (table["time"] <= stop)
        if not np.any(inside):
            raise CheckError(f"no data in the sleep from {start:g} to {stop:g} ns")
        level = max(float(np.max(table[name][inside])) for name in nets)
        highest = level if highest is None else max(highest, level)
    return highest


def figures(table, schedule):
    if table["time"][-1] < schedule.stop_ns - END_TOLERANCE_NS:
        raise CheckError(f"data end at {table['time'][-1]:g} ns, before the stop time {schedule.stop_ns:g} ns")

    # Energy counts the controller's output buffers and MATCH loads with the macro, as they
    # switch with every search. Leakage counts the analog macro alone, because those cells are logic.
    power = table["vdd"] * (table["idd"] + table["idd_logic"])
    energies = [integral(table, power, *schedule.window(k)) for k in schedule.searches()]
    results = {
        "errors": count_errors(table, schedule),
        "state_errors": count_state_errors(table, schedule.state_checks),
        "retention_errors": count_state_errors(table, schedule.retention_checks),
        "energy_pj": np.mean(energies) * 1e3,
        "eval_sl_gap_ps": eval_sl_gap(table, schedule),
        "lat_pre_gap_ps": lat_pre_gap(table, schedule),
        "searches": len(energies),
        "wakes": len(schedule.retention_checks),
    }

    droop = vddp_droop(table, schedule)
    results["vddp_droop_mv"] = droop * 1e3
    results["vddp_droop_pct"] = droop / float(np.max(table["vdd"])) * 100
    if schedule.sleeps:
        results["sleep_glitch_mv"] = sleep_excursion(table, schedule) * 1e3

    # awake idle leakage before the first sleep
    window = schedule.awake_window()
    if window is None:
        progress("no idle of 100 ns before a sleep: no awake leakage figure")
    else:
        results["awake_leakage_na_per_bit"] = mean(table, "idd", *window) / (WORDS * BITS) * 1e9

    # standby leakage at the end of the longest sleep with the clock stopped, once VSSA is still
    window = schedule.standby_window()
    if window is None:
        progress("no sleep with the clock stopped for 2 us: no standby figures")
        return results
    slope = vssa_slope(table, schedule)
    if slope >= SETTLED_NA:
        raise CheckError(f"VSSA still takes {slope:.3g} nA a bit at {window[1]:g} ns, at the end of the sleep")
    results["vssa_cdvdt_na"] = slope
    levels = [mean(table, f"vssa{w}", *window) for w in range(WORDS)]
    results["vssa_low_v"] = min(levels)
    results["vssa_headroom_v"] = mean(table, "vdd", *window) - max(levels)
    results["leakage_na_per_bit"] = mean(table, "idd", *window) / (WORDS * BITS) * 1e9
    results["logic_leakage_na"] = mean(table, "idd_logic", *window) * 1e9
    results["vddl_asleep_v"] = mean(table, "vddl", *window)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Judge the waveforms of the TCAM pattern test.")
    parser.add_argument("--period-ns", type=float, required=True)
    parser.add_argument("--pattern", default="tests/cases/pattern.txt")
    parser.add_argument("--data", help="default: $SIGNOFF_DIR/pattern.dat")
    args = parser.parse_args(argv)

    if args.data is None:
        if "SIGNOFF_DIR" not in os.environ:
            sys.exit("pattern_check: give --data or set SIGNOFF_DIR")
        args.data = os.path.join(os.environ["SIGNOFF_DIR"], "pattern.dat")

    try:
        schedule = Schedule(parse_pattern(args.pattern), args.period_ns)
        progress(f"{len(schedule.searches())} searches at {args.period_ns:g} ns, reading {args.data}")
        table = read_table(args.data)
        progress(f"{len(table['time'])} rows up to {table['time'][-1]:g} ns")
        results = figures(table, schedule)
    except (OSError, PatternError, CheckError) as error:
        sys.exit(f"pattern_check: {error}")

    for name, value in results.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
