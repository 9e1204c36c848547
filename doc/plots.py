#!/usr/bin/env python3
"""Datasheet plots."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pattern_check  # noqa: E402

# delay rows with k mismatching bits: the model's, and the drawn array's words of the model bench
MODEL_ROW = re.compile(r"^model_delay_k(\d+)$")
WORD_ROW = re.compile(r"^extracted_delay_k(\d+)$")
BITS = 16
DPI = 100


class PlotError(Exception):
    pass


def progress(message):
    print(f"plots: {message}", file=sys.stderr)


def read_values(path):
    """Rows of signoff's values.csv as (row, where, value)."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise PlotError(f"{path} has no row, where and value columns")
    try:
        return [(row["row"], row["where"], float(row["value"])) for row in rows]
    except ValueError as error:
        raise PlotError(f"{path}: garbled value ({error})")


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, time in ns, read as the pattern checker reads them."""
    try:
        return pattern_check.read_table(path, ["time"] + names)
    except pattern_check.CheckError as error:
        raise PlotError(str(error))


def corner_of(where):
    return where.split()[0]


def delays_by_bits(values, pattern, rows):
    """{corner: {k: delay ns}} from the rows that match a pattern with k in its group."""
    delays = {}
    for row, where, value in values:
        found = pattern.match(row)
        if found:
            k = int(found.group(1))
            if not 1 <= k <= BITS:
                raise PlotError(f"row {row} names {k} mismatching bits, outside 1 to {BITS}")
            delays.setdefault(corner_of(where), {})[k] = value
    if not delays:
        raise PlotError(f"values hold no {rows} rows")
    return delays


def model_delays(values):
    return delays_by_bits(values, MODEL_ROW, "model_delay_k")


def word_delays(values):
    """{corner: {k: delay ns}} of the drawn array's words that the model bench simulates."""
    return delays_by_bits(values, WORD_ROW, "extracted_delay_k")


def extracted_delays(values):
    """{corner: worse single-bit delay ns} of the mismatch_delay rows over their temperatures."""
    extracted = {}
    for row, where, value in values:
        if row == "mismatch_delay":
            corner = corner_of(where)
            extracted[corner] = max(value, extracted.get(corner, value))
    return extracted


def delay_against_bits(values, out):
    """Model delay against mismatching bits at each corner, with the drawn array's words of the model
    bench and the extracted single-bit delay of ml_delay."""
    model, words, extracted = model_delays(values), word_delays(values), extracted_delays(values)
    if set(words) != set(model):
        raise PlotError(f"model rows at {', '.join(sorted(model))} but the array's extracted word rows at "
                        f"{', '.join(sorted(words))}")

    figure, axes = plt.subplots(figsize=(5.2, 3.4), dpi=DPI)
    curves = []
    for corner in sorted(model):
        bits = sorted(model[corner])
        line, = axes.plot(bits, [model[corner][k] for k in bits], marker="o", markersize=3, label=corner)
        curves.append(line)
        color = line.get_color()
        bits = sorted(words[corner])
        axes.plot(bits, [words[corner][k] for k in bits], marker="s", markersize=6, linestyle="none",
                  markerfacecolor="none", color=color)
        if corner in extracted:
            axes.plot([1], [extracted[corner]], marker="x", markersize=8, linestyle="none", color=color)

    # key the markers apart from the corners' colours
    kinds = [axes.plot([], [], marker="o", markersize=3, color="0.3", label="model")[0],
             axes.plot([], [], marker="s", markersize=6, linestyle="none", markerfacecolor="none", color="0.3",
                       label="drawn array, model bench")[0],
             axes.plot([], [], marker="x", markersize=8, linestyle="none", color="0.3",
                       label="extracted line, ml_delay, worse temperature")[0]]
    axes.set_xscale("log", base=2)
    axes.set_xticks([1, 2, 4, 8, 16], ["1", "2", "4", "8", "16"])
    axes.set_xlabel("mismatching bits")
    axes.set_ylabel("EVAL to SO delay (ns)")
    axes.grid(True, linewidth=0.3)
    axes.add_artist(axes.legend(handles=curves, fontsize=6, loc="upper right"))
    axes.legend(handles=kinds, fontsize=6, loc="upper center")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    progress(f"wrote {out} ({len(model)} corners)")


