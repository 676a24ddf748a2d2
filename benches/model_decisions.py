#!/usr/bin/env python3
"""Random decisions at 10 MHz on the fitted model, from the run folder of one model bench."""
import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from radial_trip import measure  # noqa: E402

SEED = 20240
DECISIONS = 10_000
PERIOD = 100e-9
EDGE = 0.1e-9
LOOK_BACK = 5e-9
SMALLEST = 2e-3
LARGEST = 50e-3


def levels(count, centre, seed=SEED):
    """Input levels about the loop centre, each side equally likely, overdrive uniform."""
    generator = np.random.default_rng(seed)
    sides = generator.choice((-1.0, 1.0), size=count)
    overdrive = generator.uniform(SMALLEST, LARGEST, size=count)
    return centre + sides * overdrive


def pwl_lines(values):
    """A PWL source holding each value for one period, with EDGE-long steps between."""
    points = [(0.0, values[0])]
    for index, value in enumerate(values[1:], 1):
        moment = index * PERIOD
        points.append((moment, values[index - 1]))
        points.append((moment + EDGE, value))
    points.append((len(values) * PERIOD, values[-1]))
    lines = ["vd d 0 pwl("]
    lines += [f"+ {t * 1e9:.4f}n {v * 1e3:.6f}m" for t, v in points]
    lines[-1] += ")"
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("fit", type=Path, help="run folder of the model bench at one corner")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--vdd", type=float, default=3.3)
    parser.add_argument("--vddl", type=float, default=1.2)
    args = parser.parse_args()

    card = (args.fit / "radial_trip_fit.lib").read_text().strip()
    osdi = (args.fit / "radial_trip.osdi").resolve()
    if not osdi.is_file():
        raise SystemExit(f"model_decisions: no compiled model in {args.fit}")
    offset = float(card.split("offset=")[1].split()[0])
    values = levels(DECISIONS, offset)

    args.out.mkdir(parents=True, exist_ok=True)
    stop = DECISIONS * PERIOD
    deck = [
        "Radial-trip model, random decisions at 10 MHz, code 00 at vdda/2",
        f".param vdd={args.vdd} vddl={args.vddl}",
        f".include {ROOT / 'benches' / 'supply.spice'}",
        "vh0 hyst0 0 0",
        "vh1 hyst1 0 0",
        "vsw swap 0 0",
        "ven en 0 {vddl}",
        "vcm cmn 0 {vdd/2}",
        *pwl_lines(values),
        "ep srcp cmn d 0 0.5",
        "en srcn cmn d 0 -0.5",
        "rsp srcp inp 1k",
        "rsn srcn inn 1k",
        "ndut vdda 0 vddl ibias inp inn hyst1 hyst0 swap en out radial_trip_fit",
        card,
        "cload out 0 200f",
        ".control",
        f"pre_osdi {osdi}",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(d) v(out)",
        f"tran 1n {stop * 1e9:.1f}n 0 5n",
        "wrdata decisions.txt v(d) v(out)",
        ".endc",
        ".end",
    ]
    (args.out / "decisions.sp").write_text("\n".join(deck) + "\n")
    # 12 digits, because a 1 ms record with sub-picosecond steps at its edges prints two
    # equal times at ngspice's default precision, which the reader refuses
    (args.out / ".spiceinit").write_text("set num_threads=1\nset numdgt=12\n")
    result = subprocess.run(["ngspice", "-b", "decisions.sp"], cwd=args.out, capture_output=True,
                            text=True)
    (args.out / "decisions.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"model_decisions: ngspice failed ({result.returncode}), "
                         f"see {args.out / 'decisions.log'}")

    # out is read 5 ns before each next input edge, and the last one at the end
    table = measure.read_table(args.out / "decisions.txt", ["v(d)", "v(out)"])
    moments = np.arange(1, DECISIONS + 1) * PERIOD - LOOK_BACK
    if table["time"][-1] < moments[-1]:
        raise SystemExit("model_decisions: the record ends before the last decision")
    decided = np.interp(moments, table["time"], table["v(out)"]) > args.vdd / 2
    wanted = values > offset
    wrong = int(np.count_nonzero(decided != wanted))
    print(f"fit = {card}")
    print(f"seed = {SEED}")
    print(f"decisions = {DECISIONS}")
    print(f"overdrive_mv = {SMALLEST * 1e3:g} to {LARGEST * 1e3:g}")
    print(f"smallest_margin_mv = {np.min(np.abs(values - offset)) * 1e3:.4f}")
    print(f"wrong = {wrong}")
    return 1 if wrong else 0


if __name__ == "__main__":
    sys.exit(main())
