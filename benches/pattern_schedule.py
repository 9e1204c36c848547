"""TCAM pattern test schedule."""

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
# idle operations after the pattern: the last result registers one operation later, and
# valid falls in the next
END_IDLE_OPS = 3
# The clock stops two operations into a long idle and again once STBY_A has been high for
# an operation, so that no clock edge costs time steps where nothing else moves. It runs
# again two operations before the idle ends or sleep falls, more than the one operation of
# clock that the controller needs before sleep falls.
LONG_IDLE_OPS = 8
CLOCK_TAIL_OPS = 2
STOPPED_SLEEP_OPS = 6
# A full entry takes three operations and a wake three more.
ENTRY_OPS = 3
WAKE_OPS = 3
# The awake leakage is read at the end of an idle of at least 100 ns before a sleep: at
# ff_hot the supply current is 1.7 % above its settled value 100 ns into an idle and
# 0.4 % above it 200 ns in, while stack nodes that evaluate discharged charge again.
AWAKE_IDLE_NS = 100.0
LEAKAGE_NS = 5.0
# Standby leakage is read in the longest sleep that stops the clock for at least 2 us,
# because VSSA creeps up for microseconds at the hot corners. Its slope is read over the
# 100 ns before the last 50 ns of that sleep.
MEASURED_SLEEP_NS = 2000.0
SLOPE_NS = 150.0
# times as shares of the operation period
REQUEST = -0.25
SAMPLE = 0.35
RESULT = 0.75
STATE_CHECK = 0.2

# nets that the bench drives into the controller, besides the clock
DATA_NETS = ([f"{group}{bit}" for group in ("key", "din", "cin") for bit in range(BITS)]
             + [f"waddr{bit}" for bit in range(4)])
NETS = ["clk", "rst_n", "req_search", "req_write", "sleep"] + DATA_NETS


class PatternError(ValueError):
    pass


@dataclass(frozen=True)
class Operation:
    kind: str
    word: int = -1
    bits: str = ""
    line: int = 0


def count_of(word, text, where, least):
    count = text[1] if len(text) == 2 else "1"
    if not count.isdigit() or int(count) < least:
        raise PatternError(f"{where}: {word} takes a count of {least} or more, not {count}")
    return int(count)


