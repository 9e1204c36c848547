"""TCAM pattern test schedule."""

import math
from dataclasses import dataclass
from pathlib import Path

WORDS = 16
BITS = 16
# The clock starts 1 ns in with reset asserted across its first edges, because an
# asynchronous reset that starts low never sees a falling edge. Reset is released before
# the ready clock of operation 0, so the first operation starts one period after the clock.
CLOCK_START_NS = 1.0
RESET = -0.6
EDGE_NS = 0.1
# The idle after the last operation is long because the supply current falls as about 1/t
# while the stack nodes that evaluate discharged charge again through off devices: at tt it is
# 1.9 nA a bit 20 ns into the idle and 0.21 nA 400 ns in, where two step settings agree to
# 0.5 % (README, Simulation cost).
IDLE_NS = 400.0
LEAKAGE_NS = 5.0
# times as shares of the operation period
REQUEST = -0.25
SAMPLE = 0.35
RESULT = 0.75
STATE_CHECK = 0.2

# nets that the bench drives into the controller, besides the clock
DATA_NETS = ([f"{group}{bit}" for group in ("key", "din", "cin") for bit in range(BITS)]
             + [f"waddr{bit}" for bit in range(4)])
NETS = ["clk", "rst_n", "req_search", "req_write"] + DATA_NETS
# The clock stops low two operations into the idle, once the last result and the valid of
# the first idle operation are registered, so the idle's supply current is leakage.
CLOCK_TAIL_OPS = 2


class PatternError(ValueError):
    pass


@dataclass(frozen=True)
class Operation:
    kind: str
    word: int = -1
    bits: str = ""
    line: int = 0


def parse_pattern(path):
    """Write, search and idle lines in any order; 'idle N' stands for N idle operations."""
    operations = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        text = raw.split("#", 1)[0].split()
        if not text:
            continue
        where = f"{path}:{number}"

        if text[0] == "idle" and len(text) <= 2:
            count = text[1] if len(text) == 2 else "1"
            if not count.isdigit() or int(count) < 1:
                raise PatternError(f"{where}: idle takes a count of 1 or more, not {count}")
            operations += [Operation("idle", line=number)] * int(count)
            continue
        if text[0] == "write" and len(text) == 3:
            if not text[1].isdigit() or int(text[1]) >= WORDS:
                raise PatternError(f"{where}: word must be 0..{WORDS - 1}, not {text[1]}")
            allowed, word, bits = "01x", int(text[1]), text[2]
        elif text[0] == "search" and len(text) == 2:
            allowed, word, bits = "01", -1, text[1]
        else:
            raise PatternError(f"{where}: expected 'write W BITS', 'search KEY' or 'idle [N]',"
                               f" got {raw.strip()!r}")

        if len(bits) != BITS or set(bits) - set(allowed):
            raise PatternError(f"{where}: {bits!r} is not {BITS} characters of {allowed}")
        operations.append(Operation(text[0], word, bits, number))

    if not any(op.kind == "search" for op in operations):
        raise PatternError(f"{path}: no search")
    return operations


def codes(bits):
    """Data and mask words that a ternary rule leaves in the cells (x stores D=0, C=0)."""
    data = care = 0
    for weight, char in enumerate(reversed(bits)):
        data |= (char == "1") << weight
        care |= (char != "x") << weight
    return data, care


def matches(rule, key):
    return all(r in ("x", k) for r, k in zip(rule, key))


class Schedule:
    def __init__(self, operations, period_ns, idle_ns=IDLE_NS):
        self.period = float(period_ns)
        self.pattern_ops = len(operations)
        idle = math.ceil(idle_ns / self.period - 1e-9)
        if idle < CLOCK_TAIL_OPS + 1:
            raise PatternError(f"an idle of {idle_ns:g} ns is shorter than {CLOCK_TAIL_OPS + 1} operations")
        self.ops = list(operations) + [Operation("idle")] * idle
        self.idle_start_ns = self.start(self.pattern_ops)
        self.stop_ns = self.idle_start_ns + idle * self.period

        # Replay the writes. A word never written has power-up contents, so its MATCH is
        # not predicted, and valid stays low until every word has been written.
        rules = [None] * WORDS
        self.expected = {}
        self.valid = {}
        self.state_checks = []
        for k, op in enumerate(self.ops):
            if op.kind == "write":
                rules[op.word] = op.bits
                check_at = self.start(k + 1) + STATE_CHECK * self.period
                self.state_checks.append((check_at, {w: codes(rule) for w, rule in enumerate(rules)
                                                     if rule is not None}))
            elif op.kind == "search":
                self.expected[k] = [None if rule is None else matches(rule, op.bits) for rule in rules]
                self.valid[k] = None not in rules

        self.first_rules = [next((op.bits for op in operations if op.kind == "write" and op.word == w), None)
                            for w in range(WORDS)]

    def start(self, k):
        return CLOCK_START_NS + (k + 1) * self.period

    def searches(self):
        return sorted(self.expected)

    def sample_time(self, k):
        """MATCH of search k, in the first half of the next operation while LAT is low."""
        return self.start(k + 1) + SAMPLE * self.period

    def result_time(self, k):
        """addr, hit and valid of operation k, registered at the end of the next first half."""
        return self.start(k + 1) + RESULT * self.period

    def window(self, k):
        return self.start(k), self.start(k + 1)

    def first_half(self, k):
        return self.start(k), self.start(k) + 0.5 * self.period

    def leakage_window(self):
        return self.stop_ns - LEAKAGE_NS, self.stop_ns

    def reset_release(self):
        return self.start(0) + RESET * self.period

    def clock_start(self):
        """First rising clock edge, one operation before the first."""
        return CLOCK_START_NS

    def clock_stop(self):
        """No rising clock edge from here on."""
        return self.start(self.pattern_ops + CLOCK_TAIL_OPS)

    def key_changes(self):
        """Search ops whose key differs from the one already on the lines."""
        changed, previous = [], "0" * BITS
        for k in self.searches():
            if self.ops[k].bits != previous:
                changed.append(k)
            previous = self.ops[k].bits
        return changed

    def levels(self):
        """Level changes (time ns, 0 or 1) of every net into the controller, from t = 0.

        Requests and data of operation k are set in the middle of its ready clock and held
        until the next request changes them."""
        levels = {net: [(0.0, 0)] for net in NETS}

        def drive(net, time, level):
            if levels[net][-1][1] != level:
                levels[net].append((time, level))

        half = self.period / 2
        edges = int(round((self.clock_stop() - self.clock_start()) / half))
        for n in range(edges):
            drive("clk", self.clock_start() + n * half, 1)
            drive("clk", self.clock_start() + (n + 0.5) * half, 0)

        drive("rst_n", self.reset_release(), 1)
        for k, op in enumerate(self.ops):
            moment = self.start(k) + REQUEST * self.period
            drive("req_search", moment, int(op.kind == "search"))
            drive("req_write", moment, int(op.kind == "write"))
            for bit in range(BITS):
                char = op.bits[BITS - 1 - bit] if op.bits else ""
                if op.kind == "search":
                    drive(f"key{bit}", moment, int(char))
                elif op.kind == "write":
                    drive(f"din{bit}", moment, int(char == "1"))
                    drive(f"cin{bit}", moment, int(char != "x"))
            if op.kind == "write":
                for bit in range(4):
                    drive(f"waddr{bit}", moment, op.word >> bit & 1)
        return levels
