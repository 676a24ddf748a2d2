"""Hysteresis, loop centre and code-to-code rise from the slow ramps of the loop benches."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from radial_trip import measure  # noqa: E402

PLACES = {"1": "low", "2": "mid", "3": "high"}


def loop(folder, tag, threshold):
    """Width and centre in mV of the loop recorded as loop_TAG_up.txt and loop_TAG_down.txt."""
    trips = []
    for direction, edge in (("up", "rise"), ("down", "fall")):
        table = measure.read_table(folder / f"loop_{tag}_{direction}.txt", ["v(d)", "v(out)"])
        trips.append(measure.trip_point(table["v(d)"], table["v(out)"], threshold, edge))
    width, centre = measure.loop(*trips)
    return width * 1e3, centre * 1e3


def main(bench):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    threshold = float(os.environ["SIGNOFF_VDD"]) / 2

    if bench == "hyst_mid":
        for code in ("00", "11"):
            width, centre = loop(folder, code, threshold)
            print(f"hys{code}_mv = {width:.4f}")
            print(f"centre{code}_mv = {centre:.4f}")

    elif bench == "offset":
        width, centre = loop(folder, "00", threshold)
        print(f"offset_mv = {centre:.4f}")
        print(f"hys00_mv = {width:.4f}")

    elif bench == "hyst_codes":
        rises = []
        for place, name in PLACES.items():
            widths = [loop(folder, f"{place}_{code}", threshold)[0] for code in range(4)]
            for code, width in enumerate(widths):
                print(f"hys_{name}_{code:02b}_mv = {width:.4f}")
            rises += [high - low for low, high in zip(widths, widths[1:])]
        print(f"rise_min_mv = {min(rises):.4f}")

    else:
        raise SystemExit(f"post_loops: unknown bench {bench!r}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "")
