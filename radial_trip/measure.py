"""Waveform and log extractors for the Radial-trip benches."""

import math
import os
import re

import numpy as np

DIRECTIONS = ("rise", "fall", "either")

# A ramp may step back by this fraction of its span before it counts as
# non-monotonic. It absorbs the rounding of printed values (9 digits in wrdata).
RAMP_TOLERANCE = 1e-4

_FIGURE = re.compile(
    r"^\s*([^\s=]+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)"
)


class MeasureError(Exception):
    """A waveform, log or extracted figure that cannot be measured."""


def _parse_float(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def read_table(path, columns=None):
    """Read a wrdata file (wr_singlescale, wr_vecnames) into arrays keyed by column name."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: waveform file not found")
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = [(number, line.split()) for number, line in enumerate(handle, 1)]
    except OSError as error:
        raise MeasureError(f"{path}: cannot read waveform file ({error.strerror})") from error
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: waveform file is empty")

    # header
    names = lines[0][1]
    if all(_parse_float(name) is not None for name in names):
        raise MeasureError(
            f"{path}: first line holds numbers, not column names (set wr_vecnames)"
        )
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise MeasureError(
            f"{path}: repeated column {', '.join(duplicates)} (set wr_singlescale)"
        )

    # rows
    rows = []
    numbers = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}, line {number}: {len(fields)} values where the header "
                f"names {len(names)} columns (truncated or garbled record)"
            )
        values = [_parse_float(field) for field in fields]
        if None in values:
            bad = fields[values.index(None)]
            raise MeasureError(
                f"{path}, line {number}: '{bad}' is not a finite number (garbled record)"
            )
        rows.append(values)
        numbers.append(number)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least 2 are needed")
    data = np.array(rows, dtype=float)

    # scale
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(
            f"{path}, line {numbers[row]}: {names[0]} does not increase "
            f"({data[row - 1, 0]:.9g} then {data[row, 0]:.9g}), truncated or spliced record"
        )

    # column selection
    table = {name: data[:, index] for index, name in enumerate(names)}
    if columns is None:
        return table
    if isinstance(columns, str):
        columns = [columns]
    lowered = {name.lower(): name for name in names}
    selected = {names[0]: table[names[0]]}
    for column in columns:
        name = column if column in table else lowered.get(column.lower())
        if name is None:
            raise MeasureError(
                f"{path}: no column '{column}' (columns are {', '.join(names)})"
            )
        selected[column] = table[name]
    return selected


def window(table, start, stop):
    """Rows of a read_table result whose scale lies from start to stop, both included."""
    if "time" not in table:
        raise MeasureError("the table has no time column")
    if not stop > start:
        raise MeasureError(f"window from {start:.6g} to {stop:.6g} is empty")
    keep = (table["time"] >= start) & (table["time"] <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(
            f"the record holds {np.count_nonzero(keep)} points from {start:.6g} to {stop:.6g} "
            "(truncated run or wrong schedule)"
        )
    return {name: values[keep] for name, values in table.items()}


def read_figures(path):
    """Collect the `name = number` lines of a simulator log; the last value of a name wins."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: log file not found")
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = handle.readlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read log file ({error.strerror})") from error

    figures = {}
    for line in lines:
        match = _FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def _pair(a, b, a_name, b_name):
    a = np.asarray(a, dtype=float)
    b = np.asarray(b, dtype=float)
    if a.ndim != 1 or b.ndim != 1 or a.shape != b.shape:
        raise MeasureError(
            f"{a_name} and {b_name} must be 1-D arrays of one length "
            f"(got shapes {a.shape} and {b.shape})"
        )
    if a.size < 2:
        raise MeasureError(f"{a_name} and {b_name} need at least 2 points")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise MeasureError(f"{a_name} or {b_name} holds a non-finite value")
    return a, b


def _check_direction(direction, allowed=DIRECTIONS):
    if direction not in allowed:
        raise MeasureError(
            f"direction '{direction}' is not one of {', '.join(allowed)}"
        )


def crossings(t, v, level, direction="either"):
    """Linearly interpolated values of t where v crosses level in the given direction."""
    _check_direction(direction)
    t, v = _pair(t, v, "scale", "signal")
    offset = v - level
    sign = np.sign(offset)

    # A run of samples exactly at the level is not a crossing by itself. We
    # compare the signs on either side of it and place the crossing where the
    # run begins.
    nonzero = np.flatnonzero(sign)
    if nonzero.size < 2:
        return np.empty(0)
    before = nonzero[:-1]
    after = nonzero[1:]
    changed = sign[before] != sign[after]
    if direction == "rise":
        changed &= sign[after] > 0
    elif direction == "fall":
        changed &= sign[after] < 0
    before = before[changed]
    after = after[changed]

    adjacent = after == before + 1
    times = t[before + 1]
    i = before[adjacent]
    j = after[adjacent]
    fraction = -offset[i] / (offset[j] - offset[i])
    times[adjacent] = t[i] + fraction * (t[j] - t[i])
    return times


def _check_ramp(x, rising, name):
    span = float(np.max(x) - np.min(x))
    if span <= 0:
        raise MeasureError(f"{name} does not ramp (constant at {x[0]:.6g})")
    steps = np.diff(x) if rising else -np.diff(x)
    if np.any(steps < -RAMP_TOLERANCE * span):
        row = int(np.argmax(steps < -RAMP_TOLERANCE * span))
        way = "rising" if rising else "falling"
        raise MeasureError(
            f"{name} is not a {way} ramp (turns back at point {row + 1}, "
            f"{x[row]:.6g} to {x[row + 1]:.6g})"
        )


