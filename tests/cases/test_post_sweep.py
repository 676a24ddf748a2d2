"""Ramp-bench posts on records made from their own decks' sources and an ideal comparator."""

import re

import numpy as np
import pytest

import bench_scripts
from bench_scripts import BENCHES

post_ramps = bench_scripts.load("post_ramps.py")
ramps = post_ramps.ramps

VDD = 3.3
UPPER, LOWER = 0.3e-3, -0.3e-3
COARSE_UP, COARSE_DOWN = 0.8e-3, -0.6e-3
RISE_TIME = 0.2e-9


def deck_sources(deck):
    """Time and value arrays of the sources that make d in a generated deck, keyed by node."""
    text = deck.read_text()
    sources = {}
    pattern = r"^v\w+ (plain|su|sd|sfu|sfd) 0 pwl\(\n((?:\+ .*\n)+)"
    for match in re.finditer(pattern, text, re.MULTILINE):
        tokens = match.group(2).replace("+", " ").replace(")", " ").split()
        values = []
        for token in tokens:
            scale = {"n": 1e-9, "m": 1e-3}.get(token[-1], 1.0)
            values.append(float(token.rstrip("nm")) * scale)
        sources[match.group(1)] = (np.array(values[0::2]), np.array(values[1::2]))
    return sources


def delay_for(overdrive):
    return 4e-9 + 20e-9 * 1e-3 / max(overdrive, 1e-3)


def record(deck, folder):
    sources = deck_sources(deck)
    timings = ramps.bench_schedule(deck.stem)
    moments = [moment for timing in timings for pair in timing.steps for moment in pair]
    grid = [np.arange(0, timings[-1].end + ramps.MOVE + 1e-9, 2e-9)]
    grid += [np.arange(moment - 2e-9, moment + 60e-9, 0.02e-9) for moment in moments]
    time = np.unique(np.round(np.concatenate(grid + [sources["plain"][0]]), 14))

    def level(node):
        return np.interp(time, *sources[node])

    drive = (level("plain") + level("su") * COARSE_UP + level("sd") * COARSE_DOWN
             + level("sfu") * UPPER + level("sfd") * LOWER)

    # ideal decisions with hysteresis, each flip late by a delay that falls with overdrive
    state = False
    flips = []
    for index, value in enumerate(drive):
        if state != (value > UPPER if not state else value > LOWER):
            state = not state
            later = np.searchsorted(time, time[index] + 20e-9)
            overdrive = abs(drive[min(later, time.size - 1)] - (UPPER if state else LOWER))
            flips.append((time[index] + delay_for(overdrive), state))
    out = np.zeros_like(time)
    for moment, high in flips:
        edge = np.clip((time - moment) / RISE_TIME, 0, 1)
        out = np.where(time >= moment, VDD * (edge if high else 1 - edge), out)

    lines = [" time v(d) v(out)"]
    lines += [f" {t:.15e} {d:.9e} {o:.9e}" for t, d, o in zip(time, drive, out)]
    (folder / "ramps.txt").write_text("\n".join(lines) + "\n")


def run_post(bench, folder, monkeypatch, capsys):
    """Figures that the post prints for an ideal comparator's record of the bench's deck."""
    record(BENCHES / f"{bench}.sp", folder)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    post_ramps.main(bench)
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


@pytest.mark.parametrize("bench", ["delay_sweep_mid", "delay_sweep_low"])
def test_sweep_post_finds_each_delay(tmp_path, monkeypatch, capsys, bench):
    printed = run_post(bench, tmp_path, monkeypatch, capsys)

    assert float(printed["trip_up_mv"]) == pytest.approx(UPPER * 1e3, abs=0.06)
    assert float(printed["trip_down_mv"]) == pytest.approx(LOWER * 1e3, abs=0.06)
    for overdrive in ramps.SWEEP_OVERDRIVES:
        name = f"{overdrive * 1e3:g}mv"
        expected = delay_for(overdrive) * 1e9
        rise = float(printed[f"tpd_rise_{name}_ns"])
        fall = float(printed[f"tpd_fall_{name}_ns"])
        assert rise == pytest.approx(expected, abs=0.3)
        assert fall == pytest.approx(expected, abs=0.3)
        assert float(printed[f"tpd_{name}_ns"]) == max(rise, fall)


