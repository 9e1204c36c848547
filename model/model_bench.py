#!/usr/bin/env python3
"""Command benches of the match-line model."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tcam_model as tm  # noqa: E402

SLICES = 4
CELLS = 4
KS = (1, 2, 4, 8, 16)

# phase drive of the word benches: PWL sources with 100 ps edges through 500 ohm, PRE_B
# rising 200 ps before EVAL as about in the phase driver
EDGE = 100e-12
DRIVE_OHMS = 500
PRE_TO_EVAL = 0.2e-9

# TSTEP and TMAX of each transient, from the comparisons in doc/simulation_cost.md
STEPS = {"cml": 7e-12, "sense": 5e-12, "array": 50e-12}

# the instances of the margin bench: 40 stages, and 40 stacks in 10 slices of which each
# word takes four in a row; the hold sweep runs from 100 mV below VDD, the trip sweep
# 60 mV either side of the nominal trip in 2 mV steps (0.5 mV gave the same margins)
MARGIN_STAGES = 40
MARGIN_SLICES = 10
HOLD_BELOW = 0.1
TRIP_SPAN = 0.06
TRIP_STEP = 0.002

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class BenchError(RuntimeError):
    """A simulation that failed or gave no usable result."""


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


# Extracted netlist

class Netlist:
    """The cells that signoff configured: subcircuit bodies and their wiring."""

    def __init__(self, path):
        text = Path(path).read_text()
        text = re.sub(r"\n\+", " ", text)
        self.bodies = {}
        name = None
        for line in text.splitlines():
            words = line.split()
            if not words:
                continue
            key = words[0].lower()
            if key == ".subckt":
                name, self.bodies[words[1].lower()] = words[1].lower(), []
            elif key == ".ends":
                name = None
            elif name:
                self.bodies[name].append(words)
        for cell in ("tcam_slice4", "ml_stage"):
            if cell not in self.bodies:
                raise BenchError(f"{path} holds no {cell}")

    def flat_slice(self):
        """True when the slice is extracted flat, with its stored nodes named xc0_d and so on."""
        nodes = {word.lower() for words in self.bodies["tcam_slice4"] for word in words[1:]}
        return "xc0_d" in nodes

    def instances_of(self, cell, model):
        """Names of the instances of a subcircuit or device model in a cell's body."""
        return [words[0].lower() for words in self.bodies.get(cell, []) if model in (w.lower() for w in words[1:])]

    def wiring_on(self, cell, net):
        """Sum of the capacitors of a cell with one terminal on a net."""
        total = 0.0
        for words in self.bodies[cell]:
            if words[0][0].lower() == "c" and net.lower() in (words[1].lower(), words[2].lower()):
                total += spice_number(words[3])
        return total

    def ml_wiring(self):
        return SLICES * self.wiring_on("tcam_slice4", "ML") + self.wiring_on("ml_stage", "ML")


# Deck pieces

class Deck:
    def __init__(self, title, env):
        self.lines = [title, f".include {env.header}", f".include {env.netlist}", "", "vdd vdd 0 {vdd}",
                      f"vddp vddp 0 {env.vddp:.5f}"]

    def add(self, *lines):
        self.lines.extend(lines)

    def control(self, *lines):
        self.lines += ["", ".control", "set num_threads=1", *lines, ".endc", ".end", ""]

    def text(self):
        return "\n".join(self.lines)


def node(flat, instance, bit, name):
    return f"{instance}.xc{bit}_{name}" if flat else f"{instance}.xc{bit}.{name}"


def slice_line(instance, cells, wl, ml, evaluate, bit_lines):
    """One tcam_slice4 instance; cells are (stored, key) pairs, bit_lines 'force' or 'idle'.
    Idle bit lines and the search lines sit at VDDP, as the drivers on VDDP hold them."""
    ports = []
    for stored, key in cells:
        if bit_lines == "force":
            ports += ["vdd" if stored else "0", "0" if stored else "vdd", "vdd", "0"]
        else:
            ports += ["vddp"] * 4
        ports += ["vddp" if key else "0", "0" if key else "vddp"]
    return f"{instance} {' '.join(ports)} {wl} {ml} {evaluate} vdd 0 0 tcam_slice4"


def stored_levels(flat, instance, cells):
    """Expected stored levels of every node of a slice, as (node, high) pairs."""
    levels = []
    for bit, (stored, _) in enumerate(cells):
        levels += [(node(flat, instance, bit, "d"), stored), (node(flat, instance, bit, "db"), not stored),
                   (node(flat, instance, bit, "c"), True), (node(flat, instance, bit, "cb"), False)]
    return levels


def ic_lines(levels):
    return [f".ic v({name})={'{vdd}' if high else '0'}" for name, high in levels]


def wrdata(path, vectors):
    """wrdata lines for many vectors, 40 to a file: path, then path.40, path.80 and so on."""
    lines = ["set wr_singlescale", "set wr_vecnames"]
    for start in range(0, len(vectors), 40):
        file = path if start == 0 else f"{path}.{start}"
        lines.append(f"wrdata {file} {' '.join(vectors[start:start + 40])}")
    return lines


