#!/usr/bin/env python3
"""Start-up bench: finds the tail devices in the simulated netlist, runs benches/startup.sp, prints its figures."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from radial_trip import measure  # noqa: E402
from radial_trip.netlist import flatten, logical_lines, read_netlist  # noqa: E402

RAMP_END = 1e-6
VDDL_START = 21e-6
VDDL_END = 22e-6
SETTLED_AT = 20.9e-6
# The record runs 12 us past vddl's ramp, so a stage tail that settles later than the
# 10 us limit still reads as late and not as cut off.
END = 34e-6
BAND = 0.05
# out counts as high above half of vdda, and above this while vdda is still low
FLOOR = 0.1
# a tail under this at the end of its record never turned on
LEAST_ON = 1e-6

# every tail, by the net between it and its pair; an extracted cell writes x1/n as x1_n
# The bias block's own reference starts with vdda. The stage tails start when vddl takes
# en high, so their settling counts from vddl's ramp.
REFERENCE = "bias"
TAILS = {
    "bias": "xdut.xbias.nn",
    "pre1_nmos": "xdut.xpre12.xpre1.tn",
    "pre1_pmos": "xdut.xpre12.xpre1.tp",
    "pre2": "xdut.xpre12.xpre2.t2",
    "pre3": "xdut.xpre3.t3s",
    "outstage": "xdut.xout.t4",
}
RAILS = {"vdda", "0"}
# The reference's own gate line is nref inside the bias block, apart from the stages' nbias
# that the enable switches.
BIAS_GATES = {"xdut.nbias", "xdut.pbias", "xdut.xbias.nref"}
MOS = ("sg13_hv_nmos", "sg13_hv_pmos")


def canonical(net):
    return net.replace("_", ".")


def tail_devices(netlist_paths):
    subcircuits, _top = read_netlist(netlist_paths)
    if "radial_trip" not in subcircuits:
        raise SystemExit("startup: no radial_trip subcircuit in the netlist")
    top_ports = "vdda 0 vddl ibias inp inn hyst1 hyst0 swap en out".split()
    devices = [leaf for leaf in flatten(subcircuits, [("xdut", top_ports, "radial_trip")])
               if leaf[1] in MOS]
    if not devices:
        raise SystemExit("startup: no MOS device found under radial_trip")
    tails = {}
    for tail, net in TAILS.items():
        fingers = []
        for path, model, (drain, gate, source, _bulk) in devices:
            ends = {canonical(drain), canonical(source)}
            if canonical(gate) in BIAS_GATES and canonical(net) in ends and ends & RAILS:
                fingers.append((path, model))
        if not fingers:
            raise SystemExit(f"startup: no device of the {tail} tail (net {net}) found")
        tails[tail] = fingers
    return tails


def settling(table, tails):
    """Settling time of every tail from the ramp that lets it start, its final current, and
    the largest stage tail current while vddl is still at 0."""
    t = table["time"]
    if t[-1] < END - 10e-9:
        raise measure.MeasureError(f"startup.txt ends at {t[-1] * 1e6:.3f} us, before {END * 1e6:.0f} us")
    figures = {}
    settle = {}
    off = []
    for tail, fingers in tails.items():
        current = np.abs(sum(table[f"@n.{path}.n{model}[ids]"] for path, model in fingers))
        if tail == REFERENCE:
            keep = t <= VDDL_START - 0.1e-6
            final = np.interp(SETTLED_AT, t, current)
            start = RAMP_END
        else:
            keep = t >= VDDL_START
            final = current[-1]
            start = VDDL_END
            off.append(np.interp(SETTLED_AT, t, current))
        if final < LEAST_ON:
            raise measure.MeasureError(f"the {tail} tail carries {final * 1e6:.4f} uA, so it never turned on")
        settle[tail] = measure.settling_time(t[keep], current[keep], final, BAND, start)
        figures[f"settle_{tail}_us"] = settle[tail] * 1e6
        figures[f"tail_{tail}_ua"] = final * 1e6
    figures["settle_us"] = max(settle.values()) * 1e6
    figures["stages_off_ua"] = max(off) * 1e6
    return figures


def states(table):
    """Shifters high and out high before vddl, and out wrong at the end of the record.

    A shifter woken at 1 or out high while en is still low counts once each, and so does
    out low at the end, where the 50 mV input must have set it high."""
    t = table["time"]
    supply = table["vdda"]
    early = {name: np.interp(SETTLED_AT, t, table[f"xdut.{name}"]) for name in ("c0", "c1", "s", "e")}
    disabled = t < VDDL_START
    high = table["out"] > np.maximum(supply / 2, FLOOR)
    out_late = np.interp(END - 10e-9, t, table["out"])
    shifters = sum(level > np.interp(SETTLED_AT, t, supply) / 2 for level in early.values())
    figures = {
        "shifters_high": int(shifters),
        "out_wrong_early": int(np.any(high[disabled])),
        "out_wrong_late": int(out_late < np.interp(END - 10e-9, t, supply) / 2),
    }
    figures["state_errors"] = sum(figures.values())
    return figures


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    top = ROOT / "circuits" / "radial_trip.spice"
    included = [netlist] + [line.split()[1].strip("'\"") for line in logical_lines(netlist)
                            if line.lower().startswith(".include")]
    tails = tail_devices([path for path in included if Path(path).is_file()] + [top])

    # saves, then the deck with the run's models and cells
    saves = [".save v(vdda) v(vddl) v(out) v(xdut.c0) v(xdut.c1) v(xdut.s) v(xdut.e)"]
    for fingers in tails.values():
        for path, model in fingers:
            saves.append(f".save @n.{path}.n{model}[ids]")
    deck = (ROOT / "benches" / "startup.sp").read_text().splitlines()
    text = [deck[0], f".include {header}", f".include {netlist}", f".include {top}"]
    text += saves + deck[1:]
    (run_dir / "startup_run.sp").write_text("\n".join(text) + "\n")
    result = subprocess.run(["ngspice", "-b", "startup_run.sp"], cwd=run_dir,
                            capture_output=True, text=True)
    (run_dir / "ngspice.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.match(r"\s*error", line, re.I)]
    if result.returncode != 0 or errors:
        raise SystemExit(f"startup: ngspice failed ({result.returncode}): "
                         f"{'; '.join(errors[:3]) or 'see ngspice.log'}")

    # .save lines make ngspice write time as a vector beside the scale
    lines = (run_dir / "startup.txt").read_text().splitlines()
    names = lines[0].split()
    if names.count("time") != 2 or names[0] != "time":
        raise SystemExit(f"startup: expected time as scale and vector in startup.txt, got {names[:3]}")
    repeat = names.index("time", 1)
    rows = [" ".join(word for index, word in enumerate(line.split()) if index != repeat)
            for line in lines]
    (run_dir / "startup_table.txt").write_text("\n".join(rows) + "\n")
    table = measure.read_table(run_dir / "startup_table.txt")
    for name, figure in settling(table, tails).items():
        print(f"{name} = {figure:.4f}")
    for name, figure in states(table).items():
        print(f"{name} = {figure}")


if __name__ == "__main__":
    main()
