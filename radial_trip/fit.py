"""Fit of the Verilog-A model's parameters to the transistor benches, and its delay error."""

import math

import numpy as np

from radial_trip.measure import MeasureError, crossings

# Only the part of the response within this factor of the DC gain is fitted. Further
# out the chain's third and fourth poles (o1, o3) bend the phase and the two-pole model
# has nothing to match them with.
FIT_DEPTH = 10.0

# parameters of the model card, in the order written
PARAMETERS = ("gain", "pole1", "pole2", "slew", "offset", "hys00", "hys01", "hys10", "hys11",
              "swing", "tout", "iq", "istandby")


class FitError(MeasureError):
    """A response or record that gives no sound parameter."""


def _finite(values, name, least=2):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise FitError(f"{name} needs a 1-D array of at least {least} points")
    if not np.all(np.isfinite(values)):
        raise FitError(f"{name} holds a non-finite value")
    return values


def _series(time, value, least):
    """A record of one value against increasing time."""
    time = _finite(time, "time", least)
    value = _finite(value, "value", least)
    if time.shape != value.shape:
        raise FitError("time and value differ in length")
    if np.any(np.diff(time) <= 0):
        raise FitError("time does not increase")
    return time, value


def _search(freq, logged, firsts, seconds):
    """Best (pole1, pole2) of two grids, pole1 <= pole2, by the complex log error.

    logged is the log of the response over its DC gain."""
    first, second = np.meshgrid(firsts, seconds, indexing="ij")
    shape = -np.log1p(1j * freq[None, None, :] / first[..., None]) \
            - np.log1p(1j * freq[None, None, :] / second[..., None])
    error = np.sum(np.abs(logged[None, None, :] - shape) ** 2, axis=2)
    error[first > second] = np.inf
    index = np.unravel_index(np.argmin(error), error.shape)
    return first[index], second[index]


def two_poles(freq, real, imag):
    """DC gain and two real poles (Hz) of a low-pass response given as real and imaginary parts."""
    freq = _finite(freq, "frequency", 5)
    real = _finite(real, "real part", 5)
    imag = _finite(imag, "imaginary part", 5)
    if not (freq.shape == real.shape == imag.shape):
        raise FitError("frequency, real and imaginary parts differ in length")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise FitError("frequency must be positive and increasing")
    response = real + 1j * imag

    # DC gain from the lowest frequency, which must be flat and in phase
    start = response[0]
    if abs(start) <= 1:
        raise FitError(f"gain {abs(start):.4g} at {freq[0]:.4g} Hz is no amplifier's")
    if start.real <= 0 or abs(np.angle(start)) > math.radians(20):
        raise FitError(f"the response starts at {math.degrees(np.angle(start)):.1f} degrees, "
                       "not in phase (inverted or swapped inputs)")
    keep = np.abs(response) >= abs(start) / FIT_DEPTH
    if np.count_nonzero(keep) < 5 or keep[-1]:
        raise FitError("the response does not fall by a decade within the swept range")
    gain = float(abs(start))
    freq, response = freq[keep], response[keep]
    logged = np.log(response / gain)
    logged = logged.real + 1j * np.unwrap(logged.imag)

    # a coarse grid over the swept range, then finer ones about each pole
    grid = np.logspace(math.log10(freq[0] / 10), math.log10(freq[-1] * 100), 121)
    pole1, pole2 = _search(freq, logged, grid, grid)
    step = grid[1] / grid[0]
    for _ in range(4):
        near = step ** np.linspace(-1, 1, 41)
        pole1, pole2 = _search(freq, logged, pole1 * near, pole2 * near)
        step = step ** (1 / 10)
    return gain, float(pole1), float(pole2)


def edge_rate(time, value, rising):
    """Largest rate of change (V/s, positive) of one edge, which must move the stated way."""
    time, value = _series(time, value, 3)
    moved = value[-1] - value[0]
    if (moved > 0) != rising or moved == 0:
        raise FitError(f"the {'rising' if rising else 'falling'} edge moves by {moved:.4g} V")
    slope = np.diff(value) / np.diff(time)
    return float(np.max(slope) if rising else -np.min(slope))


def decision_time(time, chain, out, threshold, rising):
    """Time from the chain's output crossing zero to out crossing threshold, on one edge."""
    time = _finite(time, "time", 3)
    chain = _finite(chain, "chain", 3)
    out = _finite(out, "out", 3)
    edge = "rise" if rising else "fall"
    starts = crossings(time, chain, 0.0, edge)
    if starts.size == 0:
        raise FitError(f"the chain's output does not {edge} through zero")
    ends = crossings(time, out, threshold, edge)
    ends = ends[ends >= starts[0]]
    if ends.size == 0:
        raise FitError(f"out does not {edge} through {threshold:.4g} after the chain")
    return float(ends[0] - starts[0])


def supply_current(figures, name):
    """A supply current (A) printed by an operating-point deck, which must be positive."""
    if name not in figures:
        raise FitError(f"the run printed no {name}")
    value = float(figures[name])
    if not math.isfinite(value) or value <= 0:
        raise FitError(f"{name} is {value}, not a positive current")
    return value


def samples_above(time, value, level, start, stop, step):
    """Samples of value above level on a grid of the given step from start to stop."""
    time, value = _series(time, value, 2)
    if not (step > 0 and stop > start):
        raise FitError(f"no grid from {start:.6g} to {stop:.6g} in steps of {step:.6g}")
    if time[0] > start or time[-1] < stop:
        raise FitError(f"the record from {time[0]:.6g} to {time[-1]:.6g} does not cover "
                       f"{start:.6g} to {stop:.6g} (truncated run)")
    grid = start + step * np.arange(int(math.floor((stop - start) / step + 1e-9)) + 1)
    return int(np.count_nonzero(np.interp(grid, time, value) > level))


def delay_error(model, transistor):
    """Larger of the edges' |t_model - t_transistor| / t_transistor, in percent."""
    errors = []
    for edge in ("rise", "fall"):
        if edge not in model or edge not in transistor:
            raise FitError(f"no {edge} delay of the {'model' if edge not in model else 'transistors'}")
        ours, theirs = float(model[edge]), float(transistor[edge])
        if not (math.isfinite(ours) and math.isfinite(theirs)) or ours <= 0 or theirs <= 0:
            raise FitError(f"{edge} delays must be positive and finite "
                           f"(model {ours}, transistors {theirs})")
        errors.append(abs(ours - theirs) / theirs * 100)
    return max(errors)


def model_card(name, values):
    """A .model line of radial_trip_model with every fitted parameter."""
    missing = [key for key in PARAMETERS if key not in values]
    if missing:
        raise FitError(f"no fitted {', '.join(missing)}")
    for key in PARAMETERS:
        if not math.isfinite(float(values[key])):
            raise FitError(f"fitted {key} is {values[key]}")
    words = " ".join(f"{key}={float(values[key]):.6g}" for key in PARAMETERS)
    return f".model {name} radial_trip_model {words}"