def read_tables(path, vectors, scale=None):
    """Read what wrdata wrote for these vectors, with the scale column if one is named."""
    result = {}
    for start in range(0, len(vectors), 40):
        file = Path(path) if start == 0 else Path(f"{path}.{start}")
        names = vectors[start:start + 40] + ([scale] if scale and start == 0 else [])
        result.update(tm.read_table(file, names))
    return result


def check_stored(table, levels, vdd, where):
    bad = [name for name, high in levels if np.any((table[f"v({name})"] > vdd / 2) != high)]
    if bad:
        raise BenchError(f"{where}: stored nodes flipped: {', '.join(bad[:6])}")


def first_crossing(time, wave, level, rising, after=0.0):
    """Time of the first crossing of a level after a time, by linear interpolation, or None."""
    above = wave > level
    edges = np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (time[1:] > after))[0]
    if edges.size == 0:
        return None
    i = edges[0]
    return time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i])


# Environment and runs

class Env:
    def __init__(self):
        try:
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.dir = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as error:
            raise BenchError(f"{error.args[0]} is not set; run this through signoff") from None
        self.corner = os.environ.get("SIGNOFF_CORNER", "")
        self.cells = Netlist(self.netlist)
        self.flat = self.cells.flat_slice()
        self.vddp = self.vdd
        self.cpu = {}

    def wiring(self):
        """Wiring capacitance of ML; an extracted slice without any is a broken netlist."""
        total = self.cells.ml_wiring()
        if self.flat and total <= 0:
            raise BenchError(f"{self.netlist} holds no wiring capacitance on ML")
        return total

    def run(self, name, deck):
        """Run one deck in the run folder and keep its CPU time."""
        for old in self.dir.glob(f"{name}.txt*"):
            old.unlink()
        path = self.dir / f"{name}.sp"
        path.write_text(deck.text())
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(self.dir / f"{name}.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", str(path)], cwd=self.dir, stdout=log, stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        text = (self.dir / f"{name}.log").read_text(errors="replace")
        failed = [line.strip() for line in text.splitlines()
                  if re.search(r"^\s*error|timestep too small|simulation\(s\) aborted|singular matrix", line, re.I)]
        if result.returncode != 0 or failed:
            raise BenchError(f"{name}.sp failed (exit {result.returncode}): {'; '.join(failed[:3])}")
        print(f"model: {name}.sp ran in {self.cpu[name]:.1f} CPU-s")


# DC sweeps: stack, leak, keeper and trip

def dc_deck(env):
    vdd, flat = env.vdd, env.flat
    matching = [(1, 1)] * CELLS
    slices = {"xa": matching, "xb": [(1, 0)] + matching[1:], "xc": [(0, 1)] + matching[1:]}
    deck = Deck("model_dc: stack, leak and keeper currents against ML, and the sense trip", env)
    deck.add("vml ml 0 {vdd}",
             "* slices with the word line high, so that the bit lines hold every stored state:",
             "* xa matches in every bit, xb mismatches in bit 0 through SLB-D, xc through SL-DB")
    levels = []
    for name, cells in slices.items():
        deck.add(f"vam_{name} ml ml_{name} 0", slice_line(name, cells, "vdd", f"ml_{name}", "vddp", "force"))
        levels += stored_levels(flat, name, cells)
    deck.add("* stage with SO held low, for the keeper and the precharge device",
             "vam_k ml ml_k 0", "xk ml_k vddp vddp so_k match_k vddp vdd 0 ml_stage", "vso_k so_k 0 0",
             "* stage with SO free, for the trip", "xt ml vddp vddp so_t match_t vddp vdd 0 ml_stage")
    vectors = ["v(ml)", "i(vam_xa)", "i(vam_xb)", "i(vam_xc)", "i(vam_k)", "v(so_t)"]
    vectors += [f"v({name})" for name, _ in levels]
    deck.control(f"dc vml 0 {vdd + 0.25:.4f} 0.005", *wrdata("dc.txt", vectors))
    return deck, vectors, levels


def trip_from(ml, so, vdd):
    """ML where the sense output crosses mid-supply, falling as ML rises."""
    t = first_crossing(ml, so, vdd / 2, rising=False)
    if t is None:
        raise BenchError("the sense output never crosses mid-supply in the sweep")
    return t


def characterise_dc(env):
    deck, vectors, levels = dc_deck(env)
    env.run("dc", deck)
    table = read_tables(env.dir / "dc.txt", vectors)
    check_stored(table, levels, env.vdd, "dc sweep")
    return dc_figures(table, env.vdd)


