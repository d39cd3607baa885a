import importlib.util
from pathlib import Path

import pytest

from julock.measure import MeasureError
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



@pytest.fixture
def stage_environment(monkeypatch, tmp_path):
    for name in ("header", "cells"):
        (tmp_path / f"{name}.spice").write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return tmp_path / "run"


def test_clock_path_decks_hold_each_gate(stage_environment):
    jobs = bench.stage_jobs("clock_path", bench.CLOCK_PATH_STAGES)
    assert len(jobs) == 6
    first = jobs[0][2]
    assert "vhold clk 0 dc 0.9 ac 1" in first
    assert "vfix0 xq4.x 0 dc 1.8" in first and "vfix1 p4 0 dc 0" in first
    assert "xq4 0 0 0 clk p4 vdd 0 div_tspc_nor3" in first and "xdiv clk" not in first
    assert "vclk clk" not in first
    assert "bout out 0 v=v(xq4.y)" in first
    assert "rshunt=1e9" in first
    falling = jobs[5][2]
    assert "vhold xdiv.pclk 0 dc 0.9 ac 1" in falling
    assert "vfix0 xdiv.pclkb 0 dc 0" in falling
    assert "vfix1 xdiv.xtg.mb 0 dc 0" in falling
    assert "vfix2 xdiv.fbqb 0 dc 1.8" in falling
    assert "vclk clk 0 0" in falling
    assert len({folder for folder, *_ in jobs}) == 6


def test_reference_and_converter_decks(stage_environment):
    refbuf = bench.stage_jobs("refbuf", bench.REFBUF_STAGES)[0][2]
    assert "xdiv clk" not in refbuf and "* held during the edge: none" in refbuf
    assert "rshunt" not in refbuf
    bias = {"ibuf1": 0.61, "ibuf2": 0.62}
    clock = bench.stage_jobs("clock_converter", bench.CLOCK_CONVERTER_STAGES, 1.1, bias)
    feed = bench.stage_jobs("feed_converter", bench.FEED_CONVERTER_STAGES, 1.1, bias)
    assert clock[0][1] == "noise_obuf_stage"
    assert "vhold xclk.a1 0" in clock[0][2] and "vfix0 xclk.b2 0 dc 0.9" in clock[0][2]
    assert "vfix1 xclk.b3 0 dc 0" in clock[0][2]
    assert ".param vdd=1.8 cm=1.1 split=0.2 ibuf1=0.61 ibuf2=0.62 " in clock[0][2]
    # only the feed copy's driver carries the divider
    assert "xdiv clk" not in clock[2][2] and "bout out 0 v=v(clk_out)" in clock[2][2]
    assert "xdiv clk" in feed[2][2] and "bout out 0 v=v(clk)" in feed[2][2]
    assert "xdiv clk" not in feed[1][2]


def test_each_fb_edge_passes_the_whole_clock_path():
    # a stage on every edge counts whole, one on half of them half
    shares = {}
    for stage in bench.CLOCK_PATH_STAGES:
        shares[stage.output] = shares.get(stage.output, 0) + stage.share
    assert shares == {"xq4.y": 1.0, "xdiv.p4": 1.0, "xdiv.pclkb": 1.0, "xdiv.pclk": 0.5, "xdiv.xtg.s": 1.0}
    directions = {stage.held: stage.kind for stage in bench.CLOCK_PATH_STAGES if stage.output == "xdiv.xtg.s"}
    assert directions == {"xdiv.pclkb": "rise", "xdiv.pclk": "fall"}


def raw_file(path, plot, names, rows):
    lines = ["Title: * stage", "Date: now", f"Plotname: {plot}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")


def stage_folder(folder, output, level, density):
    folder.mkdir(parents=True)
    raw_file(folder / "stage_op.raw", "Operating Point", [f"v({output})"], [[level]])
    raw_file(folder / "stage_noise.raw", "Noise Spectral Density Curves", ["frequency", "onoise_spectrum"],
             [[1e3, density ** 0.5], [1e11, density ** 0.5]])


def test_edge_sigma_of_known_gates(stage_environment, tmp_path):
    import numpy as np
    time = np.linspace(0, 10e-9, 10001)
    # 1.8 V in 200 ps rising and in 400 ps falling
    ramp = np.interp(time, [0, 1e-9, 1.2e-9, 5e-9, 5.4e-9, 10e-9], [0, 0, 1.8, 1.8, 0, 0])
    waves = {"time": time, "v(a)": ramp, "v(b)": ramp}
    # 1e-16 V^2/Hz from 10 kHz to 100 GHz is 1e-5 V^2, 3.16 mV
    stage_folder(tmp_path / "one", "a", 0.9, 1e-16)
    stage_folder(tmp_path / "two", "b", 0.95, 4e-16)
    volts = (1e-16 * (1e11 - 1e4)) ** 0.5
    one = bench.Stage("x", "a", "a", kind="rise")
    two = bench.Stage("a", "b", "b", kind="fall", share=0.5)
    found = bench.edge_sigma([tmp_path / "one", tmp_path / "two"], [one, two], waves)
    assert found == pytest.approx(((volts / 9e9) ** 2 + 0.5 * (2 * volts / 4.5e9) ** 2) ** 0.5, rel=2e-3)
    swapped = bench.edge_sigma([tmp_path / "one"], [bench.Stage("x", "a", "a", kind="fall")], waves)
    assert swapped == pytest.approx(volts / 4.5e9, rel=2e-3)
    with pytest.raises(SimulationError, match="holds no"):
        bench.edge_sigma([tmp_path / "one"], [bench.Stage("x", "a", "c")], waves)
    stage_folder(tmp_path / "off", "a", 1.2, 1e-16)
    with pytest.raises(SimulationError, match="switching point"):
        bench.edge_sigma([tmp_path / "off"], [one], waves)
    with pytest.raises(MeasureError):
        bench.edge_sigma([tmp_path / "missing"], [one], waves)
    with pytest.raises(ValueError):
        bench.edge_sigma([tmp_path / "one"], [one, two], waves)


def test_feed_driver_is_held_at_the_clock_copys_switching_point(stage_environment):
    bias = {"ibuf1": 0.61, "ibuf2": 0.62}
    (folder, name, text, outputs), = bench.stage_jobs("feed_converter", bench.FEED_CONVERTER_STAGES[2:], 1.1, bias,
                                                      held_at=0.85, first=2)
    assert folder.name == "stage_feed_converter_2"
    assert "vhold xfeed.a3 0 dc 0.85 ac 1" in text
    assert "xdiv clk" in text
    assert ".dc vhold" not in text and "\nrun\n" not in text and "meas dc" not in text and "alter vhold" not in text
    assert "\nop\n" in text and "noise v(out) vhold" in text
