"""out_low post on records with the deck's window marker and an out that is set by hand."""

import numpy as np
import pytest

import bench_scripts

post_out_low = bench_scripts.load("post_out_low.py")
write_record = bench_scripts.write_record
MeasureError = post_out_low.measure.MeasureError

VDD = 3.3
VDDL = 1.2
NS = 1e-9
# a shortened schedule of the deck: power-on to 500 ns, awake from 500 to 700 ns, en falls
# at 701 ns, en low from 800 to 1000 ns
MARKS = [(0, 3), (500 * NS, 3), (500.1 * NS, 0), (700 * NS, 0), (700.1 * NS, 2), (800 * NS, 2),
         (800.1 * NS, 1), (1000 * NS, 1), (1000.1 * NS, 0), (1050 * NS, 0)]


def record(stop=1050 * NS):
    time = np.arange(0, stop + 0.05 * NS, 0.1 * NS)
    win = np.interp(time, *zip(*MARKS))
    vdda = np.clip((time - 100 * NS) / (200 * NS), 0, 1) * VDD
    # out high from 550 to 650 ns, when the bias has woken the core
    out = np.where((time > 550 * NS) & (time < 650 * NS), VDD, 0.0)
    drive = np.where(time < 700 * NS, -50e-3, 10e-3)
    enable = np.where(time < 701 * NS, VDDL, 0.0)
    return time, vdda, out, win, drive, enable


def test_all_low():
    time, vdda, out, win, _drive, _enable = record()
    counts, awake = post_out_low.high_samples(time, vdda, out, win)
    assert counts == {"power_on": 0, "en_fall": 0, "en_low": 0}
    assert awake


def test_high_samples_in_each_window():
    time, vdda, out, win, _drive, _enable = record()
    for start, stop in ((400, 410), (710.5, 715.5), (900, 903)):
        out[(time >= start * NS) & (time < stop * NS)] = VDD
    counts, _awake = post_out_low.high_samples(time, vdda, out, win)
    assert counts == {"power_on": 10, "en_fall": 5, "en_low": 3}


def test_out_following_a_low_supply():
    time, vdda, out, win, _drive, _enable = record()
    # out at 60% of vdda counts once that is over 0.1 V, from 110 ns, and a few mV at
    # vdda 0 do not
    ramp = (time > 100 * NS) & (time < 200 * NS)
    out[ramp] = 0.6 * vdda[ramp]
    out[time < 100 * NS] = 5e-3
    counts, _awake = post_out_low.high_samples(time, vdda, out, win)
    assert counts["power_on"] == pytest.approx(89, abs=1)


def test_core_never_awake():
    time, vdda, out, win, _drive, _enable = record()
    _counts, awake = post_out_low.high_samples(time, vdda, np.zeros_like(out), win)
    assert not awake


def test_record_cut_short():
    time, vdda, out, win, _drive, _enable = record(stop=950 * NS)
    with pytest.raises(MeasureError, match="truncated"):
        post_out_low.high_samples(time, vdda, out, win)


def test_missing_window():
    time, vdda, out, win, _drive, _enable = record()
    win[win > 1.5] = 0.0
    with pytest.raises(MeasureError, match="windows"):
        post_out_low.high_samples(time, vdda, out, win)


def test_en_lag():
    time, _vdda, _out, win, drive, enable = record()
    lag = post_out_low.en_lag(time, drive, enable, win, VDDL / 2)
    assert lag == pytest.approx(1 * NS, abs=0.1 * NS)


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VDDL", str(VDDL))
    post_out_low.main()
    return capsys.readouterr().out


def columns(time, vdda, out, win, drive, enable):
    return {"time": time, "v(vdda)": vdda, "v(en)": enable, "v(d)": drive, "v(out)": out,
            "v(win)": win}


def test_main_prints_every_window(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "out_low.txt", columns(*record()))
    printed = run_main(tmp_path, monkeypatch, capsys)
    for line in ("high_power_on = 0", "high_en_fall = 0", "high_en_low = 0", "high_samples = 0"):
        assert line in printed


def test_main_stops_when_the_core_never_woke(tmp_path, monkeypatch, capsys):
    time, vdda, out, win, drive, enable = record()
    write_record(tmp_path / "out_low.txt", columns(time, vdda, np.zeros_like(out), win, drive, enable))
    with pytest.raises(MeasureError, match="not awake"):
        run_main(tmp_path, monkeypatch, capsys)


def test_missing_record(tmp_path, monkeypatch, capsys):
    with pytest.raises(MeasureError, match="not found"):
        run_main(tmp_path, monkeypatch, capsys)


def test_record_without_the_marker(tmp_path, monkeypatch, capsys):
    time, vdda, out, _win, drive, enable = record()
    write_record(tmp_path / "out_low.txt", {"time": time, "v(vdda)": vdda, "v(en)": enable,
                                            "v(d)": drive, "v(out)": out})
    with pytest.raises(MeasureError, match="no column 'v.win.'"):
        run_main(tmp_path, monkeypatch, capsys)
