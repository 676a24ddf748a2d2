"""Start-up figures on tables of tail currents and levels made by hand."""

import numpy as np
import pytest

import bench_scripts

startup = bench_scripts.load("startup.py")
MeasureError = startup.measure.MeasureError

VDD = 3.3
US = 1e-6
TAILS = {"bias": [("xdut.xbias.xmn0", "sg13_hv_nmos")],
         "pre3": [("xdut.xpre3.xm1", "sg13_hv_nmos"), ("xdut.xpre3.xm2", "sg13_hv_nmos")]}


def current(path, model="sg13_hv_nmos"):
    return f"@n.{path}.n{model}[ids]"


def settle_towards(time, start, end, final):
    """Current rising from 0 at start in a straight line to final at end, then flat."""
    return final * np.clip((time - start) / (end - start), 0, 1)


def table(stop=startup.END):
    time = np.arange(0, stop + 5e-9, 10e-9)
    vdda = np.clip(time / startup.RAMP_END, 0, 1) * VDD
    vddl_up = time > startup.VDDL_END
    return {
        "time": time,
        "vdda": vdda,
        # the bias enters its band at 0.95 us, each pre3 half at 23.85 us
        current("xdut.xbias.xmn0"): settle_towards(time, 0, 1.0 * US, 10e-6),
        current("xdut.xpre3.xm1"): settle_towards(time, startup.VDDL_START, 24 * US, 30e-6),
        current("xdut.xpre3.xm2"): settle_towards(time, startup.VDDL_START, 24 * US, 30e-6),
        "out": np.where(vddl_up, vdda, 0.0),
        "xdut.c0": np.zeros_like(time),
        "xdut.c1": np.zeros_like(time),
        "xdut.s": np.zeros_like(time),
        "xdut.e": np.where(vddl_up, vdda, 0.0),
    }


def test_each_tail_from_its_own_ramp():
    figures = startup.settling(table(), TAILS)
    assert figures["settle_bias_us"] == pytest.approx(-0.05, abs=0.01)
    assert figures["settle_pre3_us"] == pytest.approx(1.85, abs=0.01)
    assert figures["settle_us"] == pytest.approx(1.85, abs=0.01)
    assert figures["tail_pre3_ua"] == pytest.approx(60)
    assert figures["stages_off_ua"] == pytest.approx(0)


def test_slow_stage_tail_reads_past_the_limit():
    record = table()
    for finger in ("xm1", "xm2"):
        record[current(f"xdut.xpre3.{finger}")] = settle_towards(
            record["time"], startup.VDDL_START, 33.5 * US, 30e-6)
    assert startup.settling(record, TAILS)["settle_us"] > 10


def test_stage_tail_that_never_turns_on():
    record = table()
    for finger in ("xm1", "xm2"):
        record[current(f"xdut.xpre3.{finger}")] = np.full_like(record["time"], 1e-9)
    with pytest.raises(MeasureError, match="never turned on"):
        startup.settling(record, TAILS)


def test_record_cut_short():
    with pytest.raises(MeasureError, match="before 34 us"):
        startup.settling(table(stop=30 * US), TAILS)


def test_states_of_a_right_start():
    assert startup.states(table()) == {"shifters_high": 0, "out_wrong_early": 0,
                                       "out_wrong_late": 0, "state_errors": 0}


def test_states_out_high_while_disabled_and_a_shifter_awake():
    record = table()
    record["out"] = record["vdda"].copy()
    record["xdut.s"] = record["vdda"].copy()
    figures = startup.states(record)
    assert figures["shifters_high"] == 1
    assert figures["out_wrong_early"] == 1
    assert figures["out_wrong_late"] == 0
    assert figures["state_errors"] == 2


def test_states_out_low_at_the_end():
    record = table()
    record["out"] = np.zeros_like(record["time"])
    assert startup.states(record)["out_wrong_late"] == 1


def test_missing_column():
    record = table()
    del record["xdut.e"]
    with pytest.raises(KeyError):
        startup.states(record)


def test_garbled_record(tmp_path):
    (tmp_path / "startup_table.txt").write_text(" time vdda out\n 0 0 0\n 1e-8 x 0\n")
    with pytest.raises(MeasureError, match="garbled"):
        startup.measure.read_table(tmp_path / "startup_table.txt")
