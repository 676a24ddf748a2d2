"""Trip points, step decisions and controller state from the function bench's one record."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from radial_trip import measure  # noqa: E402

# place starts and the windows inside each place, as in benches/function.sp
PLACES = {"low": 0.5e-6, "mid": 13e-6, "high": 25.5e-6}
UP_RAMP = (1e-6, 6e-6)
DOWN_RAMP = (6e-6, 11e-6)
STEPS = {"rise": (11.1e-6, 11.5e-6, 11.7e-6), "fall": (11.8e-6, 12.2e-6, 12.4e-6)}
LATEST = 12e-9

# the deck holds each trip point on a capacitor, so the steps may sit this far off
PLACEMENT = 0.1e-3


def window(table, start, stop):
    keep = (table["time"] >= start) & (table["time"] <= stop)
    return {name: values[keep] for name, values in table.items()}


def step_errors(table, start, edge, trip, threshold):
    """1 when the step from 50 mV before to 10 mV past trip is decided wrong or late."""
    settle, moment, stop = (start + offset for offset in STEPS[edge])
    record = window(table, settle, stop)
    time, drive, out = record["time"], record["v(d)"], record["v(out)"]
    before = drive[time < moment]
    after = drive[time > moment + 1e-9]
    sign = 1 if edge == "rise" else -1
    for level, wanted in ((before, -50e-3), (after, 10e-3)):
        if abs(np.median(level) - trip - sign * wanted) > PLACEMENT:
            raise measure.MeasureError(
                f"step {edge} at {moment:.4g} s sits at {np.median(level) * 1e3:.4f} mV, "
                f"not {(trip + sign * wanted) * 1e3:.4f} mV (bench hold failed)"
            )

    high_before = out[time < moment][-1] > threshold
    try:
        delay = measure.propagation_delay(
            time, drive, out, (np.median(before) + np.median(after)) / 2, threshold,
            start=moment - 1e-9, edge=edge,
        )
    except measure.MeasureError:
        return 1, float("nan")
    late = delay > LATEST
    stays = (out[time > moment + delay + 1e-9] > threshold) == (edge == "rise")
    wrong = high_before == (edge == "rise") or not np.all(stays)
    return int(late or wrong), delay


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    threshold = vdd / 2
    table = measure.read_table(
        folder / "function.txt",
        ["time", "v(d)", "v(out)", "v(xdut.c0)", "v(xdut.c1)", "v(xdut.s)", "v(test_mode)"],
    )

    errors = 0
    for name, start in PLACES.items():
        trips = {}
        for edge, (begin, end) in (("rise", UP_RAMP), ("fall", DOWN_RAMP)):
            ramp = window(table, start + begin, start + end)
            try:
                trips[edge] = measure.trip_point(ramp["v(d)"], ramp["v(out)"], threshold, edge)
            except measure.MeasureError as error:
                # a stuck or chattering output is a wrong decision, not a bench fault
                print(f"# {name} {edge} ramp: {error}")
                trips[edge] = None
        if None in trips.values():
            errors += 2
            continue
        print(f"trip_{name}_up_mv = {trips['rise'] * 1e3:.4f}")
        print(f"trip_{name}_down_mv = {trips['fall'] * 1e3:.4f}")
        for edge in ("rise", "fall"):
            error, delay = step_errors(table, start, edge, trips[edge], threshold)
            errors += error
            if np.isfinite(delay):
                print(f"tpd_{name}_{edge}_ns = {delay * 1e9:.4f}")

    # The controller must hold code 00 and no swap, and stay out of test mode.
    awake = table["time"] > 0.2e-6
    control = 0
    for node, level in (("v(xdut.c0)", vdd), ("v(xdut.c1)", vdd), ("v(xdut.s)", vdd),
                        ("v(test_mode)", float(os.environ["SIGNOFF_VDDL"]))):
        control += int(np.any(table[node][awake] > level / 2))
    print(f"control_errors = {control}")
    print(f"errors = {errors + control}")


if __name__ == "__main__":
    main()
