import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import soa_record  # noqa: E402

LOG = """\
OSDI(debug) n.xdut.xbias.xcn0.nsg13_hv_nmos: PSP103VA: Vgs=6871.4 has exceeded Vgs_max=3
Initial Transient Solution
OSDI(debug) n.xdut.xout.xmp3.nsg13_hv_pmos: PSP103VA: Vgs=3.59989 has exceeded Vgs_max=3
OSDI(debug) n.xdut.xout.xmp3.nsg13_hv_pmos: PSP103VA: Vgs=-3.64 has exceeded Vgs_max=3
 Reference value :  1.0e-06OSDI(debug) n.xdut.xls0.xmn3.nsg13_hv_nmos: PSP103VA: Vdb=2.06444 has exceeded Vdb_max=1.6
No. of Data Rows : 1201
"""


def test_counts_each_device_and_quantity_after_the_operating_point():
    devices, warnings = soa_record.summarize(LOG.splitlines())
    assert warnings == 3
    assert "xdut.xbias.xcn0" not in devices
    assert devices["xdut.xout.xmp3"]["over"]["Vgs"] == (2, 3.0)
    assert devices["xdut.xls0.xmn3"]["model"] == "sg13_hv_nmos"
    lines = soa_record.report(devices, warnings)
    assert lines[-2:] == ["soa_devices = 2", "soa_warnings = 3"]


def test_clean_finished_run_reads_zero():
    devices, warnings = soa_record.summarize(["Initial Transient Solution", "No. of Data Rows : 10"])
    assert (devices, warnings) == ({}, 0)


def test_unfinished_run_fails():
    with pytest.raises(soa_record.RecordError):
        soa_record.summarize(LOG.splitlines()[:4])


def test_run_without_transient_fails():
    with pytest.raises(soa_record.RecordError):
        soa_record.summarize(["No. of Data Rows : 1"])


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        soa_record.summarize(["Initial Transient Solution",
                              "n.x.m1.nsg13_hv_nmos: PSP103VA: Vgs=3.6.1 has exceeded Vgs_max=3",
                              "No. of Data Rows : 10"])
