"""Wrong decisions on the square wave of the decide bench, at each common mode."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from radial_trip import measure  # noqa: E402

PLACES = {"1": "low", "2": "mid", "3": "high"}

# out is read this long before each input edge, and at the end of the record
LOOK_BACK = 5e-9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    threshold = float(os.environ["SIGNOFF_VDD"]) / 2

    for place, name in PLACES.items():
        trips = []
        for direction, edge in (("up", "rise"), ("down", "fall")):
            table = measure.read_table(folder / f"trip_{place}_{direction}.txt", ["v(d)", "v(out)"])
            trips.append(measure.trip_point(table["v(d)"], table["v(out)"], threshold, edge))
        width, centre = measure.loop(*trips)

        table = measure.read_table(folder / f"square_{place}.txt", ["time", "v(d)", "v(out)"])
        time, drive, out = table["time"], table["v(d)"], table["v(out)"]
        edges = measure.crossings(time, drive, centre)
        if edges.size != 20:
            raise measure.MeasureError(
                f"square_{place}.txt: {edges.size} input edges about the centre, 20 expected"
            )
        moments = np.append(edges - LOOK_BACK, time[-1])
        wanted = np.interp(moments, time, drive) > centre
        decided = np.interp(moments, time, out) > threshold
        wrong = int(np.count_nonzero(wanted != decided))
        print(f"centre_{name}_mv = {centre * 1e3:.4f}")
        print(f"hys00_{name}_mv = {width * 1e3:.4f}")
        print(f"wrong_cm_{name} = {wrong}")


if __name__ == "__main__":
    main()
