import importlib.util
from pathlib import Path

import pytest

from julock.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("noise_bench", ROOT / "benches" / "noise.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

CASE = ROOT / "tests" / "cases" / "vco_fingers.spice"


@pytest.mark.parametrize("nets, model, role", [
    (("n1", "outn", "tail1"), "nfet_01v8_lvt", ("xma1", "n1", "tail1")),
    (("tail1", "outn", "n1"), "nfet_01v8_lvt", ("xma1", "n1", "tail1")),
    (("outp", "n3", "tail4"), "nfet_01v8_lvt", ("xmb4", "outp", "tail4")),
    (("vss", "vbn", "tail2"), "nfet_01v8", ("xmt2", "tail2", "vss")),
    (("vdd", "p3", "p3"), "pfet_01v8_lvt", ("xmlb3", "p3", "vdd")),
    (("outn", "outn", "vdd"), "pfet_01v8_lvt", ("xmla4", "outn", "vdd")),
    (("vss", "vbn", "vbn"), "nfet_01v8", ("xmbn", "vbn", "vss")),
])
def test_device_role(nets, model, role):
    assert bench.device_role(*nets, f"sky130_fd_pr__{model}") == role


@pytest.mark.parametrize("nets, model", [
    (("p1", "th3", "p1"), "nfet_01v8_lvt"),
    (("vbn", "vi", "vdd"), "pfet_01v8_lvt"),
    (("n1", "outn", "tail2"), "nfet_01v8_lvt"),
    (("ivco", "ivf", "vss"), "res_high_po"),
])
def test_other_devices_have_no_role(nets, model):
    assert bench.device_role(*nets, f"sky130_fd_pr__{model}")[0] is None


def test_fingers_join_their_device(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASE))
    roles, nodes = bench.ring_devices()
    assert len(roles) == 42
    assert sorted(roles.values()).count("xma2") == 2
    assert nodes["xma2"] == ("n2", "tail2")
    assert nodes["xmt3"] == ("tail3", "vss")
    assert nodes["xmla4"] == ("outn", "vdd")
    assert "x42" not in roles


def test_missing_ring_device_fails(monkeypatch, tmp_path):
    text = "\n".join(line for line in CASE.read_text().splitlines() if " tail3 " not in f" {line} ")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text + "\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(SimulationError):
        bench.ring_devices()


def test_missing_subcircuit_fails(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt obuf inp inn ibuf out vdd vss\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(SimulationError):
        bench.ring_devices()


def test_noise_part_instance():
    assert bench.instance_of("m.xvco.x17.msky130_fd_pr__nfet_01v8_lvt") == "x17"
    assert bench.instance_of("m.xvco.xma1.msky130_fd_pr__nfet_01v8_lvt") == "xma1"
    assert bench.instance_of("m.xbias") == ""


DEGENERATED = ROOT / "tests" / "cases" / "vco_degenerated.spice"


def test_plain_tails_have_no_degenerated_source():
    lines = bench.subcircuit_lines(CASE.read_text(), "vco")
    assert bench.degenerated_sources(lines) == {}


def test_degenerated_sources_are_found_by_their_resistors():
    lines = bench.subcircuit_lines(DEGENERATED.read_text(), "vco")
    assert bench.degenerated_sources(lines) == {"vbns": "vbn", "tail1s": "tail1", "tail2s": "tail2",
                                                "tail3s": "tail3", "tail4s": "tail4"}


def test_a_degenerated_source_shared_by_two_tails_fails():
    lines = bench.subcircuit_lines(DEGENERATED.read_text().replace("X12 tail2 vbn tail2s", "X12 tail2 vbn tail1s"), "vco")
    with pytest.raises(SimulationError, match="tail1s"):
        bench.degenerated_sources(lines)


@pytest.mark.parametrize("nets, role", [
    (("tail2", "vbn", "tail2s"), ("xmt2", "tail2", "vss")),
    (("tail3s", "vbn", "tail3"), ("xmt3", "tail3", "vss")),
    (("vbn", "vbn", "vbns"), ("xmbn", "vbn", "vss")),
])
def test_device_role_of_a_degenerated_device(nets, role):
    degenerated = {"vbns": "vbn", "tail2s": "tail2", "tail3s": "tail3"}
    assert bench.device_role(*nets, "sky130_fd_pr__nfet_01v8", degenerated) == role
    # without its resistor the same device is no tail
    assert bench.device_role(*nets, "sky130_fd_pr__nfet_01v8")[0] is None


@pytest.mark.parametrize("ends, role", [
    (("tail1s", "vss"), ("xrt1", "tail1", "vss")),
    (("vss", "tail4s"), ("xrt4", "tail4", "vss")),
    (("vbns", "vss"), (None, None, None)),
    (("vs", "vss"), (None, None, None)),
    (("tail1s", "tail2s"), (None, None, None)),
])
def test_resistor_role(ends, role):
    degenerated = {"vbns": "vbn", "tail1s": "tail1", "tail4s": "tail4"}
    assert bench.resistor_role(ends, "sky130_fd_pr__res_high_po_5p73", degenerated) == role


def test_degenerated_tails_and_their_resistors_join_their_devices(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(DEGENERATED))
    roles, nodes = bench.ring_devices()
    assert len(nodes) == 24
    assert sorted(roles.values()).count("xrt2") == 2
    assert sorted(roles.values()).count("xmbn") == 2
    assert nodes["xmt3"] == ("tail3", "vss")
    assert nodes["xrt3"] == ("tail3", "vss")
    assert nodes["xma2"] == ("n2", "tail2")
    # the reference's and the converter's resistors are no ring devices
    assert not {"x43", "x44", "x53", "x54", "x55"} & set(roles)


@pytest.mark.parametrize("changes", [
    # both of tail 3's resistors end on vdd, so nothing grounds its source
    [("X49 tail3s vss", "X49 tail3s vdd"), ("X50 vss tail3s", "X50 vdd tail3s")],
    # a finger of tail 4 on a source with no resistor
    [("X32 tail4 vbn tail4s", "X32 tail4 vbn tail4x")],
    # a finger whose model is lost
    [("X23 tail3s vbn tail3 vss sky130_fd_pr__nfet_01v8", "X23 tail3s vbn tail3 vss")],
])
def test_a_garbled_degenerated_netlist_fails(monkeypatch, tmp_path, changes):
    text = DEGENERATED.read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(SimulationError):
        bench.ring_devices()


def test_degeneration_under_some_tails_only_fails(monkeypatch, tmp_path):
    lines = [line for line in DEGENERATED.read_text().splitlines()
             if not line.startswith(("X49 ", "X50 "))]
    text = "\n".join(lines).replace("tail3s", "vss") + "\n"
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(SimulationError, match="three of the four|3 of the four"):
        bench.ring_devices()

