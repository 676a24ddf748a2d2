"""Wake-up time of the wakeup bench: from en rising to the first of an unbroken run of right decisions."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from radial_trip import measure  # noqa: E402

# a decision is right when out crosses the right way within LATEST of the input edge
LATEST = 12e-9
# the record must run this far past en rising, so a slow wake is read and not cut off
RUN_AFTER = 1.2e-6


def en_rise(time, enable, threshold):
    """The one moment when en rises through threshold; en must not fall in the record."""
    rises = measure.crossings(time, enable, threshold, "rise")
    falls = measure.crossings(time, enable, threshold, "fall")
    if rises.size != 1 or falls.size:
        raise measure.MeasureError(
            f"en rises {rises.size} and falls {falls.size} times, one rise and no fall expected"
        )
    return float(rises[0])


def decisions(time, drive, out, threshold, centre=0.0):
    """One (input edge, out crossing or None, right) for each input edge about centre.

    Edges closer than LATEST to the end of the record are left out, since their decision
    could still come.
    """
    edges = measure.crossings(time, drive, centre)
    edges = edges[edges + LATEST <= time[-1]]
    if edges.size == 0:
        raise measure.MeasureError("the input never crosses the trip point")
    flips = measure.crossings(time, out, threshold)
    ends = np.append(edges[1:], time[-1])
    results = []
    for edge, end in zip(edges, ends):
        high = np.interp(edge + 1e-12, time, drive) > centre
        inside = flips[(flips >= edge) & (flips < end)]
        # exactly one crossing, the right way and in time; out stays put up to the next edge
        if inside.size != 1:
            results.append((float(edge), float(inside[0]) if inside.size else None, False))
            continue
        moment = float(inside[0])
        rose = np.interp(edge, time, out) < threshold
        right = rose == high and moment - edge <= LATEST
        results.append((float(edge), moment, bool(right)))
    return results


def wake_time(time, drive, enable, out, threshold, en_threshold):
    """Time from en rising to the out crossing of the first decision after which all are right."""
    rise = en_rise(time, enable, en_threshold)
    if time[-1] < rise + RUN_AFTER:
        raise measure.MeasureError(
            f"the record ends {(time[-1] - rise) * 1e6:.3f} us after en rises, "
            f"{RUN_AFTER * 1e6:.1f} us needed (truncated run)"
        )
    results = decisions(time, drive, out, threshold)
    wrong = [index for index, (_edge, _moment, right) in enumerate(results) if not right]
    first = wrong[-1] + 1 if wrong else 0
    if first == len(results):
        raise measure.MeasureError("the last decision of the record is wrong, so the comparator never woke")
    moment = results[first][1]
    if moment < rise:
        raise measure.MeasureError(
            f"out decides right from {moment * 1e6:.3f} us, before en rises at {rise * 1e6:.3f} us"
        )
    return moment - rise, len(results) - first


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    threshold = float(os.environ["SIGNOFF_VDD"]) / 2
    en_threshold = float(os.environ["SIGNOFF_VDDL"]) / 2
    table = measure.read_table(folder / "wakeup.txt", ["v(d)", "v(en)", "v(out)"])
    wake, right = wake_time(table["time"], table["v(d)"], table["v(en)"], table["v(out)"],
                            threshold, en_threshold)
    print(f"right_decisions = {right}")
    print(f"wake_us = {wake * 1e6:.4f}")


if __name__ == "__main__":
    main()
