#!/usr/bin/env python3
"""Model bench: block runs on the transistors, fit, then the delay, code and enable decks on the model."""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import post_ramps  # noqa: E402
import ramps  # noqa: E402
from radial_trip import fit, measure  # noqa: E402

BENCHES = ROOT / "benches"
TOP = ROOT / "circuits" / "radial_trip.spice"
SOURCE = ROOT / "model" / "radial_trip.va"
CARD = "radial_trip_fit"
DUT = "xdut vdda 0 vddl ibias inp inn hyst1 hyst0 swap en out radial_trip"

# the chain's large steps, and the output stage's own sweep
STEP_RISE = (200e-9, 350e-9)
STEP_FALL = (350e-9, 500e-9)
PLATEAU = 50e-9
SWEEP_UP = (0.2e-6, 2.2e-6)
SWEEP_DOWN = (2.2e-6, 4.2e-6)

# the enable deck's spells, each starting once en's edge has passed, and its sample grid
ENABLED = ((0.1e-6, 0.5e-6), (1.6e-6, 2e-6))
DISABLED = (0.505e-6, 1.495e-6)
GRID = 1e-9


def fail(message):
    raise SystemExit(f"model: {message}")


def write_deck(name, source, header, netlist, card=None, osdi=None, params=""):
    """A bench deck with the run's models and cells, on the transistors or on the model."""
    lines = (BENCHES / source).read_text().splitlines()
    text = [lines[0], f".include {header}", f".include {netlist}"]
    if card is None:
        text.append(f".include {TOP}")
    if params:
        text.append(f".param {params}")
    for line in lines[1:]:
        words = line.split()
        if words[:1] == [".include"]:
            target = words[1].strip("'\"")
            if target.endswith("radial_trip.spice"):
                continue
            line = f".include {(BENCHES / target).resolve()}"
        elif card is not None and line.strip() == DUT:
            line = f"ndut vdda 0 vddl ibias inp inn hyst1 hyst0 swap en out {CARD}\n{card}"
        elif osdi is not None and line.strip().lower() == ".control":
            readback = " ".join(f"@{CARD}[{key}]" for key in fit.PARAMETERS)
            line = f".control\npre_osdi {osdi}\nprint {readback}"
        text.append(line)
    if card is not None and not any(line.startswith("ndut ") for line in text):
        fail(f"{source} has no line '{DUT}' to put the model in")
    path = Path(os.environ["SIGNOFF_DIR"]) / name
    path.write_text("\n".join(text) + "\n")
    return path


def simulate(deck):
    folder = deck.parent
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{deck.stem}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.I)]
    if result.returncode != 0 or errors:
        fail(f"ngspice failed on {deck.name} ({result.returncode}): "
             f"{'; '.join(errors[:3]) or 'see ' + deck.stem + '.log'}")
    return log


def check_card(log, card):
    """Every parameter of the loaded model as on the card; ngspice ignores unknown names."""
    loaded = {}
    for line in log.splitlines():
        match = re.match(rf"\s*@{CARD}\[(\w+)\]\s*=\s*(\S+)", line)
        if match:
            loaded[match.group(1)] = float(match.group(2))
    for key in fit.PARAMETERS:
        wanted = float(card.split(f" {key}=")[1].split()[0])
        if key not in loaded:
            fail(f"the loaded model does not report {key}")
        if abs(loaded[key] - wanted) > 1e-5 * abs(wanted):
            fail(f"the loaded model has {key} = {loaded[key]:.6g}, the card {wanted:.6g}")


