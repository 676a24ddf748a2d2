"""Tester's offset from the swapped ramps against the loop centre of the direct sweep."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from radial_trip import measure, tester  # noqa: E402

# windows of benches/testmode.sp
SWAP0 = (0.5e-6, 2.0e-6)
SWAP1 = (2.5e-6, 4.0e-6)
UP = (4.5e-6, 6.0e-6)
DOWN = (6.0e-6, 7.5e-6)


def expect(record, node, level, high, what):
    state = record[node] > level / 2
    if not np.all(state == high):
        raise measure.MeasureError(f"{node} is not {'high' if high else 'low'} {what}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddl = float(os.environ["SIGNOFF_VDDL"])
    threshold = vdd / 2
    table = measure.read_table(
        folder / "testmode.txt",
        ["time", "v(d)", "v(out)", "v(xdut.s)", "v(xdut.c0)", "v(xdut.c1)", "v(test_mode)"],
    )

    # the controller must hold each forced state for the whole ramp
    records = {name: measure.window(table, *span) for name, span in
               (("swap0", SWAP0), ("swap1", SWAP1), ("up", UP), ("down", DOWN))}
    for name, mode, swap in (("swap0", True, False), ("swap1", True, True),
                             ("up", False, False), ("down", False, False)):
        expect(records[name], "v(test_mode)", vddl, mode, f"on the {name} ramp")
        expect(records[name], "v(xdut.s)", vdd, swap, f"on the {name} ramp")
        expect(records[name], "v(xdut.c0)", vdd, False, f"on the {name} ramp")
        expect(records[name], "v(xdut.c1)", vdd, False, f"on the {name} ramp")

    offset = tester.tester_offset_from_records(
        (records["swap0"]["v(d)"], records["swap0"]["v(out)"]),
        (records["swap1"]["v(d)"], records["swap1"]["v(out)"]),
        threshold,
    )
    upper = measure.trip_point(records["up"]["v(d)"], records["up"]["v(out)"], threshold, "rise")
    lower = measure.trip_point(records["down"]["v(d)"], records["down"]["v(out)"], threshold, "fall")
    width, centre = measure.loop(upper, lower)

    print(f"tester_offset_mv = {offset * 1e3:.4f}")
    print(f"direct_offset_mv = {centre * 1e3:.4f}")
    print(f"hys00_mv = {width * 1e3:.4f}")
    print(f"agree_mv = {abs(offset - centre) * 1e3:.4f}")


if __name__ == "__main__":
    main()
