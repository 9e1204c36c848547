"""Flow figures of tcam_seq and tcam_core"""

import argparse
import json
import math
import pathlib
import re
import sys

PLATFORM = "ihp-sg13g2"
BLOCKS = {"seq": "tcam_seq", "core": "tcam_core"}
CORNERS = ("slow", "fast")

# tcam_seq's inputs from the core, which float while VDDL is off
FLOATING_INPUTS = ("core_search", "core_write", "core_addr", "core_hit", "core_valid", "core_full")

# Liberty derate on top of the droop, as in core.sdc
BASE_DERATE = 1.05


class ReportError(Exception):
    pass


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def drc_violations(text):
    return len(re.findall(r"(?m)^violation type: ", text))


def antenna_violations(log):
    found = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", log)
    if not found:
        raise ReportError("the route log holds no antenna check (ANT-0002)")
    return int(found[-1])


def corner_timing(text, corners=CORNERS):
    """Return {corner: {check: (worst slack in ns, violations)}} from a corner report."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) (setup|hold) (worst_slack_ns|violations) (\S+)", line.strip())
        if not match:
            raise ReportError(f"line {number} of the corner report cannot be read: {line!r}")
        corner, check, name, value = match.groups()
        try:
            number_value = int(value) if name == "violations" else float(value)
        except ValueError:
            raise ReportError(f"line {number} of the corner report has no number: {line!r}") from None
        if not math.isfinite(number_value):
            raise ReportError(f"line {number} of the corner report has no number: {line!r}")
        key = (corner, check, name)
        if key in values:
            raise ReportError(f"line {number} repeats {corner} {check} {name}")
        values[key] = number_value

    timing = {}
    for corner in corners:
        timing[corner] = {}
        for check in ("setup", "hold"):
            for name in ("worst_slack_ns", "violations"):
                if (corner, check, name) not in values:
                    raise ReportError(f"the corner report has no {corner} {check} {name}")
            timing[corner][check] = (values[(corner, check, "worst_slack_ns")],
                                     values[(corner, check, "violations")])
    return timing


POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
POWER_COLUMNS = ("internal", "switching", "leakage", "total")
NUMBER = r"-?\d+(?:\.\d+)?(?:e[+-]?\d+)?"
PERCENT = r"-?\d+(?:\.\d+)?%"


def corner_power(text, corners=CORNERS):
    """Return {corner: {"supply_v": volts, column: watts}} from the Total rows of 6_power.rpt."""
    blocks = {}
    block = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue

        # Start a corner
        match = re.fullmatch(r"Corner: (\w+)", line.strip())
        if match:
            corner = match.group(1)
            if corner in blocks:
                raise ReportError(f"line {number} repeats corner {corner}")
            block = blocks[corner] = {"groups": {}}
            continue
        if block is None:
            raise ReportError(f"line {number} of the power report precedes every corner: {line!r}")

        # Read the supply
        match = re.fullmatch(rf"Supply: ({NUMBER}) V", line.strip())
        if match:
            if "supply_v" in block:
                raise ReportError(f"line {number} repeats the supply of corner {corner}")
            block["supply_v"] = float(match.group(1))
            continue

        # Skip the table frame
        if words == ["Group", "Internal", "Switching", "Leakage", "Total"]:
            continue
        if words == ["Power", "Power", "Power", "Power", "(Watts)"]:
            continue
        if re.fullmatch(r"-+", line.strip()):
            continue
        if len(words) == 3 and all(re.fullmatch(PERCENT, word) for word in words):
            continue

        # Read a group row
        if (len(words) == 6 and words[0] in POWER_GROUPS + ("Total",)
                and all(re.fullmatch(NUMBER, word) for word in words[1:5])
                and re.fullmatch(PERCENT, words[5])):
            if words[0] in block["groups"]:
                raise ReportError(f"line {number} repeats the {words[0]} row of corner {corner}")
            block["groups"][words[0]] = [float(word) for word in words[1:5]]
            continue

        raise ReportError(f"line {number} of the power report cannot be read: {line!r}")

    power = {}
    for corner in corners:
        if corner not in blocks:
            raise ReportError(f"the power report has no corner {corner}")
        block = blocks[corner]
        if "supply_v" not in block or block["supply_v"] <= 0:
            raise ReportError(f"the power report gives no supply for corner {corner}")
        for group in POWER_GROUPS + ("Total",):
            if group not in block["groups"]:
                raise ReportError(f"the power report has no {group} row for corner {corner}")
        total = block["groups"]["Total"]

        # Check the groups against the total, so a garbled digit cannot pass
        for index, column in enumerate(POWER_COLUMNS):
            added = sum(block["groups"][group][index] for group in POWER_GROUPS)
            if abs(added - total[index]) > 1e-4 * abs(total[index]) + 1e-15:
                raise ReportError(f"the {column} power of corner {corner} does not add up")
        if total[2] < 0:
            raise ReportError(f"the leakage power of corner {corner} is negative")

        power[corner] = dict(zip(POWER_COLUMNS, total), supply_v=block["supply_v"])
    return power


def design_size(text):
    """Return the cell area in um2 and the counts of cells and flip-flops from 6_report.json."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"the final metrics cannot be read: {error}") from None
    try:
        area = float(metrics["finish__design__instance__area__stdcell"])
        cells = int(metrics["finish__design__instance__count__stdcell"])
        flip_flops = int(metrics["finish__design__instance__count__class:sequential_cell"])
    except (KeyError, TypeError, ValueError) as error:
        raise ReportError(f"the final metrics lack a figure: {error}") from None
    if not area > 0 or cells <= 0 or flip_flops <= 0:
        raise ReportError("the final metrics give no cell area, no cells or no flip-flops")
    return {"cell_area_um2": area, "cell_count": cells, "flip_flops": flip_flops}