def test_sweep_post_fails_where_out_never_falls(tmp_path, monkeypatch):
    bench = "delay_sweep_mid"
    record(BENCHES / f"{bench}.sp", tmp_path)
    path = tmp_path / "ramps.txt"
    lines = path.read_text().splitlines()
    last_fall = ramps.bench_schedule(bench)[0].steps[-1][1]
    kept = [lines[0]]
    for line in lines[1:]:
        t, d, o = line.split()
        if float(t) > last_fall:
            o = f"{VDD:.9e}"
        kept.append(f" {t} {d} {o}")
    path.write_text("\n".join(kept) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    last = f"{ramps.SWEEP_OVERDRIVES[-1] * 1e3:g}mv"
    with pytest.raises(post_ramps.measure.MeasureError, match=f"does not fall after the {last}"):
        post_ramps.main(bench)


def test_delay_deck_keeps_its_single_step():
    timing = ramps.bench_schedule("delay")[0]
    assert len(timing.steps) == 1
    assert len(ramps.bench_schedule("delay_sweep_high")[0].steps) == len(ramps.SWEEP_OVERDRIVES)


def test_delay_post_keeps_its_figures(tmp_path, monkeypatch, capsys):
    printed = run_post("delay", tmp_path, monkeypatch, capsys)
    assert set(printed) == {"trip_up_mv", "trip_down_mv", "tpd_rise_ns", "tpd_fall_ns", "tpd_ns"}
    assert float(printed["tpd_ns"]) == pytest.approx(delay_for(10e-3) * 1e9, abs=0.3)


def test_offset_post_reads_each_common_mode(tmp_path, monkeypatch, capsys):
    printed = run_post("offset", tmp_path, monkeypatch, capsys)

    assert set(printed) == {"hys00_mv", "centre00_mv", "offset_mv", "hys00_low_mv", "offset_low_mv",
                            "hys00_high_mv", "offset_high_mv"}
    for name in ("offset_mv", "offset_low_mv", "offset_high_mv"):
        assert float(printed[name]) == pytest.approx((UPPER + LOWER) / 2 * 1e3, abs=0.01)
    # the ideal comparator's own delay (up to 24 ns, and up to one 2 ns step of the record
    # before it sees the crossing) widens each loop by twice that time at the fine ramps' rate
    timing = ramps.bench_schedule("offset")[0]
    rate = (ramps.fine_leads("offset")[0] + ramps.PAST) / (timing.fine_down - ramps.MOVE - timing.fine_up)
    widest = 2 * (delay_for(1e-3) + 2e-9) * rate
    for name in ("hys00_mv", "hys00_low_mv", "hys00_high_mv"):
        widening = float(printed[name]) - (UPPER - LOWER) * 1e3
        assert 0 <= widening <= widest * 1e3 + 0.01


def test_offset_deck_starts_at_vdda_half_and_visits_every_common_mode():
    cases = ramps.DECKS["offset"][1]
    assert [case.place for case in cases] == ["mid", "low", "high"]
    assert all(case.code == 0 for case in cases)
    assert ramps.bench_schedule("offset")[0].start == ramps.POWER_ON["offset"]


def test_hyst_mid_post_reads_both_codes(tmp_path, monkeypatch, capsys):
    printed = run_post("hyst_mid", tmp_path, monkeypatch, capsys)

    assert set(printed) == {"hys00_mv", "centre00_mv", "hys11_mv", "centre11_mv"}
    for code in ("00", "11"):
        assert float(printed[f"centre{code}_mv"]) == pytest.approx((UPPER + LOWER) / 2 * 1e3, abs=0.01)
        assert float(printed[f"hys{code}_mv"]) == pytest.approx((UPPER - LOWER) * 1e3, abs=0.2)


def test_hyst_mid_code_00_loop_keeps_its_own_time():
    zero, eleven = ramps.bench_schedule("hyst_mid")
    assert (zero.fine_up - ramps.MOVE - zero.coarse) == pytest.approx(ramps.PACE["hyst_mid"][0][0])
    assert (eleven.fine_up - ramps.MOVE - eleven.coarse) == pytest.approx(ramps.COARSE)
    # a single coarse time still applies to every code
    case = ramps.Case("mid", 0)
    assert ramps.coarse_time(case, 3e-6) == 3e-6
    assert ramps.coarse_time(case) == ramps.COARSE_TIME[0]
    assert ramps.coarse_time(ramps.Case("mid", 2), {0: 2e-6}) == ramps.COARSE


def test_function_clock_is_fast_through_reset_and_steps_only():
    timings = ramps.bench_schedule("function")
    stop = timings[-1].end + ramps.MOVE
    edges = np.array(ramps.clock_edges(timings, stop))
    assert np.all(np.diff(edges) > 0)
    fast = [(0.0, timings[0].coarse)] + [(timing.fine_end, timing.end) for timing in timings]
    for begin, end in fast:
        inside = edges[(edges >= begin) & (edges < end)]
        assert np.allclose(np.diff(inside), ramps.CLOCK)
        assert inside[0] - begin <= ramps.CLOCK
    slow = edges[~np.any([(edges >= begin) & (edges < end) for begin, end in fast], axis=0)]
    assert slow.size
    assert np.all(np.diff(edges) <= ramps.SLOW_CLOCK + 1e-15)


def test_function_reset_ends_before_the_first_clock_edge():
    timings = ramps.bench_schedule("function")
    first = ramps.clock_edges(timings, timings[-1].end + ramps.MOVE)[0]
    assert ramps.RESET_END + ramps.CLOCK_EDGE < first
