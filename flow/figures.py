"""Flow figures of tcam_ctrl"""

import argparse
import json
import pathlib
import re
import sys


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


def corner_timing(text, corners=("slow", "fast")):
    """Return {corner: {check: (worst slack in ns, violations)}} from 6_corners.rpt."""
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


def corner_power(text, corners=("slow", "fast")):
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
    """Return the core area in um2 and the count of cells other than fillers from 6_report.json."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"the final metrics cannot be read: {error}") from None
    try:
        area = float(metrics["finish__design__core__area"])
        cells = int(metrics["finish__design__instance__count__stdcell"])

    except (KeyError, TypeError, ValueError) as error:
        raise ReportError(f"the final metrics lack a figure: {error}") from None
    if area <= 0 or cells <= 0:
        raise ReportError("the final metrics give no core or no cells")
    return area, cells


def figures(work, platform, design, variant="base"):
    reports = pathlib.Path(work) / "reports" / platform / design / variant
    logs = pathlib.Path(work) / "logs" / platform / design / variant

    drc = drc_violations(read(reports / "5_route_drc.rpt"))
    antennas = antenna_violations(read(logs / "5_2_route.log"))
    timing = corner_timing(read(reports / "6_corners.rpt"))
    power = corner_power(read(reports / "6_power.rpt"))
    area, cells = design_size(read(logs / "6_report.json"))

    result = {"drc_violations": drc, "antenna_violations": antennas}
    timing_violations = 0
    for corner, checks in timing.items():
        for check, (slack, count) in checks.items():
            result[f"{check}_violations_{corner}"] = count
            result[f"{check}_slack_{corner}_ns"] = slack
            timing_violations += count
        result[f"slack_{corner}_ns"] = min(slack for slack, _ in checks.values())
    result["violations"] = drc + antennas + timing_violations
    result["core_area_um2"] = area
    result["cell_count"] = cells

    # Report leakage only, because without an activity file the internal and
    # switching columns rest on default toggle rates
    for corner, values in power.items():
        leakage_nw = values["leakage"] * 1e9
        result[f"supply_{corner}_v"] = values["supply_v"]
        result[f"leakage_{corner}_nw"] = leakage_nw
        result[f"leakage_{corner}_na"] = leakage_nw / values["supply_v"]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="the flow's WORK_HOME")
    parser.add_argument("--platform", default="ihp-sg13g2")
    parser.add_argument("--design", default="tcam_ctrl")
    parser.add_argument("--variant", default="base")
    args = parser.parse_args(argv)

    try:
        result = figures(args.work, args.platform, args.design, args.variant)
    except ReportError as error:
        print(f"flow: {error}")
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
