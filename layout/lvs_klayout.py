"""One cell through the kit's own KLayout LVS, against a schematic written by cdl.py."""
import argparse
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import cdl

RUN_LVS = "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
MATCH = "INFO : Congratulations! Netlists match."
MISMATCH = "ERROR : Netlists don't match"
MOST_DEVICES = 5


class LvsError(Exception):
    pass


def run_lvs(arguments, folder, output):
    """run_lvs.py in folder, its console kept in output. Its exit status says nothing of the match."""
    kit = os.environ.get("PDK_ROOT")
    if not kit or not (Path(kit) / RUN_LVS).is_file():
        raise LvsError(f"PDK_ROOT names no kit with {RUN_LVS}")
    command = [sys.executable, str(Path(kit) / RUN_LVS), f"--run_dir={folder}", *arguments]
    with open(output, "w") as console:
        status = subprocess.run(command, stdout=console, stderr=subprocess.STDOUT).returncode
    if status:
        raise LvsError(f"run_lvs.py stopped with status {status}; see {output}")


def log_verdict(text):
    """Problems in the deck's log of a compare run; an empty list is a match."""
    problems = []
    if MATCH not in text:
        problems.append(MISMATCH if MISMATCH in text else "the log gives no verdict")
    errors = [line.strip() for line in text.splitlines() if "ERROR" in line and MISMATCH not in line]
    problems += errors[:5]
    return problems


def report_verdict(path, cell):
    """Problems in the cross-reference of the LVS database; an empty list is a match."""
    import klayout.db as db

    if not Path(path).is_file() or not Path(path).stat().st_size:
        return [f"no report {path}"]
    database = db.LayoutVsSchematic()
    try:
        database.read(str(path))
    except RuntimeError as error:
        return [f"cannot read the report {path}: {error}"]
    pairs = list(database.xref().each_circuit_pair())
    problems = []
    if not any(pair.first() and pair.second() and pair.first().name.lower() == cell for pair in pairs):
        problems.append(f"the report pairs no layout and schematic circuit {cell}")
    for pair in pairs:
        if pair.status() != db.NetlistCrossReference.Match:
            names = [circuit.name if circuit else "(none)" for circuit in (pair.first(), pair.second())]
            problems.append(f"circuit {names[0]} (layout) against {names[1]} (schematic): {pair.status()}")
            devices = [device_pair for device_pair in database.xref().each_device_pair(pair)
                       if device_pair.status() != db.NetlistCrossReference.Match]
            for device_pair in devices[:MOST_DEVICES]:
                layout, schematic = device_pair.first(), device_pair.second()
                kind = (layout or schematic).device_class().name
                problems.append(f"{kind} {layout.expanded_name() if layout else '(none)'} (layout) against "
                                f"{schematic.expanded_name() if schematic else '(none)'} (schematic): "
                                f"{device_pair.status()}")
            if len(devices) > MOST_DEVICES:
                problems.append(f"{len(devices) - MOST_DEVICES} more devices unmatched")
    return problems


def check(cell, gds, spice, out):
    cell = cell.lower()
    if not Path(gds).is_file():
        raise LvsError(f"no layout {gds}")
    folder = Path(out) / cell
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    common = [f"--layout={gds}", f"--topcell={cell}", "--run_mode=flat"]

    # unsimplified extraction, for the taps and dummies
    run_lvs([*common, "--net_only", "--no_simplify"], folder / "extract", folder / "extract.txt")
    extracted = folder / "extract" / f"{Path(gds).stem}_extracted.cir"
    if not extracted.is_file():
        raise LvsError(f"the extraction wrote no {extracted}")

    # schematic
    text, count = cdl.schematic_cdl(spice, cell, extracted)
    schematic = Path(out) / f"{cell}.cdl"
    schematic.write_text(text)
    print(f"{cell}: {schematic}: {count}")

    # compare
    run_lvs([*common, f"--netlist={schematic}"], folder / "compare", folder / "compare.txt")
    log = folder / "compare" / f"{Path(gds).stem}.log"
    if not log.is_file():
        raise LvsError(f"the compare wrote no log {log}")
    problems = log_verdict(log.read_text(errors="replace"))
    problems += report_verdict(folder / "compare" / f"{Path(gds).stem}.lvsdb", cell)
    if problems:
        raise LvsError("\n  ".join(["netlists differ (see " + str(folder / "compare") + ")", *problems]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("gds")
    parser.add_argument("spice", nargs="+", help="SPICE files with the subcircuits")
    parser.add_argument("--out", default="build/lvs-klayout")
    args = parser.parse_args(argv)
    start = time.time()
    try:
        check(args.cell, args.gds, args.spice, args.out)
    except (LvsError, cdl.NetlistError) as error:
        print(f"{args.cell}: KLayout LVS FAILED: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{args.cell}: KLayout LVS netlists match ({time.time() - start:.1f} s wall, "
          f"{used.ru_utime + used.ru_stime:.1f} s CPU in the two runs)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
