"""Fine-ramp trip points of the ramp benches, and the guard on the ramp's lead."""

import numpy as np
import pytest

import bench_scripts

post_ramps = bench_scripts.load("post_ramps.py")
ramps = post_ramps.ramps
measure = post_ramps.measure

VDD = 3.3


LEAD = ramps.fine_leads("offset")[0]


def fine_record(upper, lower, start=-LEAD, past=ramps.PAST):
    """Fine ramps of the offset deck's first case with an ideal comparator tripping at upper and lower."""
    timing = ramps.bench_schedule("offset")[0]
    time = np.linspace(timing.fine_up, timing.fine_end, 20001)
    rising = time < timing.fine_down
    span = np.where(rising, (time - timing.fine_up) / (timing.fine_down - ramps.MOVE - timing.fine_up),
                    (time - timing.fine_down) / (timing.fine_end - timing.fine_down))
    span = np.clip(span, 0.0, 1.0)
    drive = np.where(rising, start + span * (past - start), -start - span * (past - start))
    out = np.where(rising, drive > upper, drive > lower) * VDD
    return timing, {"time": time, "v(d)": drive, "v(out)": out}


def test_known_trip_points():
    timing, table = fine_record(0.3e-3, -0.2e-3)
    upper, lower = post_ramps.fine_trips(table, timing, VDD / 2)
    assert upper == pytest.approx(0.3e-3, abs=2e-6)
    assert lower == pytest.approx(-0.2e-3, abs=2e-6)


def test_rising_ramp_that_starts_at_its_trip_point_fails():
    timing, table = fine_record(-LEAD + 0.4e-3, -0.2e-3)
    with pytest.raises(measure.MeasureError, match="rising fine ramp starts only"):
        post_ramps.fine_trips(table, timing, VDD / 2)


def test_falling_ramp_that_starts_at_its_trip_point_fails():
    timing, table = fine_record(0.3e-3, LEAD - 0.3e-3)
    with pytest.raises(measure.MeasureError, match="falling fine ramp starts only"):
        post_ramps.fine_trips(table, timing, VDD / 2)
