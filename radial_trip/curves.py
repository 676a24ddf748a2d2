"""Readers behind the datasheet curves: the delay sweep, per-sample offsets, hysteresis against
temperature and supply current against common mode."""

import math
import os
import re

from radial_trip import measure
from radial_trip.measure import MeasureError

SWEEP_COLUMNS = ("corner", "common_mode", "overdrive_mv", "rise_ns", "fall_ns", "worse_ns")
HYSTERESIS_COLUMNS = ("temp_c", "hys00_mv", "hys01_mv", "hys10_mv", "hys11_mv")
COMMON_MODES = {"low": "0.1V", "mid": "vdda/2", "high": "vdda-0.1V"}

_EXIT = re.compile(r"^exit status (\d+)$")
_IQ_POINT = re.compile(r"^# cm_v (\S+) iq_ua (\S+)$")
_IQ_CORNER = re.compile(r"^# (\w+)$")


def overdrive_name(overdrive):
    """Figure-name part of an overdrive in volts, 2e-3 as 2mv."""
    return f"{overdrive * 1e3:g}mv"


def worse(rise, fall):
    """The slower edge's delay and its name; a tie goes to rise."""
    for value in (rise, fall):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MeasureError(f"delay {value!r} is not a positive finite number")
    return (rise, "rise") if rise >= fall else (fall, "fall")


def sweep_rows(folder, corners, places, overdrives):
    """Rows of the delay-sweep table from the post logs of one signoff sim run.

    Each row is (corner, common mode, overdrive in mV, rise ns, fall ns, worse ns).
    """
    rows = []
    for corner in corners:
        for place in places:
            if place not in COMMON_MODES:
                raise MeasureError(f"unknown common mode {place!r}")
            log = os.path.join(folder, "spec", f"delay_sweep_{place}", corner, "post.log")
            figures = measure.read_figures(log)
            for overdrive in overdrives:
                name = overdrive_name(overdrive)
                edges = []
                for edge in ("rise", "fall"):
                    key = f"tpd_{edge}_{name}_ns"
                    if key not in figures:
                        raise MeasureError(f"{log}: no {key} (failed or unfinished run)")
                    edges.append(figures[key])
                slowest, _ = worse(*edges)
                rows.append((corner, COMMON_MODES[place], overdrive * 1e3, edges[0], edges[1], slowest))
    return rows


def format_sweep(rows):
    """The delay-sweep table as aligned text, a header line first."""
    lines = [f"{SWEEP_COLUMNS[0]:<8} {SWEEP_COLUMNS[1]:<11} {SWEEP_COLUMNS[2]:>12} "
             f"{SWEEP_COLUMNS[3]:>8} {SWEEP_COLUMNS[4]:>8} {SWEEP_COLUMNS[5]:>8}"]
    for corner, mode, overdrive, rise, fall, slowest in rows:
        lines.append(f"{corner:<8} {mode:<11} {overdrive:>12g} {rise:>8.3f} {fall:>8.3f} {slowest:>8.3f}")
    return "\n".join(lines)