def chain_figures(folder, threshold):
    """Gain, poles, slew, swing and decision time of the chain."""
    figures = {}
    response = measure.read_table(folder / "chain_ac.txt", ["response_re", "response_im"])
    figures["gain"], figures["pole1"], figures["pole2"] = fit.two_poles(
        response["frequency"], response["response_re"], response["response_im"])

    table = measure.read_table(folder / "chain_tran.txt", ["v(d)", "o3d", "v(out)"])
    rates, swings, decisions = [], [], []
    for (start, stop), rising in ((STEP_RISE, True), (STEP_FALL, False)):
        step = measure.window(table, start, stop)
        rates.append(fit.edge_rate(step["time"], step["o3d"], rising))
        settled = step["time"] > stop - PLATEAU
        swings.append(abs(float(np.median(step["o3d"][settled]))))
        decisions.append(fit.decision_time(step["time"], step["o3d"], step["v(out)"], threshold,
                                           rising))
    figures["slew"] = min(rates)
    figures["swing"] = min(swings)
    figures["tout"] = float(np.mean(decisions))

    common = measure.read_figures(folder / "chain.log").get("o3_cm_v")
    if common is None:
        raise measure.MeasureError("the chain run printed no o3_cm_v")
    figures["o3_cm"] = common
    return figures


def outstage_loop(folder, threshold):
    """Width of the output stage's own loop at its input."""
    table = measure.read_table(folder / "outstage.txt", ["v(od)", "v(out)"])
    up = measure.window(table, *SWEEP_UP)
    down = measure.window(table, *SWEEP_DOWN)
    upper = measure.trip_point(up["v(od)"], up["v(out)"], threshold, "rise")
    lower = measure.trip_point(down["v(od)"], down["v(out)"], threshold, "fall")
    width, _ = measure.loop(upper, lower)
    return width


def delay_figures(folder, threshold):
    """Trip points and step delays of the delay deck's one case."""
    table = measure.read_table(folder / "ramps.txt", ["v(d)", "v(out)"])
    case = ramps.DECKS["delay"][1][0]
    timing = ramps.bench_schedule("delay")[0]
    if table["time"][-1] < timing.end:
        raise measure.MeasureError("the delay record ends before its steps (truncated run)")
    upper, lower = post_ramps.fine_trips(table, timing, threshold)
    delays = {}
    for edge, (delay, _) in post_ramps.steps(table, case, timing, (upper, lower), threshold)[0].items():
        if delay is None:
            raise measure.MeasureError(f"out does not {edge} after the {edge} step")
        delays[edge] = delay
    width, centre = measure.loop(upper, lower)
    return width, centre, delays


def code_widths(folder, threshold):
    """Hysteresis of codes 01, 10 and 11 from the codes deck."""
    table = measure.read_table(folder / "ramps.txt", ["v(d)", "v(out)"])
    timings = ramps.bench_schedule("model_codes")
    if table["time"][-1] < timings[-1].end:
        raise measure.MeasureError("the codes record ends before its last case (truncated run)")
    widths = {}
    for case, timing in zip(ramps.DECKS["model_codes"][1], timings):
        width, _ = measure.loop(*post_ramps.fine_trips(table, timing, threshold))
        widths[f"hys{case.code:02b}"] = width
    return widths


def quiescent_current(folder):
    """The core's own draw from vdda in the iq bench's worst state, the bench source taken
    out (A)."""
    return fit.supply_current(measure.read_figures(folder / f"{folder.name}.log"),
                              "iq_core_ua") * 1e-6


def standby_current(folder):
    """The standby bench's own figure, the core's draw from vdda and vddl with en low and
    the bias source off (A)."""
    return fit.supply_current(measure.read_figures(folder / f"{folder.name}.log"),
                              "standby_ua") * 1e-6


def enable_check(folder, threshold, values):
    """Samples of out above vdda/2 while en is low; the model's supply current against the card."""
    table = measure.read_table(folder / "model_enable.txt", ["v(out)", "supply"])
    time, out = table["time"], table["v(out)"]

    # A model stuck low would pass the count, so out must also rise while enabled.
    for start, stop in ENABLED:
        if fit.samples_above(time, out, threshold, start, stop, GRID) == 0:
            raise measure.MeasureError(f"out stays low with en high from {start * 1e6:g} to "
                                       f"{stop * 1e6:g} us")
    high = fit.samples_above(time, out, threshold, *DISABLED, GRID)

    for (start, stop), key in ((ENABLED[0], "iq"), (DISABLED, "istandby")):
        drawn = float(np.median(measure.window(table, start, stop)["supply"]))
        if abs(drawn - values[key]) > 0.01 * values[key]:
            raise measure.MeasureError(f"the model draws {drawn:.4g} A from vdda from "
                                       f"{start * 1e6:g} to {stop * 1e6:g} us, the card's "
                                       f"{key} is {values[key]:.4g} A")
    return high


