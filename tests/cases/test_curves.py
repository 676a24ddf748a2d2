"""Cases for the readers behind the datasheet curves."""

import pytest

from radial_trip.curves import (
    HYSTERESIS_COLUMNS,
    MeasureError,
    format_sweep,
    overdrive_name,
    read_hysteresis_temperature,
    read_iq_sweep,
    read_sweep,
    sample_offsets,
    sweep_rows,
    worse,
)

OVERDRIVES = (2e-3, 10e-3)


def write_sweep_log(folder, place, corner, delays):
    log = folder / "spec" / f"delay_sweep_{place}" / corner / "post.log"
    log.parent.mkdir(parents=True)
    lines = ["trip_up_mv = 0.3000", "trip_down_mv = -0.3000"]
    for overdrive, (rise, fall) in zip(OVERDRIVES, delays):
        name = overdrive_name(overdrive)
        lines += [f"tpd_rise_{name}_ns = {rise}", f"tpd_fall_{name}_ns = {fall}",
                  f"tpd_{name}_ns = {max(rise, fall)}"]
    log.write_text("\n".join(lines) + "\n")


def write_offsets(folder, corner, offsets):
    for sample, offset in enumerate(offsets, 1):
        log = folder / f"{corner}_sample_{sample}" / "post.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"hys00_mv = 0.3\ncentre00_mv = {offset}\noffset_mv = {offset}\n")


# worse edge

def test_overdrive_names():
    assert [overdrive_name(value) for value in (2e-3, 5e-3, 10e-3, 20e-3, 50e-3, 100e-3)] == [
        "2mv", "5mv", "10mv", "20mv", "50mv", "100mv"]


def test_worse_picks_the_slower_edge_in_either_order():
    assert worse(7.5, 9.25) == (9.25, "fall")
    assert worse(9.25, 7.5) == (9.25, "rise")


@pytest.mark.parametrize("rise, fall", [(float("nan"), 3.0), (3.0, -1.0), (None, 3.0), (3.0, 0.0)])
def test_worse_refuses_a_missing_or_impossible_delay(rise, fall):
    with pytest.raises(MeasureError):
        worse(rise, fall)


# delay-sweep table

def test_sweep_rows_and_table_round_trip(tmp_path):
    write_sweep_log(tmp_path, "low", "tt", [(20.5, 22.0), (8.0, 7.5)])
    write_sweep_log(tmp_path, "mid", "tt", [(18.0, 17.0), (7.0, 7.25)])
    rows = sweep_rows(tmp_path, ["tt"], ["low", "mid"], OVERDRIVES)
    assert rows == [
        ("tt", "0.1V", 2.0, 20.5, 22.0, 22.0),
        ("tt", "0.1V", 10.0, 8.0, 7.5, 8.0),
        ("tt", "vdda/2", 2.0, 18.0, 17.0, 18.0),
        ("tt", "vdda/2", 10.0, 7.0, 7.25, 7.25),
    ]
    table = tmp_path / "delay.txt"
    table.write_text("made by make delay-sweep\n# comment\n" + format_sweep(rows) + "\nexit status 0\n")
    assert read_sweep(table) == rows


def test_sweep_rows_fail_on_a_missing_log_or_figure(tmp_path):
    write_sweep_log(tmp_path, "low", "tt", [(20.5, 22.0)])
    with pytest.raises(MeasureError, match="no tpd_rise_10mv_ns"):
        sweep_rows(tmp_path, ["tt"], ["low"], OVERDRIVES)
    with pytest.raises(MeasureError, match="log file not found"):
        sweep_rows(tmp_path, ["ss_hot"], ["low"], OVERDRIVES[:1])


def sweep_text(rows_text, status="exit status 0"):
    header = "corner common_mode overdrive_mv rise_ns fall_ns worse_ns"
    return "\n".join(["made by make delay-sweep", header, *rows_text, status]) + "\n"


@pytest.mark.parametrize("text, message", [
    (sweep_text(["tt vdda/2 2 18.0 17.0 18.0"], "exit status 1"), "exit status 1"),
    (sweep_text(["tt vdda/2 2 18.0 17.0 18.0"], ""), "no exit status"),
    (sweep_text(["tt vdda/2 2 18.0 17.0"]), "5 fields"),
    (sweep_text(["tt vdda/2 2 18.0 abc 18.0"]), "garbled"),
    (sweep_text(["tt middle 2 18.0 17.0 18.0"]), "unknown common mode"),
    (sweep_text([]), "no rows"),
    ("corner overdrive_mv worse_ns\nexit status 0\n", "header"),
])
def test_read_sweep_refuses_a_failed_or_garbled_table(tmp_path, text, message):
    table = tmp_path / "delay.txt"
    table.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_sweep(table)


