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
SETTLED_AT = 20.9e-6
LATE = 30e-6
BAND = 0.05

# every tail, by the net between it and its pair; an extracted cell writes x1/n as x1_n
TAILS = {
    "bias": "xdut.xbias.nn",
    "pre1_nmos": "xdut.xpre12.xpre1.tn",
    "pre1_pmos": "xdut.xpre12.xpre1.tp",
    "pre2": "xdut.xpre12.xpre2.t2",
    "pre3": "xdut.xpre3.t3s",
    "outstage": "xdut.xout.t4",
}
RAILS = {"vdda", "0"}
BIAS_GATES = {"xdut.nbias", "xdut.pbias"}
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


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    top = ROOT / "circuits" / "radial_trip.spice"
    included = [netlist] + [line.split()[1].strip("'\"") for line in logical_lines(netlist)
                            if line.lower().startswith(".include")]
    tails = tail_devices([path for path in included if Path(path).is_file()] + [top])

    # saves, then the deck with the run's models and cells
    saves = [".save v(vdda) v(vddl) v(out) v(xdut.c0) v(xdut.c1) v(xdut.s)"]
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
    t = table["time"]
    settle = {}
    for tail, fingers in tails.items():
        current = np.abs(sum(table[f"@n.{path}.n{model}[ids]"] for path, model in fingers))
        before_vddl = t <= VDDL_START - 0.1e-6
        final = np.interp(SETTLED_AT, t, current)
        settle[tail] = measure.settling_time(t[before_vddl], current[before_vddl], final, BAND,
                                             RAMP_END)
        print(f"settle_{tail}_us = {settle[tail] * 1e6:.4f}")
        print(f"tail_{tail}_ua = {final * 1e6:.4f}")
    print(f"settle_us = {max(settle.values()) * 1e6:.4f}")

    # wake-up state just before vddl, and out once vddl is up
    supply = np.interp(SETTLED_AT, t, table["vdda"])
    early = {name: np.interp(SETTLED_AT, t, table[f"xdut.{name}"]) for name in ("c0", "c1", "s")}
    out_early = np.interp(SETTLED_AT, t, table["out"])
    out_late = np.interp(LATE - 10e-9, t, table["out"])
    print(f"shifters_high = {sum(level > supply / 2 for level in early.values())}")
    print(f"out_wrong_early = {int(out_early < supply / 2)}")
    print(f"out_wrong_late = {int(out_late < supply / 2)}")


if __name__ == "__main__":
    main()
