"""Figures of the trip-point benches from their one record, sliced by the schedule in ramps.py."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import ramps  # noqa: E402
from radial_trip import curves, measure  # noqa: E402

# the held trip points may leave the steps and the square wave this far off
PLACEMENT = 0.1e-3
# each fine ramp must start at least this far before the trip point that it reads
GUARD = 1e-3
LOOK_BACK = 5e-9
LATEST = 12e-9


def fine_trips(table, timing, threshold):
    up = measure.window(table, timing.fine_up, timing.fine_down - ramps.MOVE)
    down = measure.window(table, timing.fine_down, timing.fine_end)
    upper = measure.trip_point(up["v(d)"], up["v(out)"], threshold, "rise")
    lower = measure.trip_point(down["v(d)"], down["v(out)"], threshold, "fall")

    # A fine ramp that starts past the trip point flips out at once and reads its own
    # start, which happens when the coarse trip point lags by more than the fine lead.
    for what, lead in (("rising", upper - up["v(d)"][0]), ("falling", down["v(d)"][0] - lower)):
        if lead < GUARD:
            raise measure.MeasureError(
                f"the {what} fine ramp starts only {lead * 1e3:.3f} mV before its trip point "
                f"(at least {GUARD * 1e3:.1f} mV), so the coarse trip point lagged too far"
            )
    return upper, lower


def placed(level, wanted, what):
    if abs(level - wanted) > PLACEMENT:
        raise measure.MeasureError(
            f"{what} sits at {level * 1e3:.4f} mV, not {wanted * 1e3:.4f} mV (bench hold failed)"
        )


def steps(table, case, timing, trips, threshold):
    """Delay of each step, None where out does not cross, and whether out ended right.

    One dictionary of both edges for each overdrive of the case.
    """
    results = []
    for (rise, fall), overdrive in zip(timing.steps, case.overdrives):
        pair = {}
        for edge, moment, trip, before, after in (
            ("rise", rise, trips[0], -50e-3, overdrive),
            ("fall", fall, trips[1], 50e-3, -overdrive),
        ):
            record = measure.window(table, moment - ramps.PRESTATE, moment + ramps.AFTER)
            time, drive, out = record["time"], record["v(d)"], record["v(out)"]
            start = float(np.median(drive[time < moment]))
            end = float(np.median(drive[time > moment + 1e-9]))
            placed(start, trip + before, f"{edge} step start")
            placed(end, trip + after, f"{edge} step end")
            try:
                delay = measure.propagation_delay(
                    time, drive, out, (start + end) / 2, threshold, start=moment - 1e-9, edge=edge,
                )
            except measure.MeasureError:
                pair[edge] = (None, False)
                continue
            high = edge == "rise"
            was_right = (out[time < moment][-1] > threshold) != high
            stays = np.all((out[time > moment + delay + 1e-9] > threshold) == high)
            pair[edge] = (delay, bool(was_right and stays))
        results.append(pair)
    return results


def sweep(table, case, timing, trips, threshold):
    """Both delays and the worse one at each overdrive of a delay-sweep case."""
    for overdrive, pair in zip(case.overdrives, steps(table, case, timing, trips, threshold)):
        name = curves.overdrive_name(overdrive)
        for edge, (delay, right) in pair.items():
            if delay is None:
                raise measure.MeasureError(f"out does not {edge} after the {name} {edge} step")
            if not right:
                raise measure.MeasureError(f"out is wrong before or after the {name} {edge} step")
            print(f"tpd_{edge}_{name}_ns = {delay * 1e9:.4f}")
        print(f"tpd_{name}_ns = {max(delay for delay, _ in pair.values()) * 1e9:.4f}")


def square(table, timing, centre, threshold):
    record = measure.window(table, timing.square - ramps.PERIOD / 2, timing.end)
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


def decisions(table, case, timing, threshold):
    """Wrong or late decisions of one common mode of the function bench."""
    try:
        upper, lower = fine_trips(table, timing, threshold)
    except measure.MeasureError as error:
        # a stuck or chattering output is a wrong decision, not a bench fault
        print(f"# {case.place}: {error}")
        return 2
    print(f"trip_{case.place}_up_mv = {upper * 1e3:.4f}")
    print(f"trip_{case.place}_down_mv = {lower * 1e3:.4f}")
    wrong = 0
    for edge, (delay, right) in steps(table, case, timing, (upper, lower), threshold)[0].items():
        if delay is not None:
            print(f"tpd_{case.place}_{edge}_ns = {delay * 1e9:.4f}")
        wrong += int(delay is None or delay > LATEST or not right)
    return wrong


def control_errors(table):
    """Control lines that left code 00, no swap and normal mode after reset."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddl = float(os.environ["SIGNOFF_VDDL"])
    awake = table["time"] > 0.2e-6
    levels = dict(zip(ramps.CONTROL_NODES, (vdd, vdd, vdd, vddl)))
    return sum(int(np.any(table[node][awake] > level / 2)) for node, level in levels.items())


