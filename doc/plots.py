"""Datasheet plots from the last signoff run, runs/delay-sweep, runs/input-sweep and the model's hysteresis record."""
import argparse
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import ramps  # noqa: E402
from radial_trip import curves, measure  # noqa: E402

RUN = ROOT / "build/signoff/radial_trip/spec"
PLACES = (("low", "0.1 V"), ("mid", "vdda/2"), ("high", "vdda - 0.1 V"))
SWEEP = ROOT / "runs/delay-sweep/delay.txt"
MODEL_HYSTERESIS = ROOT / "runs/model/hysteresis_temperature.csv"
IQ_SWEEP = ROOT / "runs/input-sweep/iq.txt"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
OFFSET_LIMIT = 15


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
    for edge, moment in zip(("rise", "fall"), timing.steps[0]):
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


def delay_overdrive(target, table=SWEEP):
    rows = curves.read_sweep(table)
    figure, axes = plt.subplots(figsize=(4.2, 3.0), dpi=110)
    colours = dict(zip(curves.COMMON_MODES.values(), ("C0", "C1", "C2")))
    styles = {"tt": "-", "ss_hot": "--"}
    for corner, style in styles.items():
        for (place, label), mode in zip(PLACES, curves.COMMON_MODES.values()):
            points = sorted((row[2], row[5]) for row in rows if row[0] == corner and row[1] == mode)
            if not points:
                raise measure.MeasureError(f"{table}: no rows for {corner} at common mode {label}")
            overdrive, delay = zip(*points)
            axes.plot(overdrive, delay, style, marker="o", markersize=3, color=colours[mode],
                      label=f"common mode {label}" if corner == "tt" else None)
    axes.axhline(12, color="0.5", linewidth=0.8, linestyle=":", label="12 ns limit (10 mV)")
    axes.set_ylim(top=axes.get_ylim()[1] + 3)
    axes.set_xscale("log")
    ticks = [round(overdrive * 1e3) for overdrive in ramps.SWEEP_OVERDRIVES]
    axes.set_xticks(ticks, [str(tick) for tick in ticks])
    axes.set_xlabel("overdrive past the trip point (mV)")
    axes.set_ylabel("delay, worse edge (ns)")
    axes.set_title("Delay from 50 mV before the trip point, pre12 extracted,\n"
                   "code 00, make delay-sweep (tt solid, ss_hot dashed)", fontsize=8)
    axes.legend(fontsize=6, loc="upper right")
    figure.tight_layout()
    figure.savefig(target)


def offset_histogram(target, folder):
    folder = Path(folder)
    if folder.resolve() == (RUN / "offset").resolve():
        source = "signoff run"
    else:
        run = folder.parents[1] if folder.parent.name == "spec" else folder
        source = f"signoff sim offset, {os.path.relpath(run.resolve(), ROOT)}"
    figure, axes = plt.subplots(figsize=(4.2, 3.0), dpi=110)
    bins = range(-OFFSET_LIMIT - 1, OFFSET_LIMIT + 2)
    for corner, colour in (("tt", "C0"), ("ss_cold", "C3")):
        offsets = curves.sample_offsets(folder, corner)
        mean = sum(offsets) / len(offsets)
        sigma = (sum((value - mean) ** 2 for value in offsets) / (len(offsets) - 1)) ** 0.5
        axes.hist(offsets, bins=bins, histtype="step", color=colour, linewidth=1.2,
                  label=f"{corner}, mean {mean:.2f}, sigma {sigma:.2f} mV")
        # mean +- 3 sigma, the figure that the limit bounds
        for bound in (mean - 3 * sigma, mean + 3 * sigma):
            axes.axvline(bound, color=colour, linestyle=":", linewidth=0.8)
    for limit in (-OFFSET_LIMIT, OFFSET_LIMIT):
        axes.axvline(limit, color="0.3", linestyle="--", linewidth=0.8)
    axes.plot([], [], color="0.3", linestyle="--", linewidth=0.8, label=f"limit, +-{OFFSET_LIMIT} mV")
    axes.plot([], [], color="0.3", linestyle=":", linewidth=0.8, label="mean +- 3 sigma")
    axes.set_ylim(0, axes.get_ylim()[1] * 1.4)
    axes.set_xlim(-OFFSET_LIMIT - 2, OFFSET_LIMIT + 2)
    axes.set_xlabel("code-00 offset at vdda/2 (mV)")
    axes.set_ylabel("samples of 30")
    axes.set_title(f"Offset, 30 mismatch samples, pre12 extracted,\n{source}", fontsize=8)
    axes.legend(fontsize=6, loc="upper left")
    figure.tight_layout()
    figure.savefig(target)


