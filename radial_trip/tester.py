"""Production tester's offset procedure with the input swap."""

import math

import numpy as np

from radial_trip.measure import MeasureError, trip_point


def tester_offset(trip_swap0, trip_swap1):
    """Offset as half the difference of the rising-ramp trip points with swap off and on."""
    trip_swap0 = float(trip_swap0)
    trip_swap1 = float(trip_swap1)
    if not (math.isfinite(trip_swap0) and math.isfinite(trip_swap1)):
        raise MeasureError(
            f"trip points must be finite (swap 0 {trip_swap0}, swap 1 {trip_swap1})"
        )

    # With swap on the core sees -(inp - inn), so its rising-ramp trip sits
    # at -offset instead of +offset. Hysteresis and ramp delay shift both
    # reads the same way and drop out of the difference.
    return (trip_swap0 - trip_swap1) / 2


def swapped_trip(x, out, threshold, swap):
    """Trip point on a rising ramp of x, with out read inverted when swap is 1."""
    if swap not in (0, 1):
        raise MeasureError(f"swap must be 0 or 1, not {swap!r}")
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size < 2 or not x[-1] > x[0]:
        raise MeasureError("the tester reads trip points on a rising ramp of inp - inn")
    return trip_point(x, out, threshold, "fall" if swap else "rise")


def tester_offset_from_records(rec0, rec1, threshold):
    """Tester offset from the (x, out) records taken with swap off and on."""
    trips = []
    for swap, record in enumerate((rec0, rec1)):
        if len(record) != 2:
            raise MeasureError(f"record for swap {swap} must be an (x, out) pair")
        trips.append(swapped_trip(record[0], record[1], threshold, swap))
    return tester_offset(*trips)
