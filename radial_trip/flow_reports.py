"""Figures of the controller's stock flow run, read from the flow's own reports."""

import json
import re
import sys
from pathlib import Path


class ReportError(Exception):
    pass


SLACK_ROW = re.compile(r"^(\S+)\s+(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


def worst_slack(text, check, corner):
    """Smallest group slack in the section 'CHECK CORNER' of the corner slack report."""
    header = f"{check} {corner}"
    lines = text.splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.strip() == header)
    except StopIteration:
        raise ReportError(f"no section '{header}' in the corner slack report") from None

    # The section runs to the next header or the end of the report.
    slacks = []
    seen_table = False
    for line in lines[start + 1:]:
        line = line.strip()
        if re.fullmatch(r"(setup|hold) \w+", line):
            break
        if not line or set(line) == {"-"}:
            continue
        if line.split() == ["Group", "Slack"]:
            seen_table = True
            continue
        match = SLACK_ROW.match(line)
        if not seen_table or not match:
            raise ReportError(f"unexpected line in section '{header}': {line!r}")
        slacks.append(float(match.group(2)))

    if not slacks:
        raise ReportError(f"section '{header}' lists no path group")
    return min(slacks)


def route_violations(route_log, drc_report):
    """Violation count of the last detailed routing pass, checked against the DRC report."""
    counts = VIOLATIONS.findall(route_log)
    if "Complete detail routing" not in route_log or not counts:
        raise ReportError("the route log has no finished detailed routing")
    count = int(counts[-1])

    # The router writes one entry for each violation left after its last pass.
    listed = sum(1 for line in drc_report.splitlines() if line.startswith("violation type:"))
    if listed != count:
        raise ReportError(f"route log gives {count} violations, the DRC report lists {listed}")
    return count


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def flow_figures(work_home, platform, design, variant="base"):
    """The bench's figures and the final cell count and area from one flow run."""
    reports = Path(work_home) / "reports" / platform / design / variant
    logs = Path(work_home) / "logs" / platform / design / variant

    corner_slack = read_text(reports / "6_corner_slack.rpt")
    figures = {
        "setup_slack_ns": worst_slack(corner_slack, "setup", "slow"),
        "hold_slack_ns": worst_slack(corner_slack, "hold", "fast"),
        "route_violations": route_violations(
            read_text(logs / "5_2_route.log"), read_text(reports / "5_route_drc.rpt")
        ),
    }

    try:
        metrics = json.loads(read_text(logs / "6_report.json"))
        cells = int(metrics["finish__design__instance__count__stdcell"])
        area = float(metrics["finish__design__instance__area__stdcell"])
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"final metrics unreadable: {error!r}") from None
    return figures, cells, area


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m radial_trip.flow_reports WORK_HOME PLATFORM DESIGN", file=sys.stderr)
        return 2
    try:
        figures, cells, area = flow_figures(*argv[1:])
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 2

    print(f"# {cells} cells without fill, {area:.1f} um2")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