def dc_figures(table, vdd):
    """Per-cell curves from the slice currents: a matching slice holds four leaks, and a
    mismatching one a stack and three leaks."""
    ml = table["v(ml)"]
    leak = table["i(vam_xa)"] / CELLS
    return {
        "ml_v": ml,
        "leak": leak,
        "stack_d1": table["i(vam_xb)"] - (CELLS - 1) * leak,
        "stack_d0": table["i(vam_xc)"] - (CELLS - 1) * leak,
        "keeper": -table["i(vam_k)"],
        "trip_v": trip_from(ml, table["v(so_t)"], vdd),
    }


# C_ML: charge on the extracted word between the precharged level and the trip

def word_lines(name, cells, ml, evaluate, pre_b, lat, so):
    """Four slices on one stage, bit 15 farthest from it, word line low."""
    lines = []
    for s in range(SLICES):
        lines.append(slice_line(f"{name}s{s}", cells[CELLS * s:CELLS * (s + 1)], "0", ml, evaluate, "idle"))
    lines.append(f"{name}st {ml} {pre_b} {lat} {so} {name}_match vddp vdd 0 ml_stage")
    lines.append(f"c{name}_match {name}_match 0 2f")
    return lines


def word_levels(flat, name, cells):
    levels = []
    for s in range(SLICES):
        levels += stored_levels(flat, f"{name}s{s}", cells[CELLS * s:CELLS * (s + 1)])
    return levels


# Phase edges and ML ramps of the C_ML deck. ML floats through the edges and is then held by
# a switch. The first ramp turns at the trip, so that SO stays low as in a discharge; the
# second runs on below the trip, where the stage switches, for the slices' share there.
CML_RAMP = 1e-9
CML_EVAL = 0.7e-9
CML_PRE = CML_EVAL - PRE_TO_EVAL
CML_CLOSE = 1.0e-9
CML_START = 1.2e-9
CML_GAP = 0.3e-9
CML_BELOW = 0.2


def cml_ramps(ramp):
    """Start times of the two V-shaped ramps."""
    return CML_START, CML_START + 2 * ramp + CML_GAP


def cml_deck(env, trip, full=True):
    """The matching word; `full` adds the second ramp, the stage alone and the turn-on slices."""
    cells = [(1, 1)] * (SLICES * CELLS)
    first, second = cml_ramps(CML_RAMP)
    points = [(0, "{vdd}"), (first, "{vdd}"), (first + CML_RAMP, f"{trip:.6f}"), (first + 2 * CML_RAMP, "{vdd}")]
    if full:
        points += [(second, "{vdd}"), (second + CML_RAMP, f"{trip - CML_BELOW:.6f}"), (second + 2 * CML_RAMP, "{vdd}")]
    ramps = "pwl(" + " ".join(f"{t:.4g} {v}" for t, v in points) + ")"
    deck = Deck("model_cml: ML of a matching word after the phase edges, and its charge from VDD to the trip", env)
    deck.add("* PRE_B and EVAL rise as in the word bench while ML floats; then a switch holds ML on a",
             "* source that falls to the trip and back, and to 200 mV below it and back; every bit matches",
             f"vpre pre_src 0 pwl(0 0 {CML_PRE:.4g} 0 {CML_PRE + EDGE:.4g} {env.vddp:.5f})",
             f"veval eval_src 0 pwl(0 0 {CML_EVAL:.4g} 0 {CML_EVAL + EDGE:.4g} {env.vddp:.5f})",
             f"rpre pre_src pre_b {DRIVE_OHMS}", f"reval eval_src eval {DRIVE_OHMS}",
             f"vclose close 0 pwl(0 0 {CML_CLOSE:.4g} 0 {CML_CLOSE + 10e-12:.4g} {{vdd}})",
             ".model hold_switch sw vt={vdd/2} vh=0 ron=1 roff=1e12",
             "shold ml_src ml close 0 hold_switch",
             f"vml ml_src 0 {ramps}",
             *word_lines("xw", cells, "ml", "eval", "pre_b", "vddp", "so"))
    levels = word_levels(env.flat, "xw", cells)
    vectors = ["v(ml)", "v(eval)", "i(vml)"]
    if full:
        deck.add("* the stage alone on the same ramps, for the slices' share",
                 f"vml_st ml_st 0 {ramps}", "xst ml_st vddp vddp so_st match_st vddp vdd 0 ml_stage",
                 "* a slice with bit 0 mismatching and a matching one, ML held at VDD, each on its own EVAL",
                 "* resistor, for the charge that a stack does not draw while it turns on")
        for name, slice_cells in (("xon", [(1, 0)] + [(1, 1)] * (CELLS - 1)), ("xoff", [(1, 1)] * CELLS)):
            deck.add(f"reval_{name} eval_src eval_{name} {DRIVE_OHMS}", f"vml_{name} ml_{name} 0 {{vdd}}",
                     slice_line(name, slice_cells, "0", f"ml_{name}", f"eval_{name}", "idle"))
            levels += stored_levels(env.flat, name, slice_cells)
        vectors += ["i(vml_st)", "v(eval_xon)", "i(vml_xon)", "i(vml_xoff)"]
    deck.add(*ic_lines(levels))
    vectors += [f"v({name})" for name, _ in levels]
    stop = points[-1][0] + 0.1e-9
    deck.control(f"tran {STEPS['cml']:.4g} {stop:.4g} 0 {STEPS['cml']:.4g}", *wrdata("cml.txt", vectors))
    return deck, vectors, levels