def run(name, source, header, netlist, card=None, osdi=None, params=""):
    folder = Path(os.environ["SIGNOFF_DIR"]) / name
    folder.mkdir(exist_ok=True)
    deck = write_deck(f"{name}/{name}.sp", source, header, netlist, card, osdi, params)
    log = simulate(deck)
    if card is not None:
        check_card(log, card)
    return folder


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    threshold = float(os.environ["SIGNOFF_VDD"]) / 2

    # block runs on the transistors
    chain = chain_figures(run("chain", "model_chain.sp", header, netlist), threshold)
    loop = outstage_loop(run("outstage", "model_outstage.sp", header, netlist,
                             params=f"o3cm={chain['o3_cm']:.6g}"), threshold)
    hys00, offset, transistor_delays = delay_figures(run("delay", "delay.sp", header, netlist),
                                                     threshold)
    widths = code_widths(run("codes", "model_codes.sp", header, netlist), threshold)
    iq = quiescent_current(run("iq", "iq.sp", header, netlist))
    istandby = standby_current(run("standby", "standby.sp", header, netlist))
    print(f"outstage_loop_mv = {loop * 1e3:.4f}")

    # fit and compile
    values = {key: chain[key] for key in ("gain", "pole1", "pole2", "slew", "swing", "tout")}
    values.update(offset=offset, hys00=hys00, iq=iq, istandby=istandby, **widths)
    card = fit.model_card(CARD, values)
    (run_dir / "radial_trip_fit.lib").write_text(card + "\n")
    osdi = run_dir / "radial_trip.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], capture_output=True,
                            text=True)
    (run_dir / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not osdi.is_file():
        fail(f"openvaf failed ({result.returncode}), see openvaf.log")

    # the same decks on the model
    model_hys00, _, model_delays = delay_figures(
        run("model_delay", "delay.sp", header, netlist, card, osdi), threshold)
    model_widths = code_widths(run("model_codes", "model_codes.sp", header, netlist, card, osdi),
                               threshold)
    out_high = enable_check(run("model_enable", "model_enable.sp", header, netlist, card, osdi),
                            threshold, values)

    print(f"gain = {values['gain']:.4f}")
    print(f"pole1_mhz = {values['pole1'] * 1e-6:.4f}")
    print(f"pole2_mhz = {values['pole2'] * 1e-6:.4f}")
    print(f"slew_v_per_us = {values['slew'] * 1e-6:.4f}")
    print(f"swing_v = {values['swing']:.4f}")
    print(f"tout_ns = {values['tout'] * 1e9:.4f}")
    print(f"offset_mv = {offset * 1e3:.4f}")
    print(f"iq_ua = {iq * 1e6:.4f}")
    print(f"istandby_na = {istandby * 1e9:.4g}")
    for code in ("00", "01", "10", "11"):
        print(f"fit_hys{code}_mv = {values['hys' + code] * 1e3:.4f}")
    print(f"hys00_mv = {model_hys00 * 1e3:.4f}")
    for code in ("01", "10", "11"):
        print(f"hys{code}_mv = {model_widths['hys' + code] * 1e3:.4f}")
    for edge in ("rise", "fall"):
        print(f"tpd_{edge}_ns = {transistor_delays[edge] * 1e9:.4f}")
        print(f"model_tpd_{edge}_ns = {model_delays[edge] * 1e9:.4f}")
    print(f"delay_error_pct = {fit.delay_error(model_delays, transistor_delays):.4f}")
    print(f"model_out_high_samples = {out_high}")
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        fail(str(error))
