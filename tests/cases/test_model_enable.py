"""The model bench's en-low check on records of an ideal model and of faulty ones."""

import math
import re

import numpy as np
import pytest

import bench_scripts
from bench_scripts import BENCHES
from radial_trip.measure import crossings

model_bench = bench_scripts.load("model.py", "model_bench")
MeasureError = model_bench.measure.MeasureError

VDD = 3.3
VDDL = 1.2
CARD = {"iq": 4.48e-4, "istandby": 3.4e-11}
NS = 1e-9


def deck_enable_spell():
    """Times where the deck's own en source falls and rises through vddl/2."""
    text = (BENCHES / "model_enable.sp").read_text()
    match = re.search(r"^ven enin 0 pwl\((.*)\)$", text, re.MULTILINE)
    tokens = match.group(1).replace("{vddl}", str(VDDL)).split()
    times = np.array([float(token.rstrip("u")) * 1e-6 for token in tokens[0::2]])
    levels = np.array([float(token) for token in tokens[1::2]])
    return tuple(crossings(times, levels, VDDL / 2))


def record(path, obeys_en=True, drives=True, supply=None, stop=2e-6):
    """A model_enable.txt of an ideal model, or one that ignores en or never drives out."""
    start, end = deck_enable_spell()
    time = np.arange(0, stop + 0.25 * NS, 0.5 * NS)
    enabled = (time < start) | (time >= end)
    input_high = (time >= 50 * NS) & (np.mod(time - 50 * NS, 200 * NS) < 100 * NS)
    out = np.where(input_high & drives & (enabled | (not obeys_en)), VDD, 0.0)
    if supply is None:
        supply = np.where(enabled, CARD["iq"], CARD["istandby"])
    lines = [" time v(en) v(out) supply"]
    lines += [f" {t:.10e} {VDDL if on else 0.0:.10e} {v:.10e} {i:.10e}"
              for t, on, v, i in zip(time, enabled, out, supply)]
    path.write_text("\n".join(lines) + "\n")
    return path.parent


def test_the_deck_keeps_en_low_over_the_counted_spell():
    start, end = deck_enable_spell()
    low_from, low_to = model_bench.DISABLED
    assert start < low_from < low_to <= end
    for spell_from, spell_to in model_bench.ENABLED:
        assert spell_to <= start or spell_from >= end + 1 * NS
    assert len(model_bench.ENABLED) == 2


def test_an_ideal_model_never_drives_out_while_disabled(tmp_path):
    folder = record(tmp_path / "model_enable.txt")
    assert model_bench.enable_check(folder, VDD / 2, CARD) == 0


def test_a_model_that_ignores_en_is_counted(tmp_path):
    folder = record(tmp_path / "model_enable.txt", obeys_en=False)
    # half of each 200 ns period over about 1 us on a 1 ns grid
    assert model_bench.enable_check(folder, VDD / 2, CARD) == pytest.approx(500, abs=10)


def test_a_model_stuck_low_fails(tmp_path):
    folder = record(tmp_path / "model_enable.txt", drives=False)
    with pytest.raises(MeasureError, match="out stays low with en high"):
        model_bench.enable_check(folder, VDD / 2, CARD)


def test_a_supply_current_off_the_card_fails(tmp_path):
    folder = record(tmp_path / "model_enable.txt", supply=np.full(4001, CARD["iq"]))
    with pytest.raises(MeasureError, match="istandby"):
        model_bench.enable_check(folder, VDD / 2, CARD)


def test_a_missing_truncated_or_garbled_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        model_bench.enable_check(tmp_path, VDD / 2, CARD)

    path = tmp_path / "model_enable.txt"
    record(path, stop=1.2e-6)
    with pytest.raises(MeasureError, match="truncated"):
        model_bench.enable_check(tmp_path, VDD / 2, CARD)

    record(path)
    lines = path.read_text().splitlines()
    lines[1500] = lines[1500].rsplit(" ", 1)[0] + f" {math.nan}"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a finite number"):
        model_bench.enable_check(tmp_path, VDD / 2, CARD)