def charge(time, current, t1, t2):
    """Integral of a current between two times, by the trapezoidal rule."""
    total = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    return np.interp(t2, time, total) - np.interp(t1, time, total)


def ramp_capacitance(time, current, start, ramp, top, bottom):
    """Capacitance between top and bottom of a V-shaped ramp that starts at `start`.

    The falling and the rising leg pass each level at mirrored times, so the DC currents of
    the keeper and the cells cancel in the difference of their charges.
    """
    q_down = charge(time, current, start, start + ramp)
    q_up = charge(time, current, start + ramp, start + 2 * ramp)
    return (q_down - q_up) / (2 * (top - bottom))


def start_level(time, ml, evaluate, vddp):
    """ML of the floating matching word once EVAL has risen to 95 % of its supply."""
    t_up = first_crossing(time, evaluate, 0.95 * vddp, rising=True)
    if t_up is None or t_up > CML_CLOSE:
        raise BenchError("EVAL did not rise before ML was held in the C_ML transient")
    return float(np.interp(t_up, time, ml))


def turn_on_charge(time, evaluate, on, off, vdd):
    """Charge that one mismatching stack does not draw from ML held at VDD, against its settled
    current drawn from EVAL at mid-supply on. The matching slice takes out the leaks and the
    coupling of EVAL, and the source currents are negative while they feed the slices."""
    t_mid = first_crossing(time, evaluate, vdd / 2, rising=True)
    if t_mid is None:
        raise BenchError("EVAL never rose in the C_ML transient")
    before, end = CML_EVAL - 0.05e-9, time[-1]
    stack = off - on
    return stack[-1] * (end - t_mid) - charge(time, stack, before, end)


def characterise_cml(env, trip, full=True):
    """C_ML from VDD to the trip and ML after the phase edges; in full also the slices' share
    below the trip and the turn-on charge of one stack."""
    deck, vectors, levels = cml_deck(env, trip, full)
    env.run("cml", deck)
    table = read_tables(env.dir / "cml.txt", vectors, "time")
    check_stored(table, levels, env.vdd, "C_ML transient")
    time, (first, second) = table["time"], cml_ramps(CML_RAMP)
    figures = {"c_ml": ramp_capacitance(time, table["i(vml)"], first, CML_RAMP, env.vdd, trip),
               "v_start": start_level(time, table["v(ml)"], table["v(eval)"], env.vddp)}
    if full:
        # the slices' share from VDD to the bottom less that from VDD to the trip
        slices = table["i(vml)"] - table["i(vml_st)"]
        swing = env.vdd - trip
        to_bottom = ramp_capacitance(time, slices, second, CML_RAMP, env.vdd, trip - CML_BELOW) * (swing + CML_BELOW)
        to_trip = ramp_capacitance(time, slices, first, CML_RAMP, env.vdd, trip) * swing
        figures["c_slices_below"] = (to_bottom - to_trip) / CML_BELOW
        figures["q_turn_on"] = turn_on_charge(time, table["v(eval_xon)"], table["i(vml_xon)"],
                                              table["i(vml_xoff)"], env.vdd)
    return figures


# Sense delay against the cells' current

# sink currents of the sense table, as multiples of one mismatching stack at the trip
SENSE_MULTIPLES = (0.7, 1.0, 1.4, 2.0, 4.0, 8.0, 16.0)
SENSE_START = 0.1e-9


def sense_deck(env, trip, stack, keeper, c_rest):
    """One stage for each current, on the slices' capacitance below the trip. A sink turns on at
    SENSE_START and fades out near ground, where a constant current would drive ML below it."""
    deck = Deck("model_sense: stage on the rest of C_ML, discharged by constant currents", env)
    deck.add(f"ven en 0 pwl(0 0 {SENSE_START:.4g} 0 {SENSE_START + 10e-12:.4g} 1)")
    vectors, slowest = [], SENSE_START
    for i, multiple in enumerate(SENSE_MULTIPLES):
        current = multiple * stack
        deck.add(f"xst{i} ml{i} vddp vddp so{i} match{i} vddp vdd 0 ml_stage", f"cmatch{i} match{i} 0 2f",
                 f"cml{i} ml{i} 0 {c_rest:.5g}",
                 f"bsink{i} ml{i} 0 i = {current:.5g} * v(en) * (1 - exp(-max(v(ml{i}), 0) / 0.05))")
        vectors += [f"v(ml{i})", f"v(so{i})"]
        if current > 1.2 * keeper:
            slowest = max(slowest, SENSE_START + 1.5 * c_rest * (env.vdd - trip) / (current - keeper))
    stop = min(slowest + 1.5e-9, SENSE_START + 3 * tm.WINDOW)
    deck.control(f"tran {STEPS['sense']:.4g} {stop:.4g} 0 {STEPS['sense']:.4g}", *wrdata("sense.txt", vectors))
    return deck, vectors


