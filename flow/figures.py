"""Sign-off figures from a finished run of the stock flow."""

import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FigureError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path} is missing")
    return path.read_text()


def route_violations(drc_report, route_log):
    """Violations left by detailed routing: the DRC report's entries, which the log's last count must match."""
    entries = len(re.findall(r"^\s*violation type:", read(drc_report), re.M))
    counts = re.findall(r"Number of violations = (\d+)", read(route_log))
    if not counts:
        raise FigureError(f"{route_log} gives no count of violations")
    if int(counts[-1]) != entries:
        raise FigureError(f"{route_log} ends with {counts[-1]} violations, {drc_report} lists {entries}")
    return entries


def corner_slacks(text):
    """{corner: {"setup": ns, "hold": ns}} from the per-corner report."""
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(rf"(\w+) (setup|hold)_slack_ns ({NUMBER})", line.strip())
        if not match:
            raise FigureError(f"unparsed line in the corner report: {line!r}")
        corner, check, value = match.group(1), match.group(2), float(match.group(3))
        # OpenSTA reports an unconstrained design as a huge slack
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FigureError(f"{corner} {check} slack {value} means no constrained path")
        slacks.setdefault(corner, {})[check] = value
    return slacks


def worst_slack(slacks, check):
    values = []
    for corner in CORNERS:
        if check not in slacks.get(corner, {}):
            raise FigureError(f"no {check} slack at the {corner} corner")
        values.append(slacks[corner][check])
    return min(values)


def corner_power(text):
    """{corner: watts} from the report_power tables of the final report, each after its 'Corner:' line."""
    # Path reports name their corner too, so only what follows the power heading is read.
    heading = re.search(r"^.*report_power\s*$", text, re.M)
    if not heading:
        raise FigureError("the final report has no report_power section")
    power = {}
    corner = None
    for line in text[heading.end():].splitlines():
        heading = re.match(r"\s*Corner: (\w+)\s*$", line)
        if heading:
            corner = heading.group(1)
            continue
        if corner and line.split()[:1] == ["Total"]:
            numbers = re.findall(NUMBER, line)
            if len(numbers) < 4:
                raise FigureError(f"unparsed power total at the {corner} corner: {line!r}")
            power[corner] = float(numbers[3])
            corner = None
    return power


def highest_power_uw(power):
    for corner in CORNERS:
        if corner not in power:
            raise FigureError(f"no total power at the {corner} corner")
    return max(power[corner] for corner in CORNERS) * 1e6


def figures(work):
    work = Path(work)
    slacks = corner_slacks(read(work / "reports" / "6_corners.rpt"))
    return {
        "route_violations": route_violations(work / "reports" / "5_route_drc.rpt", work / "logs" / "5_2_route.log"),
        "setup_slack_ns": worst_slack(slacks, "setup"),
        "hold_slack_ns": worst_slack(slacks, "hold"),
        "power_uw": highest_power_uw(corner_power(read(work / "reports" / "6_finish.rpt"))),
    }


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py WORK", file=sys.stderr)
        return 2
    try:
        found = figures(argv[1])
    except FigureError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {found['route_violations']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"power_uw = {found['power_uw']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