def parse_pattern(path):
    """Write, search, idle and sleep lines in any order.

    'idle N' stands for N idle operations. 'sleep N' holds sleep high for N operations,
    after which the macro takes three operations to wake."""
    operations = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        text = raw.split("#", 1)[0].split()
        if not text:
            continue
        where = f"{path}:{number}"

        if text[0] == "idle" and len(text) <= 2:
            operations += [Operation("idle", line=number)] * count_of("idle", text, where, 1)
            continue
        if text[0] == "sleep" and len(text) == 2:
            operations += [Operation("sleep", line=number)] * count_of("sleep", text, where, ENTRY_OPS)
            operations += [Operation("wake", line=number)] * WAKE_OPS
            continue
        if text[0] == "write" and len(text) == 3:
            if not text[1].isdigit() or int(text[1]) >= WORDS:
                raise PatternError(f"{where}: word must be 0..{WORDS - 1}, not {text[1]}")
            allowed, word, bits = "01x", int(text[1]), text[2]
        elif text[0] == "search" and len(text) == 2:
            allowed, word, bits = "01", -1, text[1]
        else:
            raise PatternError(f"{where}: expected 'write W BITS', 'search KEY', 'idle [N]' or 'sleep N',"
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


def runs(ops, kind):
    """(first, length) of every run of operations of one kind."""
    found, k = [], 0
    while k < len(ops):
        if ops[k].kind != kind:
            k += 1
            continue
        first = k
        while k < len(ops) and ops[k].kind == kind:
            k += 1
        found.append((first, k - first))
    return found


class Schedule:
    def __init__(self, operations, period_ns):
        self.period = float(period_ns)
        self.pattern_ops = len(operations)
        self.ops = list(operations) + [Operation("idle")] * END_IDLE_OPS
        self.idle_start_ns = self.start(self.pattern_ops)
        self.stop_ns = self.start(len(self.ops))
        self.sleeps = runs(self.ops[:self.pattern_ops], "sleep")

        # Replay the writes. A word never written has power-up contents, so its MATCH is
        # not predicted, and valid stays low until every word has been written. Every
        # written word is checked again once the macro is awake after a sleep.
        rules = [None] * WORDS
        self.expected = {}
        self.valid = {}
        self.state_checks = []
        self.retention_checks = []
        for k, op in enumerate(self.ops):
            if op.kind == "write":
                rules[op.word] = op.bits
                check_at = self.start(k + 1) + STATE_CHECK * self.period
                self.state_checks.append((check_at, self.stored(rules)))
            elif op.kind == "search":
                self.expected[k] = [None if rule is None else matches(rule, op.bits) for rule in rules]
                self.valid[k] = None not in rules
            elif op.kind == "wake" and self.ops[k + 1].kind != "wake":
                check_at = self.start(k + 1) + STATE_CHECK * self.period
                self.retention_checks.append((check_at, self.stored(rules)))

        self.first_rules = [next((op.bits for op in operations if op.kind == "write" and op.word == w), None)
                            for w in range(WORDS)]

    @staticmethod
    def stored(rules):
        return {w: codes(rule) for w, rule in enumerate(rules) if rule is not None}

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

    def reset_release(self):
        return self.start(0) + RESET * self.period

    def clock_start(self):
        """First rising clock edge, one operation before the first."""
        return CLOCK_START_NS

    def clock_stops(self):
        """Spans (from, to) ns with no rising clock edge; the last runs to the end."""
        spans = []
        for first, length in runs(self.ops[:self.pattern_ops], "idle"):
            if length >= LONG_IDLE_OPS:
                spans.append((self.start(first + CLOCK_TAIL_OPS), self.start(first + length - CLOCK_TAIL_OPS)))
        for first, length in self.sleeps:
            if length >= STOPPED_SLEEP_OPS:
                spans.append((self.start(first + ENTRY_OPS), self.start(first + length - CLOCK_TAIL_OPS)))
        spans.append((self.start(self.pattern_ops + CLOCK_TAIL_OPS), float("inf")))
        return sorted(spans)

    def measured_sleep(self):
        """The longest sleep with the clock stopped for MEASURED_SLEEP_NS, the first of equals, or None."""
        stopped = [(first, length) for first, length in self.sleeps
                   if (length - ENTRY_OPS - CLOCK_TAIL_OPS) * self.period >= MEASURED_SLEEP_NS]
        return max(stopped, key=lambda run: run[1]) if stopped else None

    def standby_window(self):
        """The last LEAKAGE_NS before the clock runs again in the measured sleep."""
        sleep = self.measured_sleep()
        if sleep is None:
            return None
        end = self.start(sleep[0] + sleep[1] - CLOCK_TAIL_OPS)
        return end - LEAKAGE_NS, end

    def slope_windows(self):
        """The two spans whose mean VSSA levels give its slope at the end of the measured sleep."""
        end = self.standby_window()[1]
        return (end - SLOPE_NS, end - SLOPE_NS / 3), (end - SLOPE_NS / 3, end)

    def awake_window(self):
        """The last LEAKAGE_NS before the first sleep, where an idle of AWAKE_IDLE_NS precedes it."""
        if not self.sleeps:
            return None
        first = self.sleeps[0][0]
        busy = [k for k in range(first) if self.ops[k].kind != "idle"]
        idle_from = self.start(busy[-1] + 1) if busy else self.start(0)
        end = self.start(first)
        if end - idle_from < AWAKE_IDLE_NS:
            return None
        return end - LEAKAGE_NS, end

    def quiet_span(self):
        """From the start of the idle before the measured sleep to the clock's restart in it."""
        sleep = self.measured_sleep()
        if sleep is None:
            return None
        first = sleep[0]
        while first > 0 and self.ops[first - 1].kind == "idle":
            first -= 1
        return self.start(first), self.standby_window()[1]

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
        until the next request changes them. sleep is set alike."""
        levels = {net: [(0.0, 0)] for net in NETS}

        def drive(net, time, level):
            if levels[net][-1][1] != level:
                levels[net].append((time, level))

        half = self.period / 2
        stops = self.clock_stops()
        edge = self.clock_start()
        while edge < stops[-1][0] - 1e-9:
            if not any(begin - 1e-9 <= edge < end - 1e-9 for begin, end in stops):
                drive("clk", edge, 1)
                drive("clk", edge + half / 2, 0)
            edge += half

        drive("rst_n", self.reset_release(), 1)
        for k, op in enumerate(self.ops):
            moment = self.start(k) + REQUEST * self.period
            drive("req_search", moment, int(op.kind == "search"))
            drive("req_write", moment, int(op.kind == "write"))
            drive("sleep", moment, int(op.kind == "sleep"))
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