def characterise_sense(env, trip, stack, keeper, c_rest):
    """Sense delay against the sink current; a sink that the keeper holds off reports the window."""
    deck, vectors = sense_deck(env, trip, stack, keeper, c_rest)
    env.run("sense", deck)
    table = read_tables(env.dir / "sense.txt", vectors, "time")
    delays = []
    for i, _ in enumerate(SENSE_MULTIPLES):
        t_trip = first_crossing(table["time"], table[f"v(ml{i})"], trip, rising=False)
        t_so = None if t_trip is None else first_crossing(table["time"], table[f"v(so{i})"], env.vdd / 2,
                                                          rising=True, after=t_trip)
        delays.append(tm.WINDOW if t_so is None else min(t_so - t_trip, tm.WINDOW))
    return np.array(SENSE_MULTIPLES) * stack, np.array(delays)


# The drawn array, searched as the macro runs it

ROOT = Path(__file__).resolve().parents[1]
ARRAY_LEVELS = (ROOT / "spice" / "tcam_word.spice", ROOT / "build" / "array" / "tcam_array.spice")
WORDS = 16

# One operation at 100 MHz: SEARCH falls for the precharge half, the key is launched in its
# middle and SEARCH rises for the evaluate half. The array precharges from its .ic start for
# ARRAY_SETTLE, then searches three times with the keys below: the first search settles the
# lines, the second measures the SL-DB words (key all ones) and the third the SLB-D words.
PERIOD = 10e-9
ARRAY_SETTLE = 5e-9
SEARCH_KEYS = (0, 1, 0)
MEASURED_SEARCH = {"d0": 1, "d1": 2}

# measured words, the single-bit words farthest from the phase driver; the other words store
# both levels and discharge in every search
ARRAY_WORDS = {15: ("d0", 1), 14: ("d1", 1), 13: ("d0", 2), 12: ("d0", 4), 11: ("d0", 8), 10: ("d0", 16),
               9: ("d1", 2), 8: ("d1", 4), 7: ("d1", 8), 6: ("d1", 16)}

# VDDP and every match line must be within this share of their level before the first search
SETTLED = 0.01


def array_word(word):
    """Stored bits 0 to 15 of a word of the array bench. A measured word stores the level that
    mismatches its search's key in its k highest bits, farthest from the stage, and the key's
    level in the rest; the others store alternate levels."""
    if word not in ARRAY_WORDS:
        return [(bit + word) % 2 for bit in range(tm.BITS)]
    path, k = ARRAY_WORDS[word]
    key = SEARCH_KEYS[MEASURED_SEARCH[path]]
    return [1 - key if bit >= tm.BITS - k else key for bit in range(tm.BITS)]


def search_times(search):
    """SEARCH rise of a search and the key launch before it."""
    rise = ARRAY_SETTLE + search * PERIOD
    return rise, rise - PERIOD / 4


def array_pwl(levels):
    """PWL text of (time, level) steps with 100 ps edges, levels 0 or 1 of VDD."""
    points = [f"0 {'{vdd}' if levels[0][1] else 0}"]
    for (_, before), (t, after) in zip(levels, levels[1:]):
        points += [f"{t:.4g} {'{vdd}' if before else 0}", f"{t + EDGE:.4g} {'{vdd}' if after else 0}"]
    return f"pwl({' '.join(points)})"


