#!/usr/bin/env python3
"""Array wire loads from the drawn array's extraction."""

import argparse
import pathlib
import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
GROUND = "VSS"


def value(text):
    """A SPICE number in farads."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnuma]?)f?", text.strip().lower())
    if not match:
        raise ValueError(f"not a capacitance: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Subcircuits of a netlist: name -> (ports, instance lines, capacitor lines)."""
    result = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            result[current] = ([w for w in words[2:] if "=" not in w], [], [])
        elif keyword == ".ends":
            current = None
        elif current is None:
            continue
        elif keyword.startswith("x"):
            result[current][1].append(words)
        elif keyword.startswith("c"):
            result[current][2].append(words)
    return result


def net_capacitance(capacitors):
    """Total capacitance on each net, coupling counted on both of its nets."""
    total = {}
    for words in capacitors:
        if len(words) < 4:
            raise ValueError(f"capacitor line too short: {' '.join(words)}")
        farads = value(words[3])
        for net in words[1:3]:
            total[net] = total.get(net, 0.0) + farads
    return total


def instance(words):
    """Nets and cell of an instance line, parameters dropped."""
    plain = [w for w in words[1:] if "=" not in w]
    return plain[:-1], plain[-1]


def block_load(cell, nets, levels, blocks, load):
    """Add the block port capacitance that cell's instance puts on each net."""
    if cell in blocks:
        ports, table = blocks[cell]
        if len(ports) != len(nets):
            raise ValueError(f"{cell} has {len(ports)} ports, its instance {len(nets)}")
        for port, net in zip(ports, nets):
            load[net] = load.get(net, 0.0) + table.get(port, 0.0)
        return
    if cell not in levels:
        raise ValueError(f"no extraction and no netlist for {cell}")
    ports, children, _ = levels[cell]
    if len(ports) != len(nets):
        raise ValueError(f"{cell} has {len(ports)} ports, its instance {len(nets)}")
    inner = dict(zip(ports, nets))
    for words in children:
        child_nets, child = instance(words)
        mapped = [inner.get(n, f"{words[0]}_{n}") for n in child_nets]
        block_load(child, mapped, levels, blocks, load)


def wire_loads(array, levels, blocks, flat):
    """Wire capacitance of every net of the array, in farads.

    A net's wire load is its capacitance in the flat extraction of the drawn
    array less what the extractions of its drawn blocks already hold on the
    ports that meet it, coupling to any other net counted as load.
    """
    ports, children, _ = levels[array]
    nets = list(ports)
    load = {}
    for words in children:
        child_nets, child = instance(words)
        block_load(child, child_nets, levels, blocks, load)
        nets += [n for n in child_nets if n not in nets]
    return {net: flat.get(net, 0.0) - load.get(net, 0.0) for net in nets if net != GROUND}, load


def annotate(array_text, array, loads, floor):
    """The array netlist with a capacitor on every net above floor."""
    lines = [f"cwire_{net} {net} {GROUND} {farads * 1e15:.3f}f"
             for net, farads in loads.items() if farads > floor]
    header = "* wire loads of the drawn array, from its extraction less its blocks' own (layout/array_wires.py)"
    pattern = re.compile(rf"^\.ends\s+{re.escape(array)}\s*$", re.MULTILINE | re.IGNORECASE)
    if len(pattern.findall(array_text)) != 1:
        raise ValueError(f"no single .ends {array} line")
    return pattern.sub("\n".join([header] + lines + ["", f".ends {array}"]), array_text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--array", default="tcam_array")
    parser.add_argument("--netlist", nargs="+", required=True, help="hand-written levels, the array first")
    parser.add_argument("--extracted", required=True, help="flat extraction of the drawn array")
    parser.add_argument("--block", nargs="+", required=True, help="extractions of the drawn blocks")
    parser.add_argument("--out", required=True)
    parser.add_argument("--tolerance-ff", type=float, default=1.0,
                        help="largest negative wire load read as zero")
    args = parser.parse_args(argv)

    levels = {}
    for path in args.netlist:
        levels.update(subcircuits(pathlib.Path(path).read_text()))
    if args.array not in levels:
        sys.exit(f"array_wires: {args.array} is in none of {args.netlist}")

    blocks = {}
    for path in args.block:
        found = subcircuits(pathlib.Path(path).read_text())
        if len(found) != 1:
            sys.exit(f"array_wires: {path} holds {len(found)} subcircuits, not one")
        (name, (ports, _, capacitors)), = found.items()
        if not capacitors:
            sys.exit(f"array_wires: {path} has no capacitors")
        blocks[name] = (ports, net_capacitance(capacitors))

    extracted = subcircuits(pathlib.Path(args.extracted).read_text())
    if args.array not in extracted or not extracted[args.array][2]:
        sys.exit(f"array_wires: {args.extracted} has no capacitors of {args.array}")
    flat = net_capacitance(extracted[args.array][2])

    try:
        loads, _ = wire_loads(args.array, levels, blocks, flat)
    except ValueError as error:
        sys.exit(f"array_wires: {error}")

    missing = [net for net in loads if net not in flat]
    if missing:
        sys.exit(f"array_wires: nets absent from the extraction: {' '.join(missing[:8])}")
    negative = {net: c for net, c in loads.items() if c < -args.tolerance_ff * 1e-15}
    if negative:
        worst = min(negative, key=negative.get)
        sys.exit(f"array_wires: {len(negative)} nets below -{args.tolerance_ff} fF, worst {worst} "
                 f"{negative[worst] * 1e15:.2f} fF")

    print(f"array_wires: {len(loads)} nets, wire loads in fF")
    for net in sorted(loads, key=lambda n: -loads[n])[:12]:
        print(f"  {net:12s} {loads[net] * 1e15:9.2f}")
    array_text = pathlib.Path(args.netlist[0]).read_text()
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(annotate(array_text, args.array, loads, floor=1e-18))
    print(f"array_wires: wrote {out}")


if __name__ == "__main__":
    main()
