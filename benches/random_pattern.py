#!/usr/bin/env python3
"""Shuffled TCAM pattern generator."""

import argparse
import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from pattern_schedule import BITS, WORDS, matches  # noqa: E402

EARLY_WRITES = 12
EARLY_SEARCHES = 2
FIRST_SEARCHES = 10
REWRITES = 3
LAST_SEARCHES = 12


def random_rule(rng, wildcards):
    bits = [rng.choice("01") for _ in range(BITS)]
    for position in rng.sample(range(BITS), wildcards):
        bits[position] = "x"
    return "".join(bits)


def widen(rng, rule, count):
    """The same rule with more wildcards, so that every key it matched still matches."""
    bits = list(rule)
    for position in rng.sample([p for p in range(BITS) if bits[p] != "x"], count):
        bits[position] = "x"
    return "".join(bits)


def key_of(rng, rule):
    return "".join(rng.choice("01") if char == "x" else char for char in rule)


def flip(key, position):
    return key[:position] + ("1" if key[position] == "0" else "0") + key[position + 1:]


def invert(key):
    return "".join("1" if char == "0" else "0" for char in key)


def hits(rules, key):
    return [w for w, rule in enumerate(rules) if rule is not None and matches(rule, key)]


def missing_key(rng, rules):
    """A key that no written word matches."""
    for _ in range(10000):
        key = "".join(rng.choice("01") for _ in range(BITS))
        if not hits(rules, key):
            return key
    raise RuntimeError("no key misses every word")


def one_bit_off(rng, rules, word):
    """A key that mismatches word's rule in exactly one compared bit."""
    rule = rules[word]
    cared = [p for p in range(BITS) if rule[p] != "x"]
    return flip(key_of(rng, rule), rng.choice(cared))


def searches(rng, rules, count):
    """A mix of full matches, multiple matches, one-bit misses, inverted keys and keys that miss."""
    written = [w for w, rule in enumerate(rules) if rule is not None]
    keys = []
    while len(keys) < count:
        kind = len(keys) % 5
        word = rng.choice(written)
        if kind == 0:
            key = key_of(rng, rules[word])
            keys += [key, invert(key)]
            continue
        if kind == 1:
            key = one_bit_off(rng, rules, word)
        elif kind == 2:
            key = missing_key(rng, rules)
        elif kind == 3:
            pairs = [(a, b) for a in written for b in written if a < b]
            overlapping = [pair for pair in pairs
                           if all(x == "x" or y == "x" or x == y for x, y in zip(rules[pair[0]], rules[pair[1]]))]
            a, b = rng.choice(overlapping) if overlapping else (word, word)
            merged = "".join(x if x != "x" else y for x, y in zip(rules[a], rules[b]))
            key = key_of(rng, merged)
        else:
            key = key_of(rng, rules[word])
        keys.append(key)
    return keys[:count]


def make_pattern(seed):
    """Lines of a pattern file: shuffled writes, early searches, idles, sleeps, rewrites and searches."""
    rng = random.Random(seed)
    order = list(range(WORDS))
    rng.shuffle(order)

    # rules in groups of a specific rule and a wider copy of it, so keys hit several words
    plan = [None] * WORDS
    for first in range(0, WORDS, 4):
        base = random_rule(rng, rng.randint(0, 3))
        plan[order[first]] = base
        plan[order[first + 1]] = widen(rng, base, rng.randint(3, 6))
        plan[order[first + 2]] = random_rule(rng, rng.randint(0, 4))
        plan[order[first + 3]] = random_rule(rng, rng.randint(2, 8))

    rules = [None] * WORDS
    lines = [f"# shuffled TCAM pattern, seed {seed}"]

    def write(word, rule):
        rules[word] = rule
        lines.append(f"write {word} {rule}")

    def search(keys):
        for key in keys:
            found = hits(rules, key)
            lines.append(f"search {key}  # words {found}" if found else f"search {key}  # no word")

    lines.append("# words in shuffled order, searches before the last writes")
    for word in order[:EARLY_WRITES]:
        write(word, plan[word])
    search(searches(rng, rules, EARLY_SEARCHES))
    for word in order[EARLY_WRITES:]:
        write(word, plan[word])

    lines.append("# every word written")
    search(searches(rng, rules, FIRST_SEARCHES))
    lines.append("idle 2")

    lines.append("# a short sleep, then a sleep that stops the clock, each followed by a search")
    lines.append(f"sleep {rng.randint(3, 5)}")
    search(searches(rng, rules, 1))
    lines.append(f"sleep {rng.randint(6, 12)}")
    search(searches(rng, rules, 1))

    lines.append("# rewrites with idles between them")
    for word in rng.sample(range(WORDS), REWRITES):
        write(word, random_rule(rng, rng.randint(0, 5)))
        lines.append("idle")
    search(searches(rng, rules, LAST_SEARCHES))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a shuffled TCAM pattern file with a fixed seed.")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    header = ["# Generated file, do not edit. Regenerate it with",
              f"#   python3 benches/random_pattern.py --seed {args.seed} --out {args.out}"]
    Path(args.out).write_text("\n".join(header + make_pattern(args.seed)) + "\n")
    print(f"random_pattern: seed {args.seed}, wrote {args.out}")


if __name__ == "__main__":
    main()
