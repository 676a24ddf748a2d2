"""High samples of out in the windows of the out_low bench, where out must stay low."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from radial_trip import measure  # noqa: E402

GRID = 1e-9
# While vdda is under twice this, out counts as high above this level. Any load reads
# 0.1 V as low, and comparing with a half-supply near 0 V would count nanovolts of coupling.
FLOOR = 0.1
# window marker levels in the deck, in the order that they come
WINDOWS = {3: "power_on", 2: "en_fall", 1: "en_low"}


def runs(marker):
    """(level, first index, last index) of each run of one level in a marker sampled on the grid."""
    edges = np.flatnonzero(np.diff(marker)) + 1
    starts = np.concatenate(([0], edges))
    stops = np.concatenate((edges, [marker.size])) - 1
    return [(int(marker[start]), int(start), int(stop)) for start, stop in zip(starts, stops)]


def high_samples(time, vdda, out, win):
    """High samples of out in each window, and whether out rose and fell between 3 and 2."""
    grid = np.arange(time[0], time[-1], GRID)
    marker = np.rint(np.interp(grid, time, win)).astype(int)
    level = np.maximum(np.interp(grid, time, vdda) / 2, FLOOR)
    high = np.interp(grid, time, out) > level

    found = runs(marker)
    order = [run[0] for run in found if run[0]]
    if order != list(WINDOWS):
        raise measure.MeasureError(
            f"windows {order} in the record, {list(WINDOWS)} expected (truncated run or wrong deck)"
        )
    if found[-1][0] != 0:
        raise measure.MeasureError("the record ends inside a window (truncated run)")

    counts = {}
    for mark, first, last in found:
        if mark:
            counts[WINDOWS[mark]] = int(np.count_nonzero(high[first:last + 1]))

    # out must show a working comparator between the power-on and en-fall windows
    index = [run[0] for run in found].index(3) + 1
    if found[index][0] != 0:
        raise measure.MeasureError("no time between the power-on and en-fall windows")
    _mark, first, last = found[index]
    stretch = high[first:last + 1]
    awake = bool(np.any(stretch) and not stretch[-1])
    return counts, awake


def en_lag(time, drive, enable, win, threshold):
    """Time from the input step at the start of the en-fall window to en falling."""
    start = time[np.argmax(np.rint(win) == 2)]
    steps = measure.crossings(time, drive, 0.0, "rise")
    falls = measure.crossings(time, enable, threshold, "fall")
    steps = steps[steps >= start - GRID]
    falls = falls[falls >= start - GRID]
    if steps.size == 0 or falls.size == 0:
        raise measure.MeasureError("no input step or no en fall at the en-fall window")
    return float(falls[0] - steps[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    table = measure.read_table(folder / "out_low.txt", ["v(vdda)", "v(en)", "v(d)", "v(out)", "v(win)"])
    counts, awake = high_samples(table["time"], table["v(vdda)"], table["v(out)"], table["v(win)"])
    if not awake:
        raise measure.MeasureError(
            "out did not rise and fall again once the bias arrived, so the core was not awake "
            "when en fell"
        )
    for name, count in counts.items():
        print(f"high_{name} = {count}")
    print(f"high_samples = {sum(counts.values())}")
    lag = en_lag(table["time"], table["v(d)"], table["v(en)"], table["v(win)"],
                 float(os.environ["SIGNOFF_VDDL"]) / 2)
    print(f"en_lag_ns = {lag * 1e9:.4f}")


if __name__ == "__main__":
    main()
