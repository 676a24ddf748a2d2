"""Propagation delay of both edges from the step records of the delay bench."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from radial_trip import measure  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    threshold = float(os.environ["SIGNOFF_VDD"]) / 2

    trips = {}
    for direction, edge in (("up", "rise"), ("down", "fall")):
        table = measure.read_table(folder / f"trip_{direction}.txt", ["v(d)", "v(out)"])
        trips[edge] = measure.trip_point(table["v(d)"], table["v(out)"], threshold, edge)
    width, centre = measure.loop(trips["rise"], trips["fall"])
    print(f"trip_up_mv = {trips['rise'] * 1e3:.4f}")
    print(f"trip_down_mv = {trips['fall'] * 1e3:.4f}")
    print(f"hys00_mv = {width * 1e3:.4f}")

    # 50% of the input step to 50% of the output swing
    delays = {}
    for edge in ("rise", "fall"):
        table = measure.read_table(folder / f"step_{edge}.txt", ["time", "v(d)", "v(out)"])
        drive = table["v(d)"]
        middle = (drive[0] + drive[-1]) / 2
        delays[edge] = measure.propagation_delay(
            table["time"], drive, table["v(out)"], middle, threshold, edge=edge
        )
        print(f"tpd_{edge}_ns = {delays[edge] * 1e9:.4f}")
    print(f"tpd_ns = {max(delays.values()) * 1e9:.4f}")


if __name__ == "__main__":
    main()
