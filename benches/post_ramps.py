"""Figures of the trip-point benches from their one record, sliced by the schedule in ramps.py."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import ramps  # noqa: E402
from radial_trip import measure  # noqa: E402

# the held trip points may leave the steps and the square wave this far off
PLACEMENT = 0.1e-3
LOOK_BACK = 5e-9


def window(table, start, stop):
    keep = (table["time"] >= start) & (table["time"] <= stop)
    return {name: values[keep] for name, values in table.items()}


def fine_trips(table, timing, threshold):
    up = window(table, timing.fine_up, timing.fine_down - ramps.MOVE)
    down = window(table, timing.fine_down, timing.fine_end)
    upper = measure.trip_point(up["v(d)"], up["v(out)"], threshold, "rise")
    lower = measure.trip_point(down["v(d)"], down["v(out)"], threshold, "fall")
    return upper, lower


def placed(level, wanted, what):
    if abs(level - wanted) > PLACEMENT:
        raise measure.MeasureError(
            f"{what} sits at {level * 1e3:.4f} mV, not {wanted * 1e3:.4f} mV (bench hold failed)"
        )


def steps(table, timing, trips, threshold):
    delays = {}
    for edge, moment, trip, before, after in (
        ("rise", timing.steps[0], trips[0], -50e-3, 10e-3),
        ("fall", timing.steps[1], trips[1], 50e-3, -10e-3),
    ):
        record = window(table, moment - ramps.PRESTATE, moment + ramps.AFTER)
        time, drive = record["time"], record["v(d)"]
        start = float(np.median(drive[time < moment]))
        end = float(np.median(drive[time > moment + 1e-9]))
        placed(start, trip + before, f"{edge} step start")
        placed(end, trip + after, f"{edge} step end")
        delays[edge] = measure.propagation_delay(
            time, drive, record["v(out)"], (start + end) / 2, threshold,
            start=moment - 1e-9, edge=edge,
        )
    return delays


def square(table, timing, centre, threshold):
    record = window(table, timing.square - ramps.PERIOD / 2, timing.end)
    time, drive, out = record["time"], record["v(d)"], record["v(out)"]
    placed(float(np.max(drive)), centre + 10e-3, "square-wave top")
    placed(float(np.min(drive)), centre - 10e-3, "square-wave bottom")
    edges = measure.crossings(time, drive, centre)
    if edges.size != 2 * ramps.PERIODS:
        raise measure.MeasureError(f"{edges.size} input edges about the centre, 20 expected")
    moments = np.append(edges - LOOK_BACK, time[-1])
    wanted = np.interp(moments, time, drive) > centre
    decided = np.interp(moments, time, out) > threshold
    return int(np.count_nonzero(wanted != decided))


def main(bench):
    if bench not in ramps.DECKS:
        raise SystemExit(f"post_ramps: unknown bench {bench!r}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    threshold = float(os.environ["SIGNOFF_VDD"]) / 2
    cases = ramps.DECKS[bench][1]
    table = measure.read_table(folder / "ramps.txt", ["time", "v(d)", "v(out)"])
    if table["time"][-1] < ramps.schedule(cases)[-1].end:
        raise measure.MeasureError("ramps.txt ends before the last case (truncated run)")

    widths = {}
    for case, timing in zip(cases, ramps.schedule(cases)):
        upper, lower = fine_trips(table, timing, threshold)
        width, centre = measure.loop(upper, lower)
        widths[case.tag] = width * 1e3
        if bench in ("hyst_mid", "offset"):
            print(f"hys{case.code:02b}_mv = {width * 1e3:.4f}")
            print(f"centre{case.code:02b}_mv = {centre * 1e3:.4f}")
        elif bench == "hyst_codes":
            print(f"hys_{case.place}_{case.code:02b}_mv = {width * 1e3:.4f}")
        if bench == "offset":
            print(f"offset_mv = {centre * 1e3:.4f}")
        if case.extra == "steps":
            print(f"trip_up_mv = {upper * 1e3:.4f}")
            print(f"trip_down_mv = {lower * 1e3:.4f}")
            delays = steps(table, timing, (upper, lower), threshold)
            for edge, delay in delays.items():
                print(f"tpd_{edge}_ns = {delay * 1e9:.4f}")
            print(f"tpd_ns = {max(delays.values()) * 1e9:.4f}")
        if case.extra == "square":
            print(f"centre_{case.place}_mv = {centre * 1e3:.4f}")
            print(f"wrong_cm_{case.place} = {square(table, timing, centre, threshold)}")

    if bench == "hyst_codes":
        rises = [widths[f"{place}_{code + 1:02b}"] - widths[f"{place}_{code:02b}"]
                 for place in ramps.COMMON_MODES for code in range(3)]
        print(f"rise_min_mv = {min(rises):.4f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "")
