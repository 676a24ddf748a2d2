#!/usr/bin/env python3
"""Hysteresis of each code against temperature, from the model bench's runs at the temperature corners."""
import argparse
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from radial_trip import measure  # noqa: E402

CODES = ("00", "01", "10", "11")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", type=Path, help="configuration that holds the corners")
    parser.add_argument("runs", type=Path, help="--out folder of the signoff sim run")
    parser.add_argument("csv", type=Path)
    args = parser.parse_args()

    corners = tomllib.loads(args.config.read_text())["corner"]
    rows = []
    for corner in sorted(corners, key=lambda corner: corner["temp"]):
        log = args.runs / "spec" / "model" / corner["name"] / "command.log"
        figures = measure.read_figures(log)
        missing = [f"hys{code}_mv" for code in CODES if f"hys{code}_mv" not in figures]
        if missing:
            raise SystemExit(f"model_temperature: {log} has no {', '.join(missing)}")
        rows.append([corner["temp"]] + [figures[f"hys{code}_mv"] for code in CODES])

    lines = ["temp_c," + ",".join(f"hys{code}_mv" for code in CODES)]
    lines += [f"{temp:g}," + ",".join(f"{value:.4f}" for value in values)
              for temp, *values in rows]
    args.csv.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