def match_line(path, out, label):
    """EVAL, ML and SO of the single-bit-mismatch search."""
    table = read_wrdata(path, ["eval", "ml", "so", "match"])
    figure, axes = plt.subplots(figsize=(5.2, 3.0), dpi=DPI)
    for name in ("eval", "ml", "so", "match"):
        axes.plot(table["time"], table[name], label=name.upper(), linewidth=1)
    axes.set_xlim(10, 22)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.set_title(label, fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, loc="center right")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    progress(f"wrote {out}")


def write_and_search(path, out, start, stop, label):
    """Interface waveforms of the co-simulated pattern test around one write and one search."""
    names = ["clk", "req_write", "req_search", "ready", "write", "search", "sel15", "key0",
             "ml0", "match0", "match15", "valid", "hit"]
    table = read_wrdata(path, names)
    inside = (table["time"] >= start) & (table["time"] <= stop)
    if not inside.any():
        raise PlotError(f"{path} holds no time between {start} and {stop} ns")
    figure, axes = plt.subplots(figsize=(6.4, 5.6), dpi=DPI)
    swing = max(float(table["clk"].max()), 1e-3)
    for lane, name in enumerate(reversed(names)):
        axes.axhline(lane * 1.5, color="0.85", linewidth=0.5)
        axes.plot(table["time"][inside], lane * 1.5 + table[name][inside] / swing, linewidth=0.9)
        axes.text(start - 0.3, lane * 1.5 + 0.3, name.upper(), ha="right", fontsize=6)
    axes.set_yticks([])
    axes.set_xlim(start, stop)
    axes.set_xlabel("time (ns)")
    axes.set_title(label, fontsize=8)
    axes.grid(True, axis="x", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    progress(f"wrote {out}")


def standby(path, out, windows, label):
    """Entry into standby and the wake of the co-simulated pattern test, side by side."""
    names = ["sleep", "ready", "stby_p", "stby_a", "vddp", "vssa0"]
    table = read_wrdata(path, names)
    figure, panes = plt.subplots(1, 2, figsize=(6.4, 3.2), dpi=DPI, sharey=True)
    for axes, (start, stop), title in zip(panes, windows, ("entry", "wake")):
        inside = (table["time"] >= start) & (table["time"] <= stop)
        if not inside.any():
            raise PlotError(f"{path} holds no time between {start} and {stop} ns")
        for name in names:
            axes.plot(table["time"][inside], table[name][inside], linewidth=1,
                      label=name.upper().replace("VSSA0", "VSSA, word 0"))
        axes.set_xlim(start, stop)
        axes.locator_params(axis="x", nbins=4)
        axes.set_xlabel("time (ns)")
        axes.set_title(title, fontsize=8)
        axes.grid(True, linewidth=0.3)
    panes[0].set_ylabel("V")
    panes[1].legend(fontsize=6, loc="center right")
    figure.suptitle(label, fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    progress(f"wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves.")
    parser.add_argument("--values", help="signoff's spec/values.csv")
    parser.add_argument("--ml-data", help="ml_wave.dat of an ml_delay run")
    parser.add_argument("--ml-label", default="")
    parser.add_argument("--pattern-data", help="pattern.dat of a pattern run")
    parser.add_argument("--pattern-window", nargs=2, type=float, default=(326.0, 362.0))
    parser.add_argument("--pattern-label", default="")
    parser.add_argument("--standby-windows", nargs=4, type=float, default=(690.0, 750.0, 6690.0, 6750.0),
                        help="entry and wake windows of the pattern run, ns")
    parser.add_argument("--standby-label", default="")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    if not (args.values or args.ml_data or args.pattern_data):
        parser.error("give --values, --ml-data or --pattern-data")

    out = Path(args.out)
    try:
        if args.values:
            delay_against_bits(read_values(args.values), out / "delay_vs_bits.png")
        if args.ml_data:
            match_line(args.ml_data, out / "match_line.png", args.ml_label)
        if args.pattern_data:
            write_and_search(args.pattern_data, out / "write_search.png", *args.pattern_window,
                             args.pattern_label)
            windows = args.standby_windows
            standby(args.pattern_data, out / "standby.png", (windows[:2], windows[2:]), args.standby_label)
    except PlotError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
