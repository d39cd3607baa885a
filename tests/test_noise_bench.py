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
