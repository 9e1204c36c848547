#!/usr/bin/env python3
"""TCAM pattern stimulus generator."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from pattern_schedule import BITS, EDGE_NS, NETS, WORDS, PatternError, Schedule, parse_pattern  # noqa: E402

RESISTOR_OHM = 500
POINTS_PER_LINE = 6


def ns(time):
    return f"{time:.4f}".rstrip("0").rstrip(".") + "n"


def level(value):
    return "{vdd}" if value else "0"


def node(net):
    """Analog node of a controller input; the array's own KEY, DIN and CIN nets take the plain names."""
    return f"user_{net}" if net[:3] in ("key", "din", "cin") else net


def pwl_source(net, changes):
    net = node(net)
    points = [(0.0, changes[0][1])]
    for time, value in changes[1:]:
        points += [(time, 1 - value), (time + EDGE_NS, value)]
    pairs = [f"{ns(time) if time else '0'} {level(value)}" for time, value in points]

    lines = [f"v{net}_src {net}_drv 0 pwl("]
    for first in range(0, len(pairs), POINTS_PER_LINE):
        lines.append("+ " + "  ".join(pairs[first:first + POINTS_PER_LINE]))
    lines[-1] += " )"
    lines.append(f"r{net} {net}_drv {net} {RESISTOR_OHM}")
    return lines


def initial_conditions(rules):
    """A word never written starts at the complement of all wildcards."""
    lines = []
    for word, rule in enumerate(rules):
        rule = rule or "x" * BITS
        for bit in range(BITS):
            char = rule[BITS - 1 - bit]
            cell = f"xarr.xw{word}.xs{bit // 4}.xc{bit % 4}"
            data, care = char == "1", char != "x"
            lines.append(f".ic v({cell}_d)={level(not data)} v({cell}_db)={level(data)}"
                         f" v({cell}_c)={level(not care)} v({cell}_cb)={level(care)}")
    return lines


def code_probe(word, node):
    terms = [f"{1 << bit}*(v(xarr.xw{word}.xs{bit // 4}.xc{bit % 4}_{node}) > vdd/2 ? 1 : 0)"
             for bit in range(BITS)]
    lines = [f"b{node}code{word} {node}code{word} 0 v = {terms[0][2:]}"]
    lines += [f"+ + {term}" for term in terms[1:]]
    return lines


def render(schedule, command, pattern):
    # A pattern with no stopped sleep has no quiet span; the deck then runs it whole.
    quiet = schedule.quiet_span() or (schedule.stop_ns, schedule.stop_ns)
    out = [
        f"* TCAM pattern stimulus at {1000 / schedule.period:g} MHz",
        "* Generated file, do not edit. Regenerate it with",
        f"*   {command}",
        f"* from {pattern}.",
        "",
        f".param tstop_ns={schedule.stop_ns:g}",
        f"* stop time {schedule.stop_ns:g} ns",
        "",
        "* the quiet span, from the idle before the measured sleep to the clock's restart in it;",
        "* the deck's control block reads it",
        f".param tquiet_ns={quiet[0]:g}",
        f".param twake_ns={quiet[1]:g}",
        ".csparam tquiet={tquiet_ns*1e-9}",
        ".csparam twake={twake_ns*1e-9}",
    ]

    # clock, reset, requests and data
    levels = schedule.levels()
    for net in NETS:
        out += [""] + pwl_source(net, levels[net])

    # storage start states
    out += ["", "* every cell starts at the complement of its first write"]
    out += initial_conditions(schedule.first_rules)

    # stored word probes
    out += ["", "* stored data and mask words, bit b weighs 2^b"]
    for word in range(WORDS):
        out += code_probe(word, "d") + code_probe(word, "c")
    return "\n".join(out) + "\n"


def write(schedule, command, pattern, out):
    Path(out).write_text(render(schedule, command, pattern))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the PWL stimulus of the TCAM pattern test.")
    parser.add_argument("--period-ns", type=float, required=True)
    parser.add_argument("--pattern", default="tests/cases/pattern.txt")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        operations = parse_pattern(args.pattern)
    except (OSError, PatternError) as error:
        sys.exit(f"make_stimulus: {error}")

    try:
        schedule = Schedule(operations, args.period_ns)
    except PatternError as error:
        sys.exit(f"make_stimulus: {error}")
    command = (f"python3 benches/make_stimulus.py --period-ns {args.period_ns:g}"
               f" --pattern {args.pattern} --out {args.out}")
    write(schedule, command, args.pattern, args.out)
    print(f"make_stimulus: {len(schedule.ops)} ops, stop at {schedule.stop_ns:g} ns, wrote {args.out}")


if __name__ == "__main__":
    main()