def array_deck(env):
    """The hand-written array with the drawn array's wire loads, on the drawn blocks: every input
    through a kit buffer, every MATCH on a kit inverter."""
    for level in ARRAY_LEVELS:
        if not level.is_file():
            raise BenchError(f"{level} is missing; make array builds it")
    deck = Deck("model_array: the drawn array searched after a search with another key", env)
    deck.add(*(f".include {level}" for level in ARRAY_LEVELS))

    # SEARCH and the key
    search, key = [(0, 0)], [(0, SEARCH_KEYS[0])]
    for i, level in enumerate(SEARCH_KEYS):
        rise, launch = search_times(i)
        if i:
            search.append((rise - PERIOD / 2, 0))
            key.append((launch, level))
        search.append((rise, 1))
    deck.add(f"vsearch search_src 0 {array_pwl(search)}", "xbuf_search search search_src vdd 0 sg13g2_buf_2",
             f"vkey key_src 0 {array_pwl(key)}",
             *(f"xbuf_key{bit} key{bit} key_src vdd 0 sg13g2_buf_2" for bit in range(tm.BITS)))

    # write, standby and data held low
    held = ["write", "stby_p", "stby_a"] + [f"{name}{i}" for name in ("sel", "din", "cin") for i in range(WORDS)]
    deck.add("vlow low 0 0", *(f"xbuf_{name} {name} low vdd 0 sg13g2_buf_2" for name in held))

    bus = lambda name: " ".join(f"{name}{i}" for i in range(WORDS))  # noqa: E731
    deck.add(f"xarr {bus('key')} {bus('din')} {bus('cin')} {bus('sel')} search write stby_p stby_a {bus('match')}"
             " vdd 0 tcam_array", *(f"xload{w} nload{w} match{w} vdd 0 sg13g2_inv_1" for w in range(WORDS)))

    # stored words, and the precharged state of the first key: VDDP, match lines and bit lines
    # high, search lines at the key
    levels = []
    for word in range(WORDS):
        for s in range(SLICES):
            cells = [(stored, 1) for stored in array_word(word)[CELLS * s:CELLS * (s + 1)]]
            levels += stored_levels(True, f"xarr.xw{word}.xs{s}", cells)
    deck.add(*ic_lines(levels))
    high = ["xarr.vddp"] + [f"xarr.ml{w}" for w in range(WORDS)]
    high += [f"xarr.{line}{b}" for b in range(tm.BITS) for line in ("bl", "blb", "mbl", "mblb")]
    high += [f"xarr.{'sl' if SEARCH_KEYS[0] else 'slb'}{b}" for b in range(tm.BITS)]

    # the kit's MIM capacitor holds its plate behind a series resistor, which uic would start
    # at 0 V, so that the decoupling would empty VDDP at the start
    switches = [words.split()[0].lower() for words in ARRAY_LEVELS[1].read_text().splitlines()
                if words.lower().rstrip().endswith(" periph_switch") and words.lower().startswith("x")]
    if len(switches) != WORDS:
        raise BenchError(f"{ARRAY_LEVELS[1]} holds {len(switches)} periphery switches, not {WORDS}")
    high += [f"xarr.{switch}.{mim}.1" for switch in switches for mim in env.cells.instances_of("periph_switch", "cap_cmim")]
    deck.add(*ic_lines([(name, True) for name in high]))

    measured = sorted(ARRAY_WORDS)
    vectors = ["v(xarr.eval)", "v(xarr.vddp)"] + [f"v(xarr.ml{w})" for w in range(WORDS)]
    vectors += [f"v(xarr.so{w})" for w in measured]
    vectors += [f"v({name})" for name, _ in levels if name.startswith(tuple(f"xarr.xw{w}." for w in measured))]
    stop = search_times(len(SEARCH_KEYS) - 1)[0] + tm.WINDOW + 0.2e-9
    deck.control("option klu", f"tran {STEPS['array']:.4g} {stop:.4g} 0 {STEPS['array']:.4g} uic",
                 *wrdata("array.txt", vectors))
    stored = [(name, high) for name, high in levels if f"v({name})" in vectors]
    return deck, vectors, stored


def eval_rise(time, evaluate, vdd, after=0.0):
    """EVAL at mid-supply, the first rise after a time."""
    t_eval = first_crossing(time, evaluate, vdd / 2, rising=True, after=after)
    if t_eval is None:
        raise BenchError("EVAL never rose in the search")
    return t_eval


def word_delay(time, evaluate, so, vdd, after=0.0, window=tm.WINDOW):
    """EVAL at mid-supply to SO rising through mid-supply, the first EVAL rise after a time; an SO
    that rises after the window, or never, reports the window."""
    t_eval = eval_rise(time, evaluate, vdd, after)
    t_so = first_crossing(time, so, vdd / 2, rising=True, after=t_eval)
    return window if t_so is None or t_so - t_eval > window else t_so - t_eval


def check_settled(table, vdd):
    """VDDP within SETTLED of VDD, and every match line within SETTLED of VDDP, as the first search rises."""
    t_first = search_times(0)[0]
    vddp = float(np.interp(t_first, table["time"], table["v(xarr.vddp)"]))
    if vddp < (1 - SETTLED) * vdd:
        raise BenchError(f"VDDP is {vddp:.4f} V when the first search rises, not settled at VDD")
    low = [w for w in range(WORDS) if np.interp(t_first, table["time"], table[f"v(xarr.ml{w})"]) < (1 - SETTLED) * vddp]
    if low:
        raise BenchError(f"match lines {', '.join(map(str, low))} are not precharged when the first search rises")
    return vddp


def array_delays(table, vdd):
    """Delay of every measured word, keyed by (path, k), in the search that measures its path."""
    delays = {}
    for word, (path, k) in ARRAY_WORDS.items():
        after = search_times(MEASURED_SEARCH[path])[0]
        delays[path, k] = word_delay(table["time"], table["v(xarr.eval)"], table[f"v(xarr.so{word})"], vdd, after)
    return delays


def evaluate_supply(table, delays, vdd):
    """Mean VDDP from EVAL at mid-supply to the single-bit word's SO at mid-supply, over the two
    measured searches: the supply of the stage and of the phase edges while a line discharges."""
    time, vddp = table["time"], table["v(xarr.vddp)"]
    means = []
    for path, search in MEASURED_SEARCH.items():
        t_eval = eval_rise(time, table["v(xarr.eval)"], vdd, search_times(search)[0])
        inside = (time >= t_eval) & (time <= t_eval + delays[path, 1])
        t, v = np.concatenate(([t_eval], time[inside])), np.concatenate(([np.interp(t_eval, time, vddp)], vddp[inside]))
        means.append(charge(t, v, t[0], t[-1]) / (t[-1] - t[0]))
    return float(np.mean(means))