def droop_chain(log):
    """Return the droop in volts and the worse slowdown, with its delays, from the droop chain's log."""
    for number, line in enumerate(log.splitlines(), 1):
        if re.match(r"\s*(Error|error|PPerror)", line) or "failed!" in line:
            raise ReportError(f"line {number} of the droop chain's log is an error: {line.strip()!r}")
    if len(re.findall(r"(?m)^(?:rise|fall)_[lr]\s+=\s+\S", log)) != 8:
        raise ReportError("the droop chain's log lacks some of its eight delay measures")

    values = {}
    for match in re.finditer(r"(?m)^(\w+?)(?:_at_(-?\d+))? = (.*)$", log):
        name, celsius, value = match.groups()
        try:
            number_value = float(value)
        except ValueError:
            raise ReportError(f"the droop chain's {match.group(0)!r} has no number") from None
        if not math.isfinite(number_value):
            raise ReportError(f"the droop chain's {match.group(0)!r} has no number")
        if celsius in values.setdefault(name, {}):
            raise ReportError(f"the droop chain's log repeats {match.group(0)!r}")
        values[name][celsius] = number_value

    try:
        droop = values["droop_v"][None]
        factor = values["droop_factor"][None]
        temperatures = sorted(values["slowdown"])
    except KeyError as error:
        raise ReportError(f"the droop chain's log has no {error.args[0]}") from None
    if not 0 <= droop < 0.5:
        raise ReportError(f"the droop chain's droop of {droop} V is out of range")
    if len(temperatures) < 2:
        raise ReportError("the droop chain ran at fewer than two temperatures")

    # Check each temperature's slowdown against its two delays
    worst = None
    for celsius in temperatures:
        try:
            full = values["delay_ns"][celsius]
            drooped = values["delay_drooped_ns"][celsius]
        except KeyError:
            raise ReportError(f"the droop chain's log lacks a delay at {celsius} C") from None
        slowdown = values["slowdown"][celsius]
        if not 0.01 < full < 100 or not 0.01 < drooped < 100:
            raise ReportError(f"the droop chain's delays at {celsius} C are not in ns")
        if abs(drooped / full - slowdown) > 1e-4 * slowdown:
            raise ReportError(f"the droop chain's slowdown at {celsius} C does not match its delays")
        if worst is None or slowdown > worst[0]:
            worst = (slowdown, int(celsius), full, drooped)
    if abs(factor - worst[0]) > 1e-4 * worst[0]:
        raise ReportError("the droop chain's factor is not its worse slowdown")
    if factor < 1:
        raise ReportError(f"the droop chain's factor {factor} is below 1")
    return {"droop_v": droop, "factor": factor, "temp_c": worst[1],
            "delay_ns": worst[2], "delay_drooped_ns": worst[3]}


