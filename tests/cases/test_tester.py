"""Cases for the tester's offset procedure."""

import sys
from pathlib import Path

import numpy as np
import pytest

from radial_trip.measure import MeasureError, loop, trip_points
from radial_trip import tester

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import post_testmode  # noqa: E402

VDD = 3.3
MV = 1e-3
UV = 1e-6


def core_out(x, offset, hysteresis, overshoot, swap=0):
    """Core output on a triangle or rising ramp of x, with offset, hysteresis and delay."""
    # The overshoot stands for the ramp travelled during the delay. It moves
    # each trip point away from the loop centre.
    seen = -x if swap else x
    rising_seen = np.diff(seen, prepend=seen[0]) >= 0
    if swap:
        rising_seen[0] = False
    upper = offset + hysteresis / 2 + overshoot
    lower = offset - hysteresis / 2 - overshoot
    trip = np.where(rising_seen, upper, lower)

    # Linear over 4 mV about the trip, so interpolation is exact
    return VDD * np.clip(0.5 + (seen - trip) / (4 * MV), 0.0, 1.0)


def rising_ramp(low=-60 * MV, high=60 * MV, step=0.5 * MV):
    return np.arange(low, high + step / 2, step)


def triangle(low=-60 * MV, high=60 * MV, step=0.5 * MV):
    up = rising_ramp(low, high, step)
    return np.concatenate([up, up[-2::-1]])


def test_offset_formula():
    assert tester.tester_offset(7 * MV, 3 * MV) == pytest.approx(2 * MV)
    assert tester.tester_offset(3 * MV, 7 * MV) == pytest.approx(-2 * MV)
    assert tester.tester_offset(-1 * MV, -5 * MV) == pytest.approx(2 * MV)


@pytest.mark.parametrize("a, b", [(7.25 * MV, 3.0 * MV), (-4.0 * MV, 11.5 * MV), (0.0, 0.0)])
def test_swapped_polarity_flips_sign(a, b):
    assert tester.tester_offset(a, b) == -tester.tester_offset(b, a)


def test_offset_refuses_non_finite():
    with pytest.raises(MeasureError, match="finite"):
        tester.tester_offset(float("nan"), 1 * MV)


@pytest.mark.parametrize("offset", [3.1 * MV, -2.7 * MV, 0.0])
@pytest.mark.parametrize("hysteresis", [1.5 * MV, 60 * MV])
def test_tester_matches_direct_sweep(offset, hysteresis):
    overshoot = 0.8 * MV

    # direct sweep
    x = triangle()
    upper, lower = trip_points(x, core_out(x, offset, hysteresis, overshoot), VDD / 2)
    width, centre = loop(upper, lower)
    assert width == pytest.approx(hysteresis + 2 * overshoot, abs=1 * UV)
    assert centre == pytest.approx(offset, abs=1 * UV)

    # tester, swap off and on
    ramp = rising_ramp()
    rec0 = (ramp, core_out(ramp, offset, hysteresis, overshoot, swap=0))
    rec1 = (ramp, core_out(ramp, offset, hysteresis, overshoot, swap=1))
    trip0 = tester.swapped_trip(*rec0, VDD / 2, 0)
    trip1 = tester.swapped_trip(*rec1, VDD / 2, 1)
    assert trip0 == pytest.approx(offset + hysteresis / 2 + overshoot, abs=1 * UV)
    assert trip1 == pytest.approx(-offset + hysteresis / 2 + overshoot, abs=1 * UV)

    measured = tester.tester_offset_from_records(rec0, rec1, VDD / 2)
    assert measured == pytest.approx(offset, abs=1 * UV)
    assert measured == pytest.approx(centre, abs=1 * UV)

    # records handed over in the wrong order read the wrong edges
    with pytest.raises(MeasureError):
        tester.tester_offset_from_records(rec1, rec0, VDD / 2)


def test_swapped_trip_reads_inverted_output():
    ramp = rising_ramp()
    out = VDD * np.clip(0.5 + (ramp - 5 * MV) / (4 * MV), 0.0, 1.0)
    inverted = VDD - out
    assert tester.swapped_trip(ramp, out, VDD / 2, 0) == pytest.approx(5 * MV, abs=1 * UV)
    assert tester.swapped_trip(ramp, inverted, VDD / 2, 1) == pytest.approx(5 * MV, abs=1 * UV)

    with pytest.raises(MeasureError, match="does not fall"):
        tester.swapped_trip(ramp, out, VDD / 2, 1)
    with pytest.raises(MeasureError, match="does not rise"):
        tester.swapped_trip(ramp, inverted, VDD / 2, 0)


def test_swapped_trip_needs_rising_ramp_and_valid_swap():
    ramp = rising_ramp()
    out = VDD * np.clip(0.5 + (ramp - 5 * MV) / (4 * MV), 0.0, 1.0)
    with pytest.raises(MeasureError, match="rising ramp"):
        tester.swapped_trip(ramp[::-1], out[::-1], VDD / 2, 1)
    with pytest.raises(MeasureError, match="swap must be 0 or 1"):
        tester.swapped_trip(ramp, out, VDD / 2, 2)


def test_records_must_be_pairs():
    ramp = rising_ramp()
    with pytest.raises(MeasureError, match=r"\(x, out\) pair"):
        tester.tester_offset_from_records((ramp,), (ramp, ramp), VDD / 2)


def test_idle_frame_needs_a_running_clock_and_a_still_sdi():
    time = np.linspace(0, 1.6e-6, 1601)
    clock = ((time % 200e-9) < 100e-9) * 1.2
    record = {"v(clk)": clock, "v(sdi)": np.full_like(time, 1.2)}
    post_testmode.expect_idle_frame(record, 1.2, "swap0")

    stopped = dict(record, **{"v(clk)": np.where(time < 0.8e-6, clock, 0.0)})
    with pytest.raises(MeasureError, match="fewer than the 8"):
        post_testmode.expect_idle_frame(stopped, 1.2, "swap0")

    toggled = dict(record, **{"v(sdi)": np.where(time < 1e-6, 1.2, 0.0)})
    with pytest.raises(MeasureError, match="sdi changes"):
        post_testmode.expect_idle_frame(toggled, 1.2, "swap1")
