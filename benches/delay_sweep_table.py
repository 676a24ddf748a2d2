"""Table of delay against overdrive from the post logs of a delay-sweep run."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import ramps  # noqa: E402
from radial_trip import curves  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the --out folder of the signoff sim run")
    parser.add_argument("--corners", default="tt,ss_hot")
    args = parser.parse_args()

    places = [name.removeprefix("delay_sweep_") for name in ramps.SWEEPS]
    rows = curves.sweep_rows(args.folder, args.corners.split(","), places, ramps.SWEEP_OVERDRIVES)
    print("# pre12 extracted, code 00, 1 kohm source, 200 fF, steps from 50 mV before the trip point")
    print("# delays in ns, 50% of the input step to vdda/2 at out; worse is the slower edge")
    print(curves.format_sweep(rows))


if __name__ == "__main__":
    try:
        main()
    except curves.MeasureError as error:
        raise SystemExit(f"delay_sweep_table: {error}")
