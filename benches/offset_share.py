#!/usr/bin/env python3
"""Share of each matched pair in the code-00 offset, by mismatch runs with one pair's mismatch on."""
import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
BLOCKS = ["bias", "lshift", "swap", "pre1", "pre2", "pre12", "pre3", "outstage", "radial_trip"]

# simulator options and corners as the signoff configuration gives them
with open(ROOT / "signoff" / "radial_trip.toml", "rb") as handle:
    OPTIONS = tomllib.load(handle)["spice"]["options"]
with open(ROOT / "signoff" / "radial_trip.limits.toml", "rb") as handle:
    CORNERS = {corner["name"]: dict(mos=corner["process"], passive=corner.get("res", "typ"),
                                    vdd=corner["vdd"], vddl=corner["params"]["vddl"], temp=corner["temp"])
               for corner in tomllib.load(handle)["corner"]}

# matched pairs along the signal path
GROUPS = {
    "pre1 nmos pair": ["pre1.xmn1a", "pre1.xmn1b"],
    "pre1 pmos pair": ["pre1.xmp1a", "pre1.xmp1b"],
    "pre1 nmos switch": ["pre1.xmnsa", "pre1.xmnsb"],
    "pre1 pmos switch": ["pre1.xmpsa", "pre1.xmpsb"],
    "pre1 sources": ["pre1.xmpfa", "pre1.xmpfb"],
    "pre1 sinks": ["pre1.xmnfa", "pre1.xmnfb"],
    "pre1 pmos cascodes": ["pre1.xmpca", "pre1.xmpcb"],
    "pre1 nmos cascodes": ["pre1.xmnca", "pre1.xmncb"],
    "pre1 rsil loads": ["pre1.xrla", "pre1.xrlb"],
    "pre2 pair": ["pre2.xmna", "pre2.xmnb"],
    "pre2 diode loads": ["pre2.xmda", "pre2.xmdb"],
    "pre2 cross pairs": ["pre2.xmb*", "pre2.xmx*", "pre2.xms*"],
    "pre3": ["pre3.*"],
    "outstage": ["outstage.*"],
}
EVERYTHING = "all devices"
# half-widths of the fine sweeps about the o3 null, tried in turn
WINDOWS = ["1.5m", "2.5m", "4m"]
MISMATCHED = re.compile(r"^x\S*\s.*\b(sg13_(hv|lv)_(nmos|pmos)|rsil|rppd|rhigh)\b", re.I)


def netlist(enabled):
    """Every block, with mm_ok=0 on each device outside the enabled patterns."""
    lines = []
    for block in BLOCKS:
        cell = None
        for line in (ROOT / "circuits" / f"{block}.spice").read_text().splitlines():
            words = line.split()
            if words and words[0].lower() == ".subckt":
                cell = words[1].lower()
            if MISMATCHED.match(line):
                name = f"{cell}.{words[0].lower()}"
                if not any(re.fullmatch(pattern.replace("*", ".*"), name) for pattern in enabled):
                    line += " mm_ok=0"
            lines.append(line)
    return "\n".join(lines)


def deck(corner, seed, cells, window):
    settings = CORNERS[corner]
    vdd = settings["vdd"]
    header = [
        f"* offset share at {corner}, seed {seed}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{settings['mos']}_mismatch",
        f".lib {MODELS}/cornerMOShv.lib mos_{settings['mos']}_mismatch",
        f".lib {MODELS}/cornerRES.lib res_{settings['passive']}_mismatch",
        f".lib {MODELS}/cornerCAP.lib cap_{settings['passive']}_mismatch",
        f".option seed={seed} {OPTIONS}",
        f".temp {settings['temp']}",
        f".param vdd={vdd} vddl={settings['vddl']}",
    ]

    # The control pins are held low directly, so code 00 and no swap. A coarse
    # sweep finds where o3p meets o3n, and fine sweeps either way around that
    # point give the loop centre at out, which keeps each run near 3 s.
    bench = f"""
.include {ROOT / "benches" / "supply.spice"}
vh0 hyst0 0 0
vh1 hyst1 0 0
vsw swap 0 0
ven en 0 {vddl}
vcm cmn 0 {{vdd/2}}
vd d 0 0
ep srcp cmn d 0 0.5
en srcn cmn d 0 -0.5
rsp srcp inp 1k
rsn srcn inn 1k
xdut vdda 0 vddl ibias inp inn hyst1 hyst0 swap en out radial_trip

.control
set num_threads=1
save v(out) v(xdut.o3p) v(xdut.o3n)
dc vd -40m 40m 1m
meas dc o3 when v(xdut.o3p)=v(xdut.o3n) cross=1
let low = o3 - {window}
let high = o3 + {window}
set o3 = "$&o3"
set low = "$&low"
set high = "$&high"

dc vd $low $high 0.02m
meas dc up when v(out)={vdd / 2} rise=1
set up = "$&up"

dc vd $high $low -0.02m
meas dc down when v(out)={vdd / 2} fall=1
echo "result $up $&down $o3"
.endc
.end
"""
    return "\n".join(header) + "\n" + cells + "\n" + bench