def simulate_array(env):
    deck, vectors, levels = array_deck(env)
    env.run("array", deck)
    table = read_tables(env.dir / "array.txt", vectors, "time")
    check_stored(table, levels, env.vdd, "array transient")
    settled = check_settled(table, env.vdd)
    delays = array_delays(table, env.vdd)
    return delays, settled, evaluate_supply(table, delays, env.vdd)


# Figures

def percent_error(model, simulated):
    """Model delay against a simulated one, absolute, in percent."""
    if not simulated > 0:
        raise BenchError(f"simulated delay {simulated} s is not positive")
    return 100 * abs(model - simulated) / simulated


def worst_error(model, simulated):
    """Largest model error against the simulated delays, percent, over the compare paths."""
    errors = {path: percent_error(model[path], simulated[path]) for path in model}
    path = max(errors, key=errors.get)
    return errors[path], path


def characterise(env):
    figures = characterise_dc(env)
    trip = figures["trip_v"]
    figures.update(characterise_cml(env, trip))
    c_slices = figures.pop("c_slices_below")
    stack = np.interp(trip, figures["ml_v"], figures["stack_d1"])
    keeper = np.interp(trip, figures["ml_v"], figures["keeper"])
    figures["sense_current"], figures["sense_delay"] = characterise_sense(env, trip, stack, keeper, c_slices)
    figures["c_wiring"] = env.wiring()
    return tm.Characterisation(vdd=env.vdd, **figures)


def slower_word(simulated, k):
    """The slower of the array's two words with k mismatching bits."""
    return max(simulated["d1", k], simulated["d0", k])


def delay_bench(env):
    # characterise the stage, the search lines and the phase edges at VDDP as the array gives
    # it while a line discharges, not at VDD
    simulated, vddp_settled, env.vddp = simulate_array(env)
    ch = characterise(env)
    model = {(path, k): tm.search_delay(ch, k, path)[0] for path in ("d1", "d0") for k in KS}

    print(f"trip_v = {ch.trip_v:.5f}")
    print(f"c_ml_ff = {ch.c_ml * 1e15:.3f}")
    print(f"c_wiring_ff = {ch.c_wiring * 1e15:.3f}")
    print(f"precharge_v = {tm.precharged_level(ch):.5f}")
    print(f"turn_on_ps = {tm.turn_on_time(ch) * 1e12:.3f}")
    print(f"sense_k1_ps = {tm.sense_delay(ch, tm.pull_down(ch, ch.trip_v, 1)) * 1e12:.3f}")
    for p in ("d1", "d0"):
        print(f"stack_{p}_ua = {np.interp(ch.vdd, ch.ml_v, ch.stack(p)) * 1e6:.4f}")
    print(f"leak_na = {np.interp(ch.vdd, ch.ml_v, ch.leak) * 1e9:.5f}")
    print(f"keeper_ua = {np.interp(ch.trip_v, ch.ml_v, ch.keeper) * 1e6:.5f}")
    print(f"array_vddp_settled_v = {vddp_settled:.5f}")
    print(f"vddp_evaluate_v = {env.vddp:.5f}")
    for p in ("d1", "d0"):
        print(f"sim_delay_{p}_ns = {simulated[p, 1] * 1e9:.5f}")
        print(f"model_delay_{p}_ns = {model[p, 1] * 1e9:.5f}")
    for k in KS:
        error, path = worst_error({p: model[p, k] for p in ("d1", "d0")}, {p: simulated[p, k] for p in ("d1", "d0")})
        print(f"model: {k} bits mismatching, largest error on the {path} path")
        if k == 1:
            print(f"error_pct = {error:.3f}")
        print(f"sim_delay_k{k}_ns = {slower_word(simulated, k) * 1e9:.5f}")
        print(f"error_k{k}_pct = {error:.3f}")
    for k in KS:
        delay, tripped = tm.search_delay(ch, k, tm.slower_path(ch, k))
        if not tripped:
            print(f"model: {k} mismatching bits never trip within the window")
        print(f"delay_k{k}_ns = {delay * 1e9:.5f}")
    print(f"model_margin_mv = {tm.match_margin(ch) * 1e3:.3f}")
    print(f"cpu_s = {sum(env.cpu.values()):.2f}")


# Margin of a matching word under mismatch

