"""Tester's offset from the swapped ramps, against a direct sweep or the model's known offset."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from radial_trip import measure, tester  # noqa: E402

# windows of benches/tester_sequence.spice
SWAP0 = (0.25e-6, 1.75e-6)
SWAP1 = (2.05e-6, 3.55e-6)
DOWN = (3.85e-6, 5.35e-6)
UP = (5.35e-6, 6.85e-6)

# rising clock edges of one whole frame, which the sequence gives each ramp of test mode
FRAME = 8

# record, and the swap and code nets with the supply they swing to: the shifter outputs
# on the transistors, the controller's buffered outputs on the model
BENCHES = {
    "transistors": ("testmode.txt", ("v(xdut.s)", "v(xdut.c0)", "v(xdut.c1)"), "SIGNOFF_VDD"),
    "model": ("tester_model.txt", ("v(swap)", "v(hyst0)", "v(hyst1)"), "SIGNOFF_VDDL"),
}


def expect(record, node, level, high, what):
    state = record[node] > level / 2
    if not np.all(state == high):
        raise measure.MeasureError(f"{node} is not {'high' if high else 'low'} {what}")


def expect_idle_frame(record, level, what):
    clk = record["v(clk)"] > level / 2
    rises = int(np.count_nonzero(clk[1:] & ~clk[:-1]))
    if rises < FRAME:
        raise measure.MeasureError(
            f"clk rises {rises} times on the {what} ramp, fewer than the {FRAME} of one frame"
        )
    sdi = record["v(sdi)"] > level / 2
    if np.any(sdi != sdi[0]):
        raise measure.MeasureError(f"sdi changes on the {what} ramp, where it should idle")


def main(bench):
    if bench not in BENCHES:
        raise SystemExit(f"post_testmode: no bench {bench!r}, only {', '.join(BENCHES)}")
    record_name, (swap_net, code0_net, code1_net), supply = BENCHES[bench]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddl = float(os.environ["SIGNOFF_VDDL"])
    level = float(os.environ[supply])
    threshold = vdd / 2
    columns = ["time", "v(d)", "v(out)", swap_net, code0_net, code1_net, "v(test_mode)",
               "v(clk)", "v(sdi)"]
    if bench == "model":
        columns.append("v(known)")
    table = measure.read_table(folder / record_name, columns)

    # the controller must hold each forced state for the whole ramp, and in test mode it
    # must do so with clk running through a whole frame of an idle sdi
    records = {name: measure.window(table, *span) for name, span in
               (("swap0", SWAP0), ("swap1", SWAP1), ("up", UP), ("down", DOWN))}
    for name, mode, swap in (("swap0", True, False), ("swap1", True, True),
                             ("up", False, False), ("down", False, False)):
        expect(records[name], "v(test_mode)", vddl, mode, f"on the {name} ramp")
        expect(records[name], swap_net, level, swap, f"on the {name} ramp")
        expect(records[name], code0_net, level, False, f"on the {name} ramp")
        expect(records[name], code1_net, level, False, f"on the {name} ramp")
        if mode:
            expect_idle_frame(records[name], vddl, name)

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
    if bench == "model":
        known = float(np.median(table["v(known)"]))
        print(f"known_offset_mv = {known * 1e3:.4f}")
        print(f"offset_error_mv = {abs(offset - known) * 1e3:.4f}")
    else:
        print(f"agree_mv = {abs(offset - centre) * 1e3:.4f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "transistors")
