"""Cases for the stress bench's netlist and record reading."""

import numpy as np
import pytest

import bench_scripts

post_stress = bench_scripts.load("post_stress.py")
write_record = bench_scripts.write_record

VDD = 3.6

SCHEMATIC = """\
* two-level schematic
.subckt inner a b vdda vssa
XMP1 a b vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
XMN1 a b vssa vssa sg13_hv_nmos
+ w=1u l=0.6u ng=1
XML1 b a vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends inner
.subckt core vdda vssa in out
xinner out in vdda vssa inner
cw out vssa 5f
.ends core
"""

# Flat, as the extraction writes it: numbered devices, nets of inner instances
# joined with underscores, parameters on every device, capacitors and shunts
EXTRACTED = """\
.subckt block vin vout vdda vssa
X0 vdda vin xsub_s vdda sg13_hv_pmos ad=76f pd=0.78u as=76f ps=0.78u w=0.4u l=0.5u
X1 xsub_s vin vout vdda sg13_hv_pmos ad=76f pd=0.78u
+ as=76f ps=0.78u w=0.4u l=0.5u
X2 vout vin vssa vssa sg13_hv_nmos ad=76f pd=0.78u as=76f ps=0.78u w=0.4u l=0.6u
X3 vssa vssa vssa rsil l=35.625u w=0.5u
Cw0 vin xsub_s 1.2e-15
Rfloat0 net_0_4_1 0 1e15
.ends block
"""

DECK = """\
Test deck
vdd supply 0 3.6
xdut supply 0 a b core
xsrc a b supply 0 inner
.end
"""

DECK_EXTRACTED = """\
Test deck
vdd supply 0 3.6
xdut a b supply 0 block
.end
"""


def write(path, text):
    path.write_text(text)
    return path


def flat(value, count=5):
    return np.full(count, value, dtype=float)


def schematic_record(**nodes):
    record = {"time": np.linspace(0, 4e-9, 5), "supply": flat(VDD)}
    for name in ("a", "b", "xdut.xinner.x"):
        record[name] = flat(1.0)
    for name, value in nodes.items():
        record[name.replace("__", ".")] = np.asarray(value, dtype=float)
    return record


def test_schematic_devices_and_rails(tmp_path):
    subcircuits, top = post_stress.read_netlist([write(tmp_path / "cells.spice", SCHEMATIC),
                                                 write(tmp_path / "run.sp", DECK)])
    record = schematic_record(a=[0.0, 1.0, 3.7, 3.6, 3.6], b=[3.6, 3.0, 0.0, -0.05, 0.0])
    figures, lines = post_stress.stress(subcircuits, top, record)

    # the lv device and the instance outside xdut are not counted
    assert figures["devices"] == 2
    assert figures["past_rail_v"] == pytest.approx(0.1)
    # XMN1 has a at 3.7 V and its source at ground
    assert figures["over_supply_v"] == pytest.approx(0.1)
    assert figures["max_vgs_v"] == pytest.approx(3.7)
    assert figures["max_vds_v"] == pytest.approx(3.65)
    assert "# furthest past a rail: a, 0.100 V" in lines
    assert any(line.startswith("# xdut.xinner.xmn1 (sg13_hv_nmos)") for line in lines)


def test_inside_the_rails_is_negative(tmp_path):
    subcircuits, top = post_stress.read_netlist([write(tmp_path / "cells.spice", SCHEMATIC),
                                                 write(tmp_path / "run.sp", DECK)])
    record = schematic_record(a=[0.2, 1.0, 3.4, 3.3, 3.3], b=[3.3, 2.0, 0.3, 0.3, 0.4])
    figures, _lines = post_stress.stress(subcircuits, top, record)
    assert figures["past_rail_v"] == pytest.approx(-0.2)
    # a comes within 0.2 V of either rail, and b within 0.3 V
    assert figures["over_supply_v"] == pytest.approx(-0.2)


def test_supply_follows_the_rail_nets(tmp_path):
    subcircuits, top = post_stress.read_netlist([write(tmp_path / "cells.spice", SCHEMATIC),
                                                 write(tmp_path / "run.sp", DECK)])
    # the supply droops to 3.0 V while a stays at 3.3 V
    record = schematic_record(a=flat(3.3), b=flat(1.0), supply=[3.6, 3.6, 3.0, 3.6, 3.6])
    figures, _lines = post_stress.stress(subcircuits, top, record)
    assert figures["past_rail_v"] == pytest.approx(0.3)
    assert figures["over_supply_v"] == pytest.approx(0.3)


def test_extracted_netlist(tmp_path):
    subcircuits, top = post_stress.read_netlist([write(tmp_path / "cells.spice", EXTRACTED),
                                                 write(tmp_path / "run.sp", DECK_EXTRACTED)])
    record = {
        "time": np.linspace(0, 4e-9, 5),
        "supply": flat(VDD),
        "a": np.array([1.0, 1.0, 0.0, 1.0, 1.0]),
        "b": flat(2.0),
        "xdut.xsub_s": np.array([3.6, 3.6, 3.9, 3.6, 3.6]),
        "xdut.net_0_4_1": flat(-1.0),
    }
    figures, lines = post_stress.stress(subcircuits, top, record)

    # three MOS, the rsil left out; the shunted stray net touches no device
    assert figures["devices"] == 3
    assert figures["past_rail_v"] == pytest.approx(0.3)
    # X0 and X1 have xsub_s at 3.9 V while their gate is at 0 V
    assert figures["over_supply_v"] == pytest.approx(0.3)
    assert "# furthest past a rail: xdut.xsub_s, 0.300 V" in lines


def test_missing_net_stops(tmp_path):
    subcircuits, top = post_stress.read_netlist([write(tmp_path / "cells.spice", EXTRACTED),
                                                 write(tmp_path / "run.sp", DECK_EXTRACTED)])
    record = {"time": np.linspace(0, 4e-9, 5), "supply": flat(VDD), "a": flat(1.0), "b": flat(2.0)}
    with pytest.raises(SystemExit, match="xsub_s is not in the record"):
        post_stress.stress(subcircuits, top, record)


def test_node_count_mismatch_stops(tmp_path):
    deck = DECK.replace("xdut supply 0 a b core", "xdut supply 0 a core")
    subcircuits, top = post_stress.read_netlist([write(tmp_path / "cells.spice", SCHEMATIC),
                                                 write(tmp_path / "run.sp", deck)])
    with pytest.raises(SystemExit, match="xdut has 3 nodes, core has 4"):
        post_stress.stress(subcircuits, top, schematic_record(a=flat(1.0), b=flat(1.0)))


def test_record_drops_branches_and_repeated_scales(tmp_path):
    path = write_record(tmp_path / "stress.txt", {
        "time": [0.0, 1e-9, 2e-9],
        "A": [1.0, 2.0, 3.0],
        "vdd#branch": [1e-3, 1e-3, 1e-3],
        "n.xdut.xmp1.nsg13_hv_pmos#GP": [0.5, 0.5, 0.5],
        "time ": [0.0, 1e-9, 2e-9],
    })
    record = post_stress.read_record(path)
    assert sorted(record) == ["a", "time"]
    assert record["a"][-1] == pytest.approx(3.0)


def test_truncated_record_stops(tmp_path):
    path = tmp_path / "stress.txt"
    path.write_text(" time a\n 0.0 1.0\n 1e-9\n")
    with pytest.raises(SystemExit, match="empty, truncated or garbled"):
        post_stress.read_record(path)
