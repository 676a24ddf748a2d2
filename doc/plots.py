"""Datasheet plots from the records of the last signoff run (pre12 extracted, typical corner)."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import ramps  # noqa: E402
from radial_trip import measure  # noqa: E402

RUN = ROOT / "build/signoff/radial_trip/spec"
PLACES = (("low", "0.1 V"), ("mid", "vdda/2"), ("high", "vdda - 0.1 V"))


def hysteresis_codes(target):
    figures = measure.read_figures(RUN / "hyst_codes/tt/post.log")
    figure, axes = plt.subplots(figsize=(4.2, 3.0), dpi=110)
    for place, label in PLACES:
        widths = [figures[f"hys_{place}_{code:02b}_mv"] for code in range(4)]
        axes.plot(range(4), widths, marker="o", label=f"common mode {label}")
    axes.axhspan(40, 80, color="0.9", label="code 11 limit, typical, vdda/2")
    axes.set_xticks(range(4), ["00", "01", "10", "11"])
    axes.set_xlabel("hysteresis code")
    axes.set_ylabel("hysteresis (mV)")
    axes.set_title("Hysteresis, pre12 extracted, tt", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)


def delay_steps(target):
    figure, axes = plt.subplots(figsize=(4.2, 3.0), dpi=110)
    table = measure.read_table(RUN / "delay/tt/ramps.txt", ["time", "v(d)", "v(out)"])
    timing = ramps.bench_schedule("delay")[0]
    for edge, moment in zip(("rise", "fall"), timing.steps):
        keep = (table["time"] > moment - 5e-9) & (table["time"] < moment + 20e-9)
        time = (table["time"][keep] - moment) * 1e9
        axes.plot(time, table["v(out)"][keep], label=f"out, {edge}")
    axes.set_xlim(-2, 15)
    axes.set_xlabel("time from the input step (ns)")
    axes.set_ylabel("out (V)")
    axes.set_title("50 mV before to 10 mV past the trip point, pre12 extracted, tt", fontsize=8)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    hysteresis_codes(ROOT / "doc/hysteresis_codes.png")
    delay_steps(ROOT / "doc/delay_steps.png")
