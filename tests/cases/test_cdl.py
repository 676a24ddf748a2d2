"""Cases for the CDL writer of the KLayout LVS and for its verdict on the deck's log."""

import sys
from dataclasses import replace
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1] / "layout"))

import cdl  # noqa: E402
import lvs_klayout  # noqa: E402
from cdl import NetlistError  # noqa: E402

SMALL = HERE / "cdl_small.spice"
EXTRACTED = HERE / "cdl_small_extracted.cir"
GARBLED = HERE / "cdl_garbled.spice"


def small_devices():
    ports, devices = cdl.flat_devices(cdl.read_subcircuits([SMALL]), "amp")
    return ports, devices


def test_known_answer():
    text, count = cdl.schematic_cdl([SMALL], "amp", EXTRACTED)
    assert text == (HERE / "cdl_small.cdl").read_text()
    assert count == "10 schematic devices, 2 ptap, 1 ntap, 3 dummy"


def test_numbers_and_expressions():
    assert cdl.spice_number("570u") == pytest.approx(570e-6)
    assert cdl.spice_number("3Meg") == pytest.approx(3e6)
    assert cdl.spice_number("2mil") == pytest.approx(50.8e-6)
    assert cdl.evaluate("{2*l_half + 1u}", {"l_half": 5e-6}, "here") == pytest.approx(11e-6)
    with pytest.raises(NetlistError, match="no parameter"):
        cdl.evaluate("{l_half}", {}, "here")
    with pytest.raises(NetlistError, match="cannot evaluate"):
        cdl.evaluate("{max(1, 2)}", {}, "here")


def test_layout_dummy_on_a_signal_net_is_not_copied():
    text, _ = cdl.schematic_cdl([SMALL], "amp", EXTRACTED)
    assert "out out out" not in text


def test_schematic_dummies_replace_the_layout_ones():
    ports, devices = small_devices()
    listed = cdl.Device("M", "XMD", "sg13_hv_nmos", ["vss"] * 4, {"w": "1u", "l": "0.5u", "ng": "1", "m": "1"})
    tied = cdl.layout_ties("amp", ports, devices + [listed], cdl.read_extraction(EXTRACTED))
    assert not [device for device in tied if device.name.startswith("dummy")]


def test_missing_inputs_fail():
    with pytest.raises(NetlistError):
        cdl.read_subcircuits([HERE / "cdl_absent.spice"])
    with pytest.raises(NetlistError):
        cdl.schematic_cdl([SMALL], "amp", HERE / "cdl_absent.cir")
    with pytest.raises(NetlistError, match="no subcircuit"):
        cdl.flat_devices(cdl.read_subcircuits([SMALL]), "nocell")
    assert cdl.main(["amp", str(SMALL), "--extracted", str(HERE / "cdl_absent.cir"), "--out", "unused.cdl"]) == 1
    assert not Path("unused.cdl").exists()


def test_unclosed_subcircuit_fails():
    with pytest.raises(NetlistError, match="no .ends"):
        cdl.read_subcircuits([HERE / "cdl_unclosed.spice"])


@pytest.mark.parametrize("cell, message", [
    ("short_call", "has 2 nodes"),
    ("unknown_parameter", "no parameter"),
    ("unknown_device", "neither a subcircuit nor a kit device"),
    ("wire_load", "no device in the layout"),
    ("no_length", "has no l"),
    ("simulation_only", "parameters as"),
    ("wrong_ports", "has 2 nodes, garbled_pair has 3 ports"),
])
def test_garbled_schematic_fails(cell, message):
    with pytest.raises(NetlistError, match=message):
        cdl.flat_devices(cdl.read_subcircuits([GARBLED]), cell)


def test_two_substrate_bodies_fail():
    ports, devices = cdl.flat_devices(cdl.read_subcircuits([GARBLED]), "two_substrates")
    extraction = replace(cdl.read_extraction(EXTRACTED), cell="two_substrates")
    with pytest.raises(NetlistError, match="one substrate"):
        cdl.layout_ties("two_substrates", ports, devices, extraction)


def layout_without(model):
    extraction = cdl.read_extraction(EXTRACTED)
    return replace(extraction, devices=[device for device in extraction.devices if device.model != model])


def test_untied_layout_fails():
    ports, devices = small_devices()
    with pytest.raises(NetlistError, match="no ptap1"):
        cdl.layout_ties("amp", ports, devices, layout_without("ptap1"))
    with pytest.raises(NetlistError, match="no ntap1"):
        cdl.layout_ties("amp", ports, devices, layout_without("ntap1"))


def test_well_tied_elsewhere_fails():
    ports, devices = small_devices()
    extraction = cdl.read_extraction(EXTRACTED)
    for device in extraction.devices:
        if device.model == "ntap1":
            device.nets[0] = "ibias"
    with pytest.raises(NetlistError, match="no ntap1 in the layout ties an NWell to vdd"):
        cdl.layout_ties("amp", ports, devices, extraction)


def test_extraction_of_another_cell_fails():
    ports, devices = small_devices()
    with pytest.raises(NetlistError, match="not pre12"):
        cdl.layout_ties("pre12", ports, devices, cdl.read_extraction(EXTRACTED))


@pytest.mark.parametrize("log, verdict", [
    (f"start\n{lvs_klayout.MATCH}\nend\n", []),
    (f"start\n{lvs_klayout.MISMATCH}\n", [lvs_klayout.MISMATCH]),
    ("start\nLVS Total Run time 1.0 seconds\n", ["the log gives no verdict"]),
    ("", ["the log gives no verdict"]),
    (f"ERROR : Netlist not found\n{lvs_klayout.MATCH}\n", ["ERROR : Netlist not found"]),
])
def test_log_verdict(log, verdict):
    assert lvs_klayout.log_verdict(log) == verdict