def _half_crossing(rises, falls, edge, threshold, what):
    count = rises.size + falls.size
    if count == 0:
        raise MeasureError(f"out does not cross {threshold:.6g} {what}")
    if count > 1:
        raise MeasureError(
            f"out crosses {threshold:.6g} {count} times {what} (chatter)"
        )
    found = rises if edge == "rise" else falls
    if found.size == 0:
        raise MeasureError(f"out crosses {threshold:.6g} {what}, but does not {edge}")
    return float(found[0])


def trip_points(x, out, threshold):
    """Upper and lower trip points of x from one triangle ramp (up, then down)."""
    x, out = _pair(x, out, "x", "out")
    peak = int(np.argmax(x))
    if peak == 0 or peak == x.size - 1:
        where = "start" if peak == 0 else "end"
        raise MeasureError(
            f"x is not a rising-then-falling ramp (its maximum is at the {where} of the record)"
        )
    _check_ramp(x[: peak + 1], True, "first half of x")
    _check_ramp(x[peak:], False, "second half of x")

    # Crossings are found in sample-index space, so one that lands on the
    # peak sample is counted once, in the rising half.
    index = np.arange(x.size, dtype=float)
    rises = crossings(index, out, threshold, "rise")
    falls = crossings(index, out, threshold, "fall")
    upper = _half_crossing(
        rises[rises <= peak], falls[falls <= peak], "rise", threshold, "while x rises"
    )
    lower = _half_crossing(
        rises[rises > peak], falls[falls > peak], "fall", threshold, "while x falls"
    )
    return float(np.interp(upper, index, x)), float(np.interp(lower, index, x))


def trip_point(x, out, threshold, edge):
    """Trip point of x on a monotonic ramp, where out crosses threshold on the given edge."""
    _check_direction(edge, ("rise", "fall"))
    x, out = _pair(x, out, "x", "out")
    _check_ramp(x, x[-1] > x[0], "x")

    index = np.arange(x.size, dtype=float)
    found = crossings(index, out, threshold, edge)
    if found.size == 0:
        raise MeasureError(f"out does not {edge} through {threshold:.6g} on the ramp")
    if found.size > 1:
        raise MeasureError(
            f"out makes {found.size} {edge} crossings of {threshold:.6g} on the ramp (chatter)"
        )

    # Earlier crossings the other way are start-up settling and are ignored,
    # but out must stay put after the trip.
    back = crossings(index, out, threshold)
    if np.any(back > found[0]):
        raise MeasureError(
            f"out crosses {threshold:.6g} back after its {edge} on the ramp (chatter)"
        )
    return float(np.interp(found[0], index, x))


def loop(upper, lower):
    """Hysteresis width and loop centre from the upper and lower trip points."""
    upper = float(upper)
    lower = float(lower)
    if not (math.isfinite(upper) and math.isfinite(lower)):
        raise MeasureError(f"trip points must be finite (upper {upper}, lower {lower})")
    if upper < lower:
        raise MeasureError(
            f"upper trip point {upper:.6g} is below lower trip point {lower:.6g} "
            "(swapped pair)"
        )
    return upper - lower, (upper + lower) / 2


def spread(widths):
    """Largest over least of loop widths, such as one code's hysteresis at each common mode."""
    widths = list(widths)
    if len(widths) < 2:
        raise MeasureError(f"{len(widths)} widths, at least 2 are needed for a spread")
    for width in widths:
        if not (isinstance(width, (int, float)) and math.isfinite(width) and width > 0):
            raise MeasureError(f"width {width!r} is not a positive finite number")
    return max(widths) / min(widths)


def propagation_delay(t, vin, vout, in_level, out_level, start=0.0, edge="either"):
    """Time from the first vin crossing at or after start to the next vout crossing."""
    _check_direction(edge)
    t, vin = _pair(t, vin, "time", "vin")
    t, vout = _pair(t, vout, "time", "vout")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")

    inputs = crossings(t, vin, in_level)
    inputs = inputs[inputs >= start]
    if inputs.size == 0:
        raise MeasureError(
            f"vin does not cross {in_level:.6g} at or after {start:.6g}"
        )
    t_in = inputs[0]

    outputs = crossings(t, vout, out_level, edge)
    outputs = outputs[outputs >= t_in]
    if outputs.size == 0:
        way = "cross" if edge == "either" else edge
        raise MeasureError(
            f"vout does not {way} through {out_level:.6g} after the input edge at {t_in:.6g}"
        )
    return float(outputs[0] - t_in)


def settling_time(t, value, reference, band, start):
    """Time from start to the last entry of value into reference +- band (relative).

    The figure is negative when value was last outside the band before start, and a value
    that ends the record outside the band raises.
    """
    t, value = _pair(t, value, "time", "value")
    reference = float(reference)
    if not math.isfinite(reference) or reference == 0:
        raise MeasureError(f"settling reference must be finite and nonzero, not {reference}")
    deviation = np.abs(value / reference - 1.0) - band
    if deviation[-1] > 0:
        raise MeasureError(
            f"value ends {abs(value[-1] / reference - 1):.3g} away from its reference, "
            f"outside the {band:g} band"
        )
    outside = np.flatnonzero(deviation > 0)
    if outside.size == 0:
        return float(t[0] - start)
    last = outside[-1]
    # linear entry between the last sample outside and the first inside
    fraction = deviation[last] / (deviation[last] - deviation[last + 1])
    entry = t[last] + fraction * (t[last + 1] - t[last])
    return float(entry - start)
