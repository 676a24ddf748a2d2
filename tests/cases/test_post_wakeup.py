"""Wake-up post on records of an ideal comparator that starts deciding some time after en."""

import numpy as np
import pytest

import bench_scripts

post_wakeup = bench_scripts.load("post_wakeup.py")
write_record = bench_scripts.write_record
MeasureError = post_wakeup.measure.MeasureError

VDD = 3.3
VDDL = 1.2
EN_AT = 300e-9
STEP = 0.05e-9


def square(time):
    """+-10 mV at 10 MHz with its first edge at 25 ns, as in the deck."""
    return np.where(((time - 25e-9) % 100e-9) < 50e-9, 10e-3, -10e-3) * (time >= 25e-9) \
        - 10e-3 * (time < 25e-9)


def comparator(wake, delay=5e-9, stop=2e-6):
    """time, d, en and out of a comparator whose out follows d late by delay from wake on."""
    time = np.arange(0, stop + STEP / 2, STEP)
    drive = square(time)
    enable = np.clip((time - EN_AT) / 0.1e-9, 0, 1) * VDDL
    out = np.where(square(time - delay) > 0, VDD, 0.0)
    out[time < wake] = 0.0
    return time, drive, enable, out


def wake(time, drive, enable, out):
    return post_wakeup.wake_time(time, drive, enable, out, VDD / 2, VDDL / 2)


def test_wake_from_the_first_right_decision():
    # awake at 0.5 us: the edge at 525 ns is the first that out follows
    figure, right = wake(*comparator(wake=0.5e-6))
    assert figure == pytest.approx(525e-9 + 5e-9 - (EN_AT + 0.05e-9), abs=0.1e-9)
    assert right > 20


def test_wrong_decision_after_waking_counts_from_after_it():
    time, drive, enable, out = comparator(wake=0.5e-6)
    # out misses the rising edge at 825 ns
    missed = (time > 825e-9) & (time < 875e-9)
    out[missed] = 0.0
    figure, _right = wake(time, drive, enable, out)
    assert figure == pytest.approx(925e-9 + 5e-9 - (EN_AT + 0.05e-9), abs=0.1e-9)


def test_late_decisions_are_wrong():
    # 15 ns is past the 12 ns allowed, so no decision is ever right
    with pytest.raises(MeasureError, match="never woke"):
        wake(*comparator(wake=0.5e-6, delay=15e-9))


def test_stuck_out_never_wakes():
    time, drive, enable, out = comparator(wake=0.5e-6)
    with pytest.raises(MeasureError, match="never woke"):
        wake(time, drive, enable, np.zeros_like(out))


def test_slow_wake_reads_past_the_limit():
    figure, _right = wake(*comparator(wake=1.45e-6))
    assert figure > 1.1e-6


def test_record_cut_short():
    time, drive, enable, out = comparator(wake=0.5e-6, stop=1.2e-6)
    with pytest.raises(MeasureError, match="truncated"):
        wake(time, drive, enable, out)


def test_decisions_before_en_fail():
    with pytest.raises(MeasureError, match="before en rises"):
        wake(*comparator(wake=0.0))


def test_en_that_never_rises():
    time, drive, _enable, out = comparator(wake=0.5e-6)
    with pytest.raises(MeasureError, match="en rises 0"):
        wake(time, drive, np.zeros_like(time), out)


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VDDL", str(VDDL))
    post_wakeup.main()
    return capsys.readouterr().out


def test_main_prints_the_figure(tmp_path, monkeypatch, capsys):
    time, drive, enable, out = comparator(wake=0.5e-6)
    keep = slice(None, None, 4)
    write_record(tmp_path / "wakeup.txt", {"time": time[keep], "v(d)": drive[keep],
                                           "v(en)": enable[keep], "v(out)": out[keep]})
    printed = run_main(tmp_path, monkeypatch, capsys)
    assert "wake_us = 0.2" in printed


def test_missing_record(tmp_path, monkeypatch, capsys):
    with pytest.raises(MeasureError, match="not found"):
        run_main(tmp_path, monkeypatch, capsys)


def test_garbled_record(tmp_path, monkeypatch, capsys):
    (tmp_path / "wakeup.txt").write_text(" time v(d) v(en) v(out)\n 0 0 0 0\n 1e-9 nan 0\n")
    with pytest.raises(MeasureError, match="garbled"):
        run_main(tmp_path, monkeypatch, capsys)