def test_read_sweep_needs_the_table(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        read_sweep(tmp_path / "delay.txt")


# per-sample offsets

def test_sample_offsets_in_sample_order(tmp_path):
    write_offsets(tmp_path, "tt", [0.5, -1.25, 2.0])
    write_offsets(tmp_path, "ss_cold", [4.0, 1.0, -3.0])
    assert sample_offsets(tmp_path, "tt", count=3) == [0.5, -1.25, 2.0]
    assert sample_offsets(tmp_path, "ss_cold", count=3) == [4.0, 1.0, -3.0]


def test_sample_offsets_fail_on_a_missing_or_failed_sample(tmp_path):
    write_offsets(tmp_path, "tt", [0.5, -1.25, 2.0])
    with pytest.raises(MeasureError, match="tt_sample_4"):
        sample_offsets(tmp_path, "tt", count=4)
    with pytest.raises(MeasureError, match="more than 2 samples"):
        sample_offsets(tmp_path, "tt", count=2)
    (tmp_path / "tt_sample_2" / "post.log").write_text("hys00_mv = 0.3\n")
    with pytest.raises(MeasureError, match="no offset_mv"):
        sample_offsets(tmp_path, "tt", count=3)


# hysteresis against temperature

def write_csv(path, lines):
    path.write_text("\n".join(lines) + "\n")


def test_hysteresis_temperature_columns(tmp_path):
    record = tmp_path / "hys.csv"
    write_csv(record, [",".join(HYSTERESIS_COLUMNS), "-40,0.3,8,25,55", "105,0.4,11,34,77"])
    columns = read_hysteresis_temperature(record)
    assert columns["temp_c"] == [-40.0, 105.0]
    assert columns["hys11_mv"] == [55.0, 77.0]


@pytest.mark.parametrize("lines, message", [
    (["temp_c,hys00_mv,hys01_mv,hys11_mv", "-40,0.3,8,55", "105,0.4,11,77"], "header"),
    ([",".join(HYSTERESIS_COLUMNS), "-40,0.3,8,25", "105,0.4,11,34,77"], "4 fields"),
    ([",".join(HYSTERESIS_COLUMNS), "-40,0.3,8,x,55", "105,0.4,11,34,77"], "not a number"),
    ([",".join(HYSTERESIS_COLUMNS), "-40,0.3,8,nan,55", "105,0.4,11,34,77"], "not finite"),
    ([",".join(HYSTERESIS_COLUMNS), "-40,0.3,8,25,55"], "at least 2"),
    ([",".join(HYSTERESIS_COLUMNS), "105,0.4,11,34,77", "-40,0.3,8,25,55"], "does not increase"),
])
def test_hysteresis_temperature_refuses_a_garbled_record(tmp_path, lines, message):
    record = tmp_path / "hys.csv"
    write_csv(record, lines)
    with pytest.raises(MeasureError, match=message):
        read_hysteresis_temperature(record)


def test_hysteresis_temperature_needs_the_record(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        read_hysteresis_temperature(tmp_path / "hysteresis_temperature.csv")


IQ_RECORD = """made by make input-sweep
# tt
# cm_v 0.1 iq_ua 655.1
# cm_v 1.65 iq_ua 457.3
# cm_v 3.2 iq_ua 576.2
# ss_hot
# cm_v 0.1 iq_ua 640.0
# cm_v 2.9 iq_ua 560.0
exit status 0
"""


def test_iq_sweep_points_by_corner(tmp_path):
    record = tmp_path / "iq.txt"
    record.write_text(IQ_RECORD)
    points = read_iq_sweep(record, ["ss_hot", "tt"])
    assert list(points) == ["ss_hot", "tt"]
    assert points["tt"] == [(0.1, 655.1), (1.65, 457.3), (3.2, 576.2)]
    assert points["ss_hot"][-1] == (2.9, 560.0)


@pytest.mark.parametrize("text, message", [
    (IQ_RECORD.replace("exit status 0", "exit status 1"), "exit status 1"),
    (IQ_RECORD.replace("exit status 0\n", ""), "unfinished"),
    (IQ_RECORD.replace("iq_ua 457.3", "iq_ua 457.3.1"), "garbled"),
    (IQ_RECORD.replace("# cm_v 1.65 iq_ua 457.3", "# cm_v 1.65"), "unreadable"),
    (IQ_RECORD.replace("iq_ua 457.3", "iq_ua -457.3"), "not positive"),
    (IQ_RECORD.replace("# cm_v 1.65", "# cm_v 0.05"), "does not rise"),
    (IQ_RECORD.replace("# ss_hot", "# tt"), "appears twice"),
    (IQ_RECORD.replace("made by make input-sweep\n# tt\n", "made by make input-sweep\n"), "before any corner"),
])
def test_iq_sweep_refuses_a_failed_or_garbled_record(tmp_path, text, message):
    record = tmp_path / "iq.txt"
    record.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_iq_sweep(record, ["tt", "ss_hot"])


def test_iq_sweep_needs_every_corner_and_the_record(tmp_path):
    record = tmp_path / "iq.txt"
    record.write_text(IQ_RECORD)
    with pytest.raises(MeasureError, match="no points at ff_cold"):
        read_iq_sweep(record, ["tt", "ff_cold"])
    with pytest.raises(MeasureError, match="not found"):
        read_iq_sweep(tmp_path / "missing.txt", ["tt"])