def _record_body(path, what, comments):
    """Numbered lines of a recorded sweep up to its exit status, which must read 0.

    Blank lines and the "made by" line are skipped, and so are lines starting with #
    where comments is true.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: {what}")
    with open(path, encoding="utf-8", errors="replace") as handle:
        lines = [line.strip() for line in handle]

    body = []
    status = None
    for number, line in enumerate(lines, 1):
        if not line or line.startswith("made by") or (comments and line.startswith("#")):
            continue
        exit_match = _EXIT.match(line)
        if exit_match:
            status = int(exit_match.group(1))
            continue
        if status is not None:
            raise MeasureError(f"{path}, line {number}: text after the exit status")
        body.append((number, line))
    if status is None:
        raise MeasureError(f"{path}: no exit status line (unfinished run)")
    if status != 0:
        raise MeasureError(f"{path}: the run that made the record ended with exit status {status}")
    return body


def read_sweep(path):
    """Rows of a recorded delay-sweep table, which must end with exit status 0.

    Lines starting with # and the "made by" line are comments.
    """
    rows = []
    header = False
    for number, line in _record_body(path, "delay-sweep table not found (run make delay-sweep)", True):
        fields = line.split()
        if not header:
            if tuple(fields) != SWEEP_COLUMNS:
                raise MeasureError(f"{path}, line {number}: header is not {' '.join(SWEEP_COLUMNS)}")
            header = True
            continue
        if len(fields) != len(SWEEP_COLUMNS):
            raise MeasureError(f"{path}, line {number}: {len(fields)} fields, 6 expected (garbled table)")
        if fields[1] not in COMMON_MODES.values():
            raise MeasureError(f"{path}, line {number}: unknown common mode {fields[1]!r}")
        try:
            values = [float(field) for field in fields[2:]]
        except ValueError as error:
            raise MeasureError(f"{path}, line {number}: {error} (garbled table)") from error
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise MeasureError(f"{path}, line {number}: a figure is not a positive finite number")
        rows.append((fields[0], fields[1], *values))

    if not rows:
        raise MeasureError(f"{path}: the table holds no rows")
    return rows


def sample_offsets(folder, corner, count=30):
    """Offset figure (offset_mv) of samples 1 to count at one corner of an offset run, in mV."""
    offsets = []
    for sample in range(1, count + 1):
        log = os.path.join(folder, f"{corner}_sample_{sample}", "post.log")
        figures = measure.read_figures(log)
        if "offset_mv" not in figures:
            raise MeasureError(f"{log}: no offset_mv (failed sample)")
        offsets.append(figures["offset_mv"])
    extra = os.path.join(folder, f"{corner}_sample_{count + 1}")
    if os.path.exists(extra):
        raise MeasureError(f"{extra}: more than {count} samples in the run")
    return offsets


def read_hysteresis_temperature(path):
    """Columns of the model's hysteresis against temperature, keyed by the header's names."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: hysteresis against temperature not found (made from the model)")
    with open(path, encoding="utf-8", errors="replace") as handle:
        lines = [(number, line.strip()) for number, line in enumerate(handle, 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    names = tuple(name.strip() for name in lines[0][1].split(","))
    if names != HYSTERESIS_COLUMNS:
        raise MeasureError(f"{path}: header is {','.join(names)}, not {','.join(HYSTERESIS_COLUMNS)}")

    columns = {name: [] for name in HYSTERESIS_COLUMNS}
    for number, line in lines[1:]:
        fields = line.split(",")
        if len(fields) != len(HYSTERESIS_COLUMNS):
            raise MeasureError(f"{path}, line {number}: {len(fields)} fields, 5 expected (garbled file)")
        for name, field in zip(HYSTERESIS_COLUMNS, fields):
            try:
                value = float(field)
            except ValueError as error:
                raise MeasureError(f"{path}, line {number}: '{field.strip()}' is not a number") from error
            if not math.isfinite(value):
                raise MeasureError(f"{path}, line {number}: '{field.strip()}' is not finite")
            columns[name].append(value)

    temperatures = columns["temp_c"]
    if len(temperatures) < 2:
        raise MeasureError(f"{path}: {len(temperatures)} rows, at least 2 are needed")
    if any(later <= earlier for earlier, later in zip(temperatures, temperatures[1:])):
        raise MeasureError(f"{path}: temp_c does not increase from row to row")
    return columns


def read_iq_sweep(path, corners):
    """Supply current against common mode from make input-sweep, as {corner: [(cm_v, iq_ua)]}.

    The record holds a "# corner" line before each corner's "# cm_v X iq_ua Y" lines and
    must end with exit status 0. Every corner asked for must be there, each with rising
    common modes.
    """
    points = {}
    corner = None
    for number, line in _record_body(path, "supply-current sweep not found (run make input-sweep)", False):
        point = _IQ_POINT.match(line)
        if point:
            if corner is None:
                raise MeasureError(f"{path}, line {number}: a point before any corner line")
            try:
                values = (float(point.group(1)), float(point.group(2)))
            except ValueError as error:
                raise MeasureError(f"{path}, line {number}: {error} (garbled record)") from error
            if not all(math.isfinite(value) for value in values) or values[1] <= 0:
                raise MeasureError(f"{path}, line {number}: a figure is not finite or the current not positive")
            points[corner].append(values)
            continue
        heading = _IQ_CORNER.match(line)
        if heading:
            corner = heading.group(1)
            if corner in points:
                raise MeasureError(f"{path}, line {number}: corner {corner} appears twice")
            points[corner] = []
            continue
        raise MeasureError(f"{path}, line {number}: unreadable line (garbled record)")

    for name in corners:
        series = points.get(name)
        if not series:
            raise MeasureError(f"{path}: no points at {name}")
        modes = [cm for cm, _ in series]
        if any(later <= earlier for earlier, later in zip(modes, modes[1:])):
            raise MeasureError(f"{path}: the common mode does not rise from point to point at {name}")
    return {name: points[name] for name in corners}