def hysteresis_temperature(target, record=MODEL_HYSTERESIS):
    columns = curves.read_hysteresis_temperature(record)
    figure, axes = plt.subplots(figsize=(4.2, 3.0), dpi=110)
    for code in ("00", "01", "10", "11"):
        axes.plot(columns["temp_c"], columns[f"hys{code}_mv"], marker="o", markersize=3, label=f"code {code}")
    for limit in (25, 130):
        axes.axhline(limit, color="0.5", linestyle=":", linewidth=0.8)
    axes.text(axes.get_xlim()[1], 128, "code 11 limits ", fontsize=6, ha="right", va="top")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("hysteresis (mV)")
    source = os.path.relpath(Path(record).resolve(), ROOT)
    axes.set_title(f"Hysteresis against temperature, Verilog-A model,\n{source}", fontsize=8)
    axes.legend(fontsize=6, loc="upper left", ncol=2)
    figure.tight_layout()
    figure.savefig(target)


def iq_common_mode(target, record=IQ_SWEEP):
    points = curves.read_iq_sweep(record, CORNERS)
    figure, axes = plt.subplots(figsize=(4.2, 3.0), dpi=110)
    for corner in CORNERS:
        modes, currents = zip(*points[corner])
        axes.plot(modes, currents, marker="o", markersize=2.5, label=corner)
    axes.axhline(500, color="0.5", linestyle=":", linewidth=0.8, label="500 uA limit (tt, vdda/2)")
    axes.set_xlabel("input common mode (V)")
    axes.set_ylabel("supply current (uA)")
    source = os.path.relpath(Path(record).resolve(), ROOT)
    axes.set_title(f"Supply current, code 00, pre12 extracted,\n{source}", fontsize=8)
    axes.legend(fontsize=6, loc="upper center", ncol=3)
    axes.set_ylim(top=axes.get_ylim()[1] + 60)
    figure.tight_layout()
    figure.savefig(target)


PLOTS = {
    "hysteresis-codes": lambda args: hysteresis_codes(ROOT / "doc/hysteresis_codes.png"),
    "delay-steps": lambda args: delay_steps(ROOT / "doc/delay_steps.png"),
    "delay-overdrive": lambda args: delay_overdrive(ROOT / "doc/delay_overdrive.png", args.sweep),
    "offset-histogram": lambda args: offset_histogram(ROOT / "doc/offset_histogram.png", args.offset_run),
    "hysteresis-temperature": lambda args: hysteresis_temperature(
        ROOT / "doc/hysteresis_temperature.png", args.model_record),
    "iq-common-mode": lambda args: iq_common_mode(ROOT / "doc/iq_common_mode.png", args.iq_sweep),
}
DEFAULT = tuple(PLOTS)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", nargs="+", choices=sorted(PLOTS), default=DEFAULT)
    parser.add_argument("--offset-run", type=Path, default=RUN / "offset",
                        help="folder holding <corner>_sample_<n>/post.log of an offset run")
    parser.add_argument("--sweep", type=Path, default=SWEEP)
    parser.add_argument("--model-record", type=Path, default=MODEL_HYSTERESIS)
    parser.add_argument("--iq-sweep", type=Path, default=IQ_SWEEP)
    arguments = parser.parse_args()
    try:
        for name in arguments.only:
            PLOTS[name](arguments)
    except measure.MeasureError as error:
        raise SystemExit(f"plots: {error}")