def hold_deck(env):
    """Keepers of the stages with SO held low, and the leaks of matching slices, near VDD."""
    matching = [(1, 1)] * CELLS
    deck = Deck(f"model_hold: {MARGIN_STAGES} stages and {MARGIN_SLICES} matching slices, each its own instance", env)
    deck.add("vml ml 0 {vdd}")
    keepers, leaks, levels = [], [], []
    for i in range(MARGIN_STAGES):
        deck.add(f"vam_k{i} ml ml_k{i} 0", f"xk{i} ml_k{i} vdd vdd so_k{i} match_k{i} vdd vdd 0 ml_stage",
                 f"vso_k{i} so_k{i} 0 0")
        keepers.append(f"i(vam_k{i})")
    for i in range(MARGIN_SLICES):
        deck.add(f"vam_s{i} ml ml_s{i} 0", slice_line(f"xs{i}", matching, "vdd", f"ml_s{i}", "vdd", "force"))
        leaks.append(f"i(vam_s{i})")
        levels += stored_levels(env.flat, f"xs{i}", matching)
    vectors = ["v(ml)"] + keepers + leaks + [f"v({name})" for name, _ in levels]
    deck.control(f"dc vml {env.vdd - HOLD_BELOW:.4f} {env.vdd + 0.25:.4f} 0.01", *wrdata("hold.txt", vectors))
    return deck, vectors, keepers, leaks, levels


def trip_deck(env, trip):
    """Sense trips of the stages, in fine steps around the nominal one."""
    deck = Deck(f"model_trip: {MARGIN_STAGES} stages, each its own instance", env)
    deck.add("vml ml 0 {vdd}")
    trips = []
    for i in range(MARGIN_STAGES):
        deck.add(f"xt{i} ml vdd vdd so_t{i} match_t{i} vdd vdd 0 ml_stage")
        trips.append(f"v(so_t{i})")
    vectors = ["v(ml)"] + trips
    deck.control(f"dc vml {trip - TRIP_SPAN:.4f} {trip + TRIP_SPAN:.4f} {TRIP_STEP}", *wrdata("trip.txt", vectors))
    return deck, vectors, trips


def margin_bench(env):
    # The stage sits on VDD here: the margin is read at the end of the evaluate window, by which
    # VDDP is back within 1 % of VDD in the drawn array's search at every corner.

    # this sample's stack, trip and C_ML, from one instance each
    base = characterise_dc(env)
    word = characterise_cml(env, base["trip_v"], full=False)
    c_wiring = env.wiring()

    deck, vectors, keepers, leaks, levels = hold_deck(env)
    env.run("hold", deck)
    hold = read_tables(env.dir / "hold.txt", vectors)
    check_stored(hold, levels, env.vdd, "hold sweep")
    deck, vectors, trips = trip_deck(env, base["trip_v"])
    env.run("trip", deck)
    trip_table = read_tables(env.dir / "trip.txt", vectors)

    # each word: one stage, and 16 bits from four slices in a row
    margins = []
    ml, grid = hold["v(ml)"], base["ml_v"]
    for i in range(MARGIN_STAGES):
        trip = trip_from(trip_table["v(ml)"], trip_table[trips[i]], env.vdd)
        keeper = np.interp(grid, ml, -hold[keepers[i]])
        slices = [(i + j) % MARGIN_SLICES for j in range(SLICES)]
        leak = np.interp(grid, ml, sum(hold[leaks[s]] for s in slices) / (SLICES * CELLS))
        ch = tm.Characterisation(vdd=env.vdd, ml_v=grid, stack_d1=base["stack_d1"], stack_d0=base["stack_d0"],
                                 leak=leak, keeper=keeper, trip_v=trip, c_ml=word["c_ml"], c_wiring=c_wiring,
                                 v_start=word["v_start"], q_turn_on=0.0,
                                 sense_current=[1e-6, 1e-5], sense_delay=[1e-10, 1e-10])
        margins.append(tm.match_margin(ch))
    mean, sigma = tm.spread(margins)
    probability = tm.false_miss_probability(mean, sigma)
    print(f"margin_mean_mv = {mean * 1e3:.3f}")
    print(f"margin_sigma_mv = {sigma * 1e3:.4f}")
    print(f"margin_min_mv = {min(margins) * 1e3:.3f}")
    print(f"margin_sigmas = {mean / sigma:.2f}")
    print(f"false_miss_prob = {probability:.4g}")
    print(f"false_miss_log10 = {tm.false_miss_log10(mean, sigma):.2f}")
    print(f"cpu_s = {sum(env.cpu.values()):.2f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("delay", "margin"))
    parser.add_argument("--steps", metavar="CML,SENSE,ARRAY",
                        help="TSTEP and TMAX of the three transients in ps, for a step comparison")
    args = parser.parse_args()
    try:
        if args.steps:
            STEPS.update(zip(("cml", "sense", "array"), (float(x) * 1e-12 for x in args.steps.split(","))))
        env = Env()
        print(f"model: {args.bench} bench at {env.corner}, {'extracted' if env.flat else 'schematic'} slice")
        delay_bench(env) if args.bench == "delay" else margin_bench(env)
    except (BenchError, tm.CharacterisationError, ValueError, OSError) as error:
        print(f"model: failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