def main(bench):
    if bench not in ramps.DECKS:
        raise SystemExit(f"post_ramps: unknown bench {bench!r}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    threshold = float(os.environ["SIGNOFF_VDD"]) / 2
    cases = ramps.DECKS[bench][1]
    columns = ["time", "v(d)", "v(out)"]
    if bench in ramps.CONTROLLED:
        columns += list(ramps.CONTROL_NODES)
    table = measure.read_table(folder / "ramps.txt", columns)
    timings = ramps.bench_schedule(bench)
    if table["time"][-1] < timings[-1].end:
        raise measure.MeasureError("ramps.txt ends before the last case (truncated run)")

    widths = {}
    errors = 0
    for case, timing in zip(cases, timings):
        if bench == "function":
            errors += decisions(table, case, timing, threshold)
            continue
        upper, lower = fine_trips(table, timing, threshold)
        width, centre = measure.loop(upper, lower)
        widths[case.tag] = width * 1e3
        if bench == "hyst_mid" or (bench == "offset" and case.place == "mid"):
            print(f"hys{case.code:02b}_mv = {width * 1e3:.4f}")
            print(f"centre{case.code:02b}_mv = {centre * 1e3:.4f}")
        elif bench == "offset":
            print(f"hys{case.code:02b}_{case.place}_mv = {width * 1e3:.4f}")
        elif bench == "hyst_codes":
            print(f"hys_{case.place}_{case.code:02b}_mv = {width * 1e3:.4f}")
        if bench == "offset":
            # the vdda/2 figure keeps its name, which the locked offset row reads
            name = "offset_mv" if case.place == "mid" else f"offset_{case.place}_mv"
            print(f"{name} = {centre * 1e3:.4f}")
        if case.extra == "steps" and bench == "delay":
            print(f"trip_up_mv = {upper * 1e3:.4f}")
            print(f"trip_down_mv = {lower * 1e3:.4f}")
            results = steps(table, case, timing, (upper, lower), threshold)[0]
            for edge, (delay, _) in results.items():
                if delay is None:
                    raise measure.MeasureError(f"out does not {edge} after the {edge} step")
                print(f"tpd_{edge}_ns = {delay * 1e9:.4f}")
            print(f"tpd_ns = {max(delay for delay, _ in results.values()) * 1e9:.4f}")
        if bench in ramps.SWEEPS:
            print(f"trip_up_mv = {upper * 1e3:.4f}")
            print(f"trip_down_mv = {lower * 1e3:.4f}")
            sweep(table, case, timing, (upper, lower), threshold)
        if case.extra == "square":
            print(f"centre_{case.place}_mv = {centre * 1e3:.4f}")
            print(f"wrong_cm_{case.place} = {square(table, timing, centre, threshold)}")

    if bench == "function":
        control = control_errors(table)
        print(f"control_errors = {control}")
        print(f"errors = {errors + control}")

    if bench == "hyst_codes":
        rises = [widths[f"{place}_{code + 1:02b}"] - widths[f"{place}_{code:02b}"]
                 for place in ramps.COMMON_MODES for code in range(3)]
        print(f"rise_min_mv = {min(rises):.4f}")
        code11 = [widths.get(f"{place}_11") for place in ramps.COMMON_MODES]
        print(f"spread11 = {measure.spread(code11):.4f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "")