def late_derate(sdc):
    """Return the single late derate that a written SDC sets."""
    found = set()
    for line in sdc.splitlines():
        words = line.split()
        if words[:1] == ["set_timing_derate"] and "-late" in words:
            try:
                found.add(round(float(words[-1]), 6))
            except ValueError:
                raise ReportError(f"the SDC's derate cannot be read: {line!r}") from None
    if len(found) != 1:
        raise ReportError(f"the SDC sets {len(found)} late derates, not one")
    return found.pop()


def netlist_ports(statements):
    """Return {port: [bits]} of the inputs declared in a flat netlist."""
    ports = {}
    for statement in statements:
        match = re.fullmatch(r"input\s+(?:\[(\d+):(\d+)\]\s+)?(.+)", statement)
        if not match:
            continue
        high, low, names = match.groups()
        for name in names.split(","):
            name = name.strip().lstrip("\\")
            if high is None:
                ports[name] = [name]
            else:
                step = 1 if int(high) >= int(low) else -1
                ports[name] = [f"{name}[{bit}]" for bit in range(int(low), int(high) + step, step)]
    return ports


def isolation_errors(netlist, ports=FLOATING_INPUTS):
    """List every way in which the given input ports reach more than an iso_* AND gate's A pin."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", netlist, flags=re.S)
    statements = [" ".join(statement.split()) for statement in text.split(";")]
    declared = netlist_ports(statements)

    # Collect every pin on every net
    loads = {}
    errors = []
    for statement in statements:
        match = re.fullmatch(r"assign (.+?) = (.+)", statement)
        if match:
            for name in re.findall(r"\\?[A-Za-z_][\w$]*(?:\[\d+\])?", match.group(2)):
                loads.setdefault(name.lstrip("\\"), []).append(("assign", "assign", match.group(1)))
            continue
        match = re.fullmatch(r"(\w+) (\\\S+|\w+) \((.*)\)", statement)
        if not match:
            continue
        cell, instance, pins = match.groups()
        instance = instance.lstrip("\\")
        for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", pins):
            loads.setdefault(net.strip().lstrip("\\").strip(), []).append((cell, instance, pin))

    for port in ports:
        if port not in declared:
            errors.append(f"{port} is no input of the netlist")
            continue
        if declared[port] != [port] and port in loads:
            errors.append(f"{port} is connected as a whole bus")
        for bit in declared[port]:
            pins = loads.get(bit, [])
            if not pins:
                errors.append(f"{bit} reaches no cell")
            elif len(pins) > 1:
                errors.append(f"{bit} reaches {len(pins)} pins: "
                              + ", ".join(f"{instance}/{pin}" for _, instance, pin in pins))
            else:
                cell, instance, pin = pins[0]
                if not (instance.startswith("iso_") and cell.startswith("sg13g2_and2_") and pin == "A"):
                    errors.append(f"{bit} reaches {instance}/{pin} ({cell}), not an iso_* AND gate's A pin")
    return errors


def block_figures(work, design, variant="base"):
    reports = pathlib.Path(work) / "reports" / PLATFORM / design / variant
    logs = pathlib.Path(work) / "logs" / PLATFORM / design / variant

    drc = drc_violations(read(reports / "5_route_drc.rpt"))
    antennas = antenna_violations(read(logs / "5_2_route.log"))
    timing = corner_timing(read(reports / "6_corners.rpt"))
    power = corner_power(read(reports / "6_power.rpt"))
    size = design_size(read(logs / "6_report.json"))

    result = {"violations": drc + antennas, "drc_violations": drc, "antenna_violations": antennas}
    for corner, checks in timing.items():
        for check, (slack, count) in checks.items():
            result[f"{check}_violations_{corner}"] = count
            result[f"{check}_slack_{corner}_ns"] = slack
        result[f"slack_{corner}_ns"] = min(slack for slack, _ in checks.values())
    result.update(size)

    # Report leakage only, because without an activity file the internal and
    # switching columns rest on default toggle rates
    for corner, values in power.items():
        result[f"leakage_{corner}_na"] = values["leakage"] * 1e9 / values["supply_v"]
    return result


def figures(work, variant="base"):
    work = pathlib.Path(work)
    blocks = {}
    for prefix, design in BLOCKS.items():
        blocks[prefix] = block_figures(work / design, design, variant)

    # Check the isolation of tcam_seq's floating inputs in its routed netlist
    netlist = work / "tcam_seq" / "results" / PLATFORM / "tcam_seq" / variant / "6_final.v"
    errors = isolation_errors(read(netlist))
    if errors:
        raise ReportError("tcam_seq's inputs from the core are not isolated: " + "; ".join(errors))

    # Check the core's derate against the droop chain
    chain = droop_chain(read(work / "droop" / "droop_chain.log"))
    results = work / "tcam_core" / "results" / PLATFORM / "tcam_core" / variant
    derate = late_derate(read(results / "6_final.sdc"))
    if abs(derate - BASE_DERATE * chain["factor"]) > 1e-3:
        raise ReportError(f"tcam_core was timed with a late derate of {derate}, "
                          f"not {BASE_DERATE} times the droop factor {chain['factor']}")

    # Time the core at 200 MHz operation as a stretch
    reports = work / "tcam_core" / "reports" / PLATFORM / "tcam_core" / variant
    stretch = corner_timing(read(reports / "6_corners_200mhz.rpt"))

    result = {
        "violations": sum(block["violations"] for block in blocks.values()),
        "slack_slow_ns": min(block["slack_slow_ns"] for block in blocks.values()),
        "slack_fast_ns": min(block["slack_fast_ns"] for block in blocks.values()),
        "isolation_errors": 0,
    }
    for prefix, block in blocks.items():
        for name, value in block.items():
            result[f"{prefix}_{name}"] = value
    for corner, checks in stretch.items():
        result[f"core_slack_200mhz_{corner}_ns"] = min(slack for slack, _ in checks.values())
    result["core_late_derate"] = derate
    result["core_droop_mv"] = chain["droop_v"] * 1e3
    result["core_droop_factor"] = chain["factor"]
    result["core_droop_temp_c"] = chain["temp_c"]
    result["core_chain_delay_ns"] = chain["delay_ns"]
    result["core_chain_delay_drooped_ns"] = chain["delay_drooped_ns"]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", nargs="?", help="the folder that holds droop/, tcam_seq/ and tcam_core/")
    parser.add_argument("--droop-factor", metavar="LOG", help="print the factor of a droop chain's log alone")
    parser.add_argument("--variant", default="base")
    args = parser.parse_args(argv)
    if (args.work is None) == (args.droop_factor is None):
        parser.error("give either the work folder or --droop-factor LOG")

    try:
        if args.droop_factor:
            print(f"{droop_chain(read(args.droop_factor))['factor']:.6f}")
            return 0
        result = figures(args.work, args.variant)
    except ReportError as error:
        print(f"flow: {error}")
        return 1
    print("flow: every input of tcam_seq from the core reaches only its iso_* gate's A pin")
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
