"""Cases for the CPU cost reader of finished signoff runs."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from radial_trip import ci_cost  # noqa: E402
from radial_trip.ci_cost import CostError  # noqa: E402

VALUES = "row,where,value,unit,netlist\ndelay,tt,{delay},ns,layout\nhys00,ss_hot,0.36,mV,layout\n"


def tool_run(folder, path, start, seconds, log=True):
    command = folder / f"{path}.cmd"
    command.parent.mkdir(parents=True, exist_ok=True)
    command.write_text("ngspice -b run.sp\n")
    os.utime(command, (start, start))
    if log:
        output = folder / path
        output.write_text("done\n")
        os.utime(output, (start + seconds, start + seconds))


def finished_run(folder, delay=9.16):
    tool_run(folder, "spec/delay/tt/run.log", 1000.0, 60.0)
    tool_run(folder, "spec/delay/tt/post.log", 1060.0, 1.0)
    tool_run(folder, "spec/offset/tt_sample_1/run.log", 1000.0, 120.0)
    tool_run(folder, "spec/offset/tt_sample_2/run.log", 1000.0, 180.0)
    tool_run(folder, "faults/x1_on_c0/build.log", 1200.0, 30.0)
    tool_run(folder, "faults/x1_on_c0/run/spec/hyst_mid/tt/run.log", 1230.0, 90.0)
    tool_run(folder, "drc/front.log", 990.0, 6.0)
    (folder / "report.json").write_text("{}\n")
    (folder / "spec" / "values.csv").write_text(VALUES.format(delay=delay))
    return folder


def test_groups_and_total(tmp_path):
    cost = ci_cost.read_cost(finished_run(tmp_path / "new"))
    groups = cost.groups
    assert groups["bench delay"].runs == 1
    assert groups["bench delay"].tools == 2
    assert groups["bench delay"].seconds == pytest.approx(61.0)
    assert groups["bench offset"].runs == 2
    assert groups["bench offset"].seconds == pytest.approx(300.0)
    assert groups["fault x1_on_c0"].runs == 0
    assert groups["fault x1_on_c0"].seconds == pytest.approx(120.0)
    assert groups["check drc"].seconds == pytest.approx(6.0)
    assert cost.seconds == pytest.approx(487.0)
    assert cost.last - cost.first == pytest.approx(330.0)


def test_table_and_ratio(tmp_path, capsys):
    old = finished_run(tmp_path / "old", delay=9.20)
    new = tmp_path / "new"
    tool_run(new, "spec/delay/tt/run.log", 1000.0, 30.0)
    (new / "report.json").write_text("{}\n")
    (new / "spec" / "values.csv").write_text(VALUES.format(delay=9.16))
    assert ci_cost.main([str(new), "--against", str(old)]) == 0
    out = capsys.readouterr().out
    assert "| bench delay | 1 | 1 | 0.5 |" in out
    assert "| bench offset | 2 | 2 | 5.0 |" in out
    assert "CPU ratio, new over old: 0.062" in out
    assert "| delay | tt | 9.2 | 9.16 | ns |" in out
    assert f"{os.cpu_count()} cores" in out


def test_missing_log_fails(tmp_path, capsys):
    folder = finished_run(tmp_path / "run")
    tool_run(folder, "spec/offset/tt_sample_3/run.log", 1000.0, 0.0, log=False)
    with pytest.raises(CostError, match="tt_sample_3/run.log: missing"):
        ci_cost.read_cost(folder)
    assert ci_cost.main([str(folder)]) == 1
    assert "missing" in capsys.readouterr().err


def test_unfinished_or_empty_run_fails(tmp_path):
    with pytest.raises(CostError, match="no run folder"):
        ci_cost.read_cost(tmp_path / "absent")
    folder = tmp_path / "run"
    tool_run(folder, "spec/delay/tt/run.log", 1000.0, 60.0)
    with pytest.raises(CostError, match="did not finish"):
        ci_cost.read_cost(folder)
    empty = tmp_path / "empty"
    empty.mkdir()
    (empty / "report.json").write_text("{}\n")
    with pytest.raises(CostError, match="no tool run"):
        ci_cost.read_cost(empty)


def test_log_older_than_command_fails(tmp_path):
    folder = finished_run(tmp_path / "run")
    tool_run(folder, "spec/delay/ss_hot/run.log", 1000.0, -5.0)
    with pytest.raises(CostError, match="older than its command"):
        ci_cost.read_cost(folder)


def test_values_need_their_columns(tmp_path):
    folder = finished_run(tmp_path / "run")
    (folder / "spec" / "values.csv").write_text("name,figure\ndelay,9\n")
    with pytest.raises(CostError, match="columns"):
        ci_cost.read_values(folder)
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(CostError, match="missing"):
        ci_cost.read_values(folder)
