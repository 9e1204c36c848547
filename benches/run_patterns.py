#!/usr/bin/env python3
"""Pattern files through the pattern bench."""

import argparse
import csv
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from make_stimulus import write  # noqa: E402
from pattern_schedule import PatternError, Schedule, parse_pattern  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
# bench, deck and its stimulus
BENCHES = {10.0: ("pattern", "benches/pattern.sp", "benches/pattern_stim_100mhz.spice"),
           5.0: ("pattern_fast", "benches/pattern_fast.sp", "benches/pattern_stim_200mhz.spice")}
FIGURES = ["errors", "state_errors", "retention_errors", "energy_pj", "leakage_na_per_bit",
           "awake_leakage_na_per_bit", "eval_sl_gap_ps", "lat_pre_gap_ps", "searches"]
COST = {"cpu_s": re.compile(r"^Total analysis time \(seconds\) = (\S+)"),
        "iterations": re.compile(r"^Total iterations = (\S+)"),
        "points": re.compile(r"^time_points = (\S+)")}
FAILURES = [re.compile(pattern) for pattern in (r"[Tt]imestep too small.*", r"run stopped .*", r".*aborted.*",
                                                r"pattern_check: (?!\d+ searches|\d+ rows|no ).*", r"co-simulat.*")]


class RunError(Exception):
    pass


def progress(message):
    print(f"run_patterns: {message}", flush=True)


def deck_text(template, stimulus, old_stimulus):
    """The bench deck with its stimulus include pointed at another file."""
    text = template.read_text()
    include = f".include {old_stimulus}"
    if text.count(include) != 1:
        raise RunError(f"{template} does not include {old_stimulus} exactly once")
    return text.replace(include, f".include {stimulus}")


def prepare(pattern, period_ns, folder):
    """Stimulus, deck and configuration of one pattern file, in folder (relative to the root)."""
    bench, template, old_stimulus = BENCHES[period_ns]
    schedule = Schedule(parse_pattern(pattern), period_ns)
    (ROOT / folder).mkdir(parents=True, exist_ok=True)

    stimulus = f"{folder}/stimulus.spice"
    command = f"python3 benches/run_patterns.py --period-ns {period_ns:g} {pattern}"
    write(schedule, command, pattern, str(ROOT / stimulus))
    deck = f"{folder}/{bench}.sp"
    (ROOT / deck).write_text(deck_text(ROOT / template, stimulus, old_stimulus))

    name = f"{bench}_{Path(pattern).stem}"
    config = f"{folder}/run.toml"
    (ROOT / config).write_text(
        'include = "signoff/tcam.toml"\n\n[[bench]]\n'
        f'name = "{name}"\ndeck = "{deck}"\n'
        f'post = "python3 benches/pattern_check.py --period-ns {period_ns:g} --pattern {pattern}"\n'
        "minutes = 60\n")
    return name, config


def read_run(folder):
    """Figures, cost and the first failure message of one finished run."""
    logs = sorted(Path(folder).glob("spec/*/*/run.log"))
    if len(logs) != 1:
        raise RunError(f"{folder} holds {len(logs)} run logs, expected 1")
    text = logs[0].read_text(errors="replace")
    # the checker's figures, where the deck got as far as its post step
    post = logs[0].with_name("post.log")
    if post.is_file():
        text += "\n" + post.read_text(errors="replace")
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (\S+)\s*$", line)
        if match and match.group(1) in FIGURES:
            figures[match.group(1)] = match.group(2)
        for name, cost in COST.items():
            match = cost.match(line.strip())
            if match:
                figures[name] = match.group(1)
    failure = next((match.group(0) for line in text.splitlines() for pattern in FAILURES
                    for match in [pattern.search(line)] if match), "")
    return figures, failure


def run_one(pattern, corner, period_ns, out):
    folder = f"{out}/{Path(pattern).stem}"
    name, config = prepare(pattern, period_ns, folder)
    run_folder = ROOT / folder / corner
    progress(f"{name} at {corner} started")
    start = time.time()
    result = subprocess.run(["signoff", "sim", config, name, "--corner", corner, "-j", "1",
                             "--out", str(run_folder)], cwd=ROOT, capture_output=True, text=True)
    (run_folder.parent / f"{corner}.log").write_text(result.stdout + result.stderr)
    figures, failure = read_run(run_folder)
    progress(f"{name} at {corner} ended with status {result.returncode} after {time.time() - start:.0f} s")
    return {"pattern": pattern, "corner": corner, "status": result.returncode, "failure": failure, **figures}


def table(rows):
    head = ["Pattern", "Corner", "Exit", "errors", "state_errors", "retention_errors", "energy_pj",
            "leakage_na_per_bit", "eval_sl_gap_ps", "lat_pre_gap_ps", "cpu_s", "iterations", "First failure"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for row in rows:
        cells = [f"`{row['pattern']}`", row["corner"], str(row["status"])]
        cells += [row.get(name, "not printed") for name in head[3:12]]
        cells.append(row["failure"].replace("|", "/") or "none")
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def record(path, rows, period_ns, command):
    text = ["# Pattern files at the corners", "",
            "Generated file, do not edit. It is written by `benches/run_patterns.py`, here by",
            "", f"    {command}", "",
            f"Each pattern file ran through the pattern bench at {1000 / period_ns:g} MHz"
            " (`signoff sim`, one ngspice thread a run), and its waveforms were judged by"
            " `benches/pattern_check.py` against the ternary rule applied to the file.",
            "A run that stopped early or printed no figure is listed with its first failure message.", ""]
    Path(path).write_text("\n".join(text + table(rows)) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run pattern files through the pattern bench at some corners.")
    parser.add_argument("patterns", nargs="+")
    parser.add_argument("--corners", default="tt")
    parser.add_argument("--period-ns", type=float, default=10.0, choices=sorted(BENCHES))
    parser.add_argument("--out", default="build/patterns")
    parser.add_argument("--jobs", type=int, default=1, help="runs at once, one ngspice thread each")
    parser.add_argument("--record", help="markdown file for the results table")
    args = parser.parse_args(argv)

    try:
        for pattern in args.patterns:
            parse_pattern(pattern)
    except (OSError, PatternError) as error:
        sys.exit(f"run_patterns: {error}")

    runs = [(pattern, corner) for pattern in args.patterns for corner in args.corners.split(",")]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        rows = list(pool.map(lambda run: run_one(*run, args.period_ns, args.out), runs))

    print("\n".join(table(rows)))
    if args.record:
        command = "python3 benches/run_patterns.py " + " ".join(argv if argv is not None else sys.argv[1:])
        record(args.record, rows, args.period_ns, command)
        progress(f"wrote {args.record}")
    failed = [row for row in rows if row["status"] != 0 or row.get("errors") != "0"
              or row.get("state_errors") != "0" or row.get("retention_errors", "0") != "0"]
    if failed:
        sys.exit(f"run_patterns: {len(failed)} of {len(rows)} runs failed or gave errors")


if __name__ == "__main__":
    main()
