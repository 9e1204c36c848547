"""TCAM pattern test schedule."""

import math
from dataclasses import dataclass
from pathlib import Path

WORDS = 16
BITS = 16
LEAD_NS = 4.0
EDGE_NS = 0.1
# The idle after the last operation is long because the supply current falls as about 1/t
# while the stack nodes that evaluate discharged charge again through off devices: at tt it is
# 1.9 nA a bit 20 ns into the idle and 0.21 nA 400 ns in, where two step settings agree to
# 0.5 % (README, Simulation cost).
IDLE_NS = 400.0
LEAKAGE_NS = 5.0
LAUNCH = 0.25
REQUEST = 0.5
SAMPLE = 0.35
STATE_CHECK = 0.2

# nets driven by the stimulus
DATA_NETS = [f"{group}{bit}" for group in ("key", "din", "cin", "sel") for bit in range(BITS)]
NETS = ["search", "write"] + DATA_NETS


class PatternError(ValueError):
    pass


@dataclass(frozen=True)
class Operation:
    kind: str
    word: int = -1
    bits: str = ""
    line: int = 0


def parse_pattern(path):
    operations = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        text = raw.split("#", 1)[0].split()
        if not text:
            continue
        where = f"{path}:{number}"

        if text[0] == "write" and len(text) == 3:
            if not text[1].isdigit() or int(text[1]) >= WORDS:
                raise PatternError(f"{where}: word must be 0..{WORDS - 1}, not {text[1]}")
            allowed, word, bits = "01x", int(text[1]), text[2]
        elif text[0] == "search" and len(text) == 2:
            allowed, word, bits = "01", -1, text[1]
        else:
            raise PatternError(f"{where}: expected 'write W BITS' or 'search KEY', got {raw.strip()!r}")

        if len(bits) != BITS or set(bits) - set(allowed):
            raise PatternError(f"{where}: {bits!r} is not {BITS} characters of {allowed}")
        operations.append(Operation(text[0], word, bits, number))

    check_layout(operations, path)
    return operations


def check_layout(operations, path=""):
    kinds = "".join("w" if op.kind == "write" else "s" for op in operations)
    expected = "w" * WORDS + "s" * 16 + "w" + "s" * 16
    if kinds != expected:
        raise PatternError(f"{path}: expected {WORDS} writes, 16 searches, one write, 16 searches")
    if [op.word for op in operations[:WORDS]] != list(range(WORDS)):
        raise PatternError(f"{path}: the first {WORDS} writes must load words 0..{WORDS - 1} in order")

    rewrite = operations[2 * WORDS]
    if operations[WORDS - 1].bits != "x" * BITS:
        raise PatternError(f"{path}: word {WORDS - 1} must start as all wildcards")
    if rewrite.word != WORDS - 1 or rewrite.bits == "x" * BITS:
        raise PatternError(f"{path}: the rewrite must give word {WORDS - 1} an ordinary rule")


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
    def __init__(self, operations, period_ns):
        self.period = float(period_ns)
        self.pattern_ops = len(operations)
        idle = math.ceil(IDLE_NS / self.period - 1e-9)
        self.ops = list(operations) + [Operation("idle")] * idle
        self.idle_start_ns = self.start(self.pattern_ops)
        self.stop_ns = self.idle_start_ns + IDLE_NS

        # replay the writes
        rules = ["x" * BITS] * WORDS
        self.expected = {}
        self.state_checks = []
        for k, op in enumerate(self.ops):
            if op.kind == "write":
                rules[op.word] = op.bits
                if k >= WORDS - 1:
                    check_at = self.start(k + 1) + STATE_CHECK * self.period
                    self.state_checks.append((check_at, [codes(rule) for rule in rules]))
            elif op.kind == "search":
                self.expected[k] = [matches(rule, op.bits) for rule in rules]

        self.first_rules = [op.bits for op in operations[:WORDS]]

    def start(self, k):
        return LEAD_NS + k * self.period

    def searches(self):
        return sorted(self.expected)

    def sample_time(self, k):
        return self.start(k + 1) + SAMPLE * self.period

    def window(self, k):
        return self.start(k), self.start(k + 1)

    def first_half(self, k):
        return self.start(k), self.start(k) + REQUEST * self.period

    def leakage_window(self):
        return self.stop_ns - LEAKAGE_NS, self.stop_ns

    def key_changes(self):
        """Search ops whose key differs from the one already on the lines."""
        changed, previous = [], "0" * BITS
        for k in self.searches():
            if self.ops[k].bits != previous:
                changed.append(k)
            previous = self.ops[k].bits
        return changed

    def levels(self):
        """Level changes (time ns, 0 or 1) of every net, starting at t = 0."""
        levels = {net: [(0.0, 0)] for net in NETS}
        levels["search"] = [(0.0, 1)]

        def drive(net, time, level):
            if levels[net][-1][1] != level:
                levels[net].append((time, level))

        request = "search"
        for k, op in enumerate(self.ops):
            start = self.start(k)
            drive(request, start, 0)

            launch = start + LAUNCH * self.period
            for bit in range(BITS):
                char = op.bits[BITS - 1 - bit] if op.bits else ""
                if op.kind == "search":
                    drive(f"key{bit}", launch, int(char))
                elif op.kind == "write":
                    drive(f"din{bit}", launch, int(char == "1"))
                    drive(f"cin{bit}", launch, int(char != "x"))
            for word in range(WORDS):
                drive(f"sel{word}", launch, int(op.kind == "write" and op.word == word))

            if op.kind != "idle":
                request = op.kind
                drive(request, start + REQUEST * self.period, 1)
        return levels