def run(folder, corner, seed, cells):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2")

    # The operating point at the start of a fine sweep now and then fails to converge at the
    # bias node (about one run in 200). The same sample is then swept again over a wider window,
    # which gives the same centre to within the sweep step.
    for window in WINDOWS:
        (folder / "run.sp").write_text(deck(corner, seed, cells, window))
        with open(folder / "run.log", "w") as log:
            subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                           env=environment)
        text = (folder / "run.log").read_text(errors="replace")

        # A failed meas keeps its old value, so every failure in the log voids the try.
        if re.search(r"(?im)^.*(meas\S* .*fail|error)", text):
            continue
        for line in text.splitlines():
            if line.startswith("result "):
                up, down, o3 = (float(word) for word in line.split()[1:4])
                return (up + down) / 2, up - down, o3
    raise RuntimeError(f"no result in {folder / 'run.log'} with any sweep window")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--groups", nargs="*", help="group names, default every group and all devices")
    parser.add_argument("--out", default="build/offset_share")
    arguments = parser.parse_args()

    groups = dict(GROUPS)
    groups[EVERYTHING] = ["*"]
    names = arguments.groups or list(groups)
    if arguments.samples < 2:
        parser.error("a sigma needs at least 2 samples")
    unknown = [name for name in names if name not in groups]
    if unknown:
        parser.error(f"unknown groups: {', '.join(unknown)}")
    out = ROOT / arguments.out / arguments.corner

    tasks = []
    for name in names:
        cells = netlist(groups[name])
        slug = re.sub(r"\W+", "_", name)
        for seed in range(1, arguments.samples + 1):
            tasks.append((name, seed, out / slug / f"seed_{seed}", cells))
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda task: run(task[2], arguments.corner, task[1], task[3]), tasks))

    table = {}
    for (name, _, _, _), result in zip(tasks, results):
        table.setdefault(name, []).append(result)
    sigmas = {name: float(np.std(np.array(values)[:, 0], ddof=1)) for name, values in table.items()}
    summed = sum(sigma**2 for name, sigma in sigmas.items() if name != EVERYTHING)

    # shares of the summed group variance
    print(f"corner {arguments.corner}, schematic, {arguments.samples} fixed seeds a group (1 to "
          f"{arguments.samples}), code-00 loop centre at vdda/2")
    print(f"{'group':22} {'mean mV':>8} {'sigma mV':>9} {'share %':>8} {'o3 null sigma mV':>17} "
          f"{'width mV':>9}")
    for name in names:
        values = np.array(table[name])
        sigma = sigmas[name]
        share = f"{100 * sigma**2 / summed:8.1f}" if name != EVERYTHING and summed > 0 else f"{'':8}"
        print(f"{name:22} {1e3 * np.mean(values[:, 0]):8.3f} {1e3 * sigma:9.3f} {share} "
              f"{1e3 * np.std(values[:, 2], ddof=1):17.3f} {1e3 * np.mean(values[:, 1]):9.3f}")
    if summed > 0:
        print(f"root sum of the group variances: {1e3 * summed**0.5:.3f} mV")
    if EVERYTHING in sigmas and summed > 0:
        print(f"groups against all devices at once: {100 * summed / sigmas[EVERYTHING]**2:.1f} % "
              f"of the variance")
    return 0


if __name__ == "__main__":
    sys.exit(main())
