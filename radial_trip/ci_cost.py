"""CPU cost of a finished signoff run, bench by bench, read from its run folders.

signoff writes the command line of every tool run to NAME.log.cmd before it starts the tool,
and the tool's output to NAME.log until it ends, so the two modification times bracket the
run. Each run is one single-threaded process, and signoff starts at most one a core, so that
span is the run's CPU time on a machine that runs nothing else.

python3 radial_trip/ci_cost.py RUN_FOLDER [RUN_FOLDER ...]
python3 radial_trip/ci_cost.py --against OLD_FOLDER [...] -- NEW_FOLDER [...]
"""
import argparse
import csv
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

COMMAND_SUFFIX = ".log.cmd"


class CostError(Exception):
    pass


@dataclass
class Group:
    name: str
    runs: int = 0
    seconds: float = 0.0
    tools: int = 0


@dataclass
class Cost:
    folder: Path
    groups: dict = field(default_factory=dict)
    first: float = float("inf")
    last: float = 0.0

    @property
    def seconds(self):
        return sum(group.seconds for group in self.groups.values())


def group_of(parts):
    """Bench, fault or check that a tool run belongs to, from its path in the run folder."""
    if parts[0] == "spec" and len(parts) > 2:
        return f"bench {parts[1]}"
    if parts[0] == "faults":
        return f"fault {parts[1]}" if len(parts) > 2 else "faults, clean copy"
    return f"check {parts[0]}" if len(parts) > 1 else "signoff"


def is_bench_run(parts):
    """A run of a bench at one corner or sample: spec/BENCH/CORNER/run.log or command.log."""
    return (len(parts) == 4 and parts[0] == "spec"
            and parts[3] in ("run.log.cmd", "command.log.cmd"))


def read_cost(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise CostError(f"{folder}: no run folder")
    # signoff run ends with report.json, signoff sim with the table of values
    if not ((folder / "report.json").is_file() or (folder / "spec" / "values.csv").is_file()):
        raise CostError(f"{folder}: no report.json or spec/values.csv, so the run did not finish")
    cost = Cost(folder)
    commands = sorted(folder.rglob(f"*{COMMAND_SUFFIX}"))
    if not commands:
        raise CostError(f"{folder}: no tool run recorded")
    for command in commands:
        log = command.with_name(command.name[:-len(".cmd")])
        if not log.is_file():
            raise CostError(f"{log}: missing, so the run of {command.name} has no end")
        start, end = command.stat().st_mtime, log.stat().st_mtime
        if end < start:
            raise CostError(f"{log}: older than its command file")
        parts = command.relative_to(folder).parts
        name = group_of(parts)
        group = cost.groups.setdefault(name, Group(name))
        group.seconds += end - start
        group.tools += 1
        group.runs += is_bench_run(parts)
        cost.first = min(cost.first, start)
        cost.last = max(cost.last, end)
    return cost


def cost_table(costs):
    lines = ["| Bench, fault or check | Runs | Tool runs | CPU-min |", "|---|---|---|---|"]
    groups = {}
    for cost in costs:
        for group in cost.groups.values():
            total = groups.setdefault(group.name, Group(group.name))
            total.runs += group.runs
            total.tools += group.tools
            total.seconds += group.seconds
    for group in sorted(groups.values(), key=lambda item: -item.seconds):
        lines.append(f"| {group.name} | {group.runs} | {group.tools} | {group.seconds / 60:.1f} |")
    total = sum(cost.seconds for cost in costs)
    lines.append(f"| total | {sum(g.runs for g in groups.values())} | "
                 f"{sum(g.tools for g in groups.values())} | {total / 60:.1f} |")
    return lines, total


def read_values(folder):
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise CostError(f"{path}: missing")
    with path.open(newline="", encoding="utf-8") as handle:
        rows = list(csv.DictReader(handle))
    if rows and not {"row", "where", "value"} <= set(rows[0]):
        raise CostError(f"{path}: no row, where and value columns")
    return {(row["row"], row["where"]): row for row in rows}


def figure_table(old_folders, new_folders):
    old, new = {}, {}
    for folder in old_folders:
        old.update(read_values(folder))
    for folder in new_folders:
        new.update(read_values(folder))
    lines = ["| Row | Where | Old | New | Unit |", "|---|---|---|---|---|"]
    for key in sorted(set(old) | set(new)):
        before, after = old.get(key), new.get(key)
        unit = (after or before).get("unit", "")
        lines.append(f"| {key[0]} | {key[1]} | {before['value'] if before else 'none'} | "
                     f"{after['value'] if after else 'none'} | {unit} |")
    return lines


def report(folders, label):
    costs = [read_cost(folder) for folder in folders]
    lines, total = cost_table(costs)
    wall = max(cost.last for cost in costs) - min(cost.first for cost in costs)
    out = [f"{label}: {', '.join(str(folder) for folder in folders)}", "", *lines, "",
           f"CPU time {total / 60:.1f} min, span of the runs {wall / 60:.1f} min, "
           f"{os.cpu_count()} cores"]
    return out, total


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU cost of finished signoff runs")
    parser.add_argument("folders", nargs="+")
    parser.add_argument("--against", nargs="+", default=[],
                        help="run folders of an older run, for the ratio and the figures")
    args = parser.parse_args(argv)
    try:
        lines, total = report(args.folders, "Run")
        if args.against:
            old_lines, old_total = report(args.against, "Against")
            lines += ["", *old_lines, "",
                      f"CPU ratio, new over old: {total / old_total:.3f}", "",
                      "Figures of every row, old against new:", "",
                      *figure_table(args.against, args.folders)]
    except CostError as error:
        print(f"ci_cost: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
