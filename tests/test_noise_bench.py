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
    assert len(roles) == 43
    assert sorted(roles.values()).count("xma2") == 2
    assert nodes["xma2"] == ("n2", "tail2")
    assert nodes["xmt3"] == ("tail3", "vss")
    assert nodes["xmla4"] == ("outn", "vdd")
    assert roles["x42"] == bench.BAND
    assert bench.BAND not in nodes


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
    # the reference's degeneration and the converter's devices are no ring devices
    assert {roles[name] for name in ("x43", "x44", "x53", "x54", "x55")} == {bench.CONVERTER}
    assert bench.CONVERTER not in nodes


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


VCO = ROOT / "cells" / "vco.sp"
CONVERTER_CASE = ROOT / "tests" / "cases" / "vco_converter.spice"

# the schematic's converter, multiplier and band, by name
CONVERTER_NAMES = {"xmvi", "xmvh", "xmvm", "xrs1", "xrs3", "xrs2a", "xrs2b", "xmpy", "xmpy2", "xrpy", "xrpy2",
                   "xmpi", "xrpi", "xrbn1", "xrbn2"} | {f"xr{kind}{step}" for kind in "dk" for step in range(10)}
MULTIPLIER_NAMES = ({"xmlf", "xrlf", "xmpf", "xrpf", "xmcpf", "xmcn", "xmnf", "xmpu", "xmpu2", "xmcu", "xmdi",
                     "xmcs", "xrcs", "xmcb", "xmcr", "xrcr", "xmcq", "xrcq", "xmcq2", "xrcq2", "xmsh"}
                    | {f"x{kind}{tap}" for kind in ("ml", "rl", "mla", "mlb") for tap in (20, 30, 40)}
                    | {f"x{kind}{tap}" for kind in ("mu", "mua", "mub") for tap in (50, 60, 70, 80)})


def netlist_with(monkeypatch, tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))


def test_schematic_devices_take_their_roles(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(VCO))
    roles, nodes = bench.ring_devices()
    assert {name for name, role in roles.items() if role == bench.CONVERTER} == CONVERTER_NAMES
    assert {name for name, role in roles.items() if role == bench.MULTIPLIER} == MULTIPLIER_NAMES
    assert roles["xmbn"] == bench.MIRROR
    assert {roles[f"xm{kind}{stage}"] for kind in ("t", "a", "b", "la", "lb") for stage in range(1, 5)} \
        == set(nodes) - bench.TAIL_RESISTORS
    assert roles["xrt2a"] == roles["xrt2b"] == "xrt2"
    band = {name for name, role in roles.items() if role == bench.BAND}
    assert band and all(name.startswith(("xd", "xmc")) for name in band)
    assert len(roles) == sum(1 for line in VCO.read_text().splitlines() if line.startswith("x"))


@pytest.mark.parametrize("instance, role", [
    ("x60", "vtoi"), ("x61", "vtoi"), ("x62", "vtoi"), ("x63", "vtoi"), ("x64", "vtoi"), ("x66", "vtoi"),
    ("x69", "vtoi"), ("x70", "vtoi"), ("x71", "vtoi"), ("x72", "vtoi"), ("x74", "vtoi"), ("x76", "vtoi"),
    ("x77", "multiplier"), ("x78", "multiplier"), ("x79", "multiplier"), ("x80", "multiplier"),
    ("x81", "multiplier"), ("x83", "multiplier"), ("x85", "multiplier"), ("x87", "multiplier"),
    ("x88", "multiplier"), ("x91", "multiplier"), ("x92", "multiplier"), ("x93", "multiplier"),
    ("x94", "multiplier"), ("x96", "multiplier"), ("x99", "multiplier"), ("x100", "multiplier"),
    ("x101", "band"), ("x102", "band"), ("x103", "band"),
    ("x0", "xmbn"), ("x43", "vtoi"),
])
def test_extracted_devices_take_their_roles(monkeypatch, instance, role):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CONVERTER_CASE))
    roles, nodes = bench.ring_devices()
    assert roles[instance] == role
    assert len(nodes) == 24
    assert not any(name.startswith("cw") for name in roles)


@pytest.mark.parametrize("old, new, message", [
    # a transistor on nets that belong to no role
    ("X85 vfd vf vss vss", "X85 zz1 zz2 vss vss", "x85"),
    # a device line whose model is lost
    ("X63 vi k80 vs3 vss sky130_fd_pr__nfet_01v8_lvt", "X63 vi k80 vs3 vss", "x63"),
    # a line cut short
    ("X88 vdd t50 pu50 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=1", "X88 vdd t50 sky130_fd_pr__nfet_01v8_lvt", "x88"),
    # an element that is no kit device
    ("X70 vdd vis vss sky130_fd_pr__res_high_po_5p73 l=2.305", "R70 vdd vis 10k", "R70"),
    # a ladder stretch cut from its tap
    ("X72 net_n1_2 k80 vss", "X72 net_n1_2 vdd vss", "x71, x72 .* no known net"),
    # a resistor chain from the converter's ladder into the multiplier's leg
    ("X75 net_n5_6 k50 vss", "X75 net_n5_6 ml20s vss", "x73"),
    # the converter's follower gated by vbn
    ("X60 vi vctrl vs1 vss", "X60 vi vbn vs1 vss", "x60"),
])
def test_a_garbled_or_unknown_device_fails(monkeypatch, tmp_path, old, new, message):
    text = CONVERTER_CASE.read_text()
    assert old in text
    netlist_with(monkeypatch, tmp_path, text.replace(old, new))
    with pytest.raises(SimulationError, match=message):
        bench.ring_devices()


def noise_vectors(parts):
    """A noise1 plot whose vco parts are given as {(kind, instance): (thermal root, flicker root)}."""
    vectors = {"frequency": [1e3, 1e6]}
    for (kind, instance), (thermal, flicker) in parts.items():
        if kind == "m":
            device = f"onoise.m.xvco.{instance}.msky130_fd_pr__nfet_01v8"
            vectors[f"{device}.id"] = [thermal, thermal]
            vectors[f"{device}.1overf"] = [flicker, flicker]
        else:
            path = f"onoise_r.xvco.{instance}.x0.rbody"
            vectors[f"{path}_thermal"] = [thermal, thermal]
            vectors[f"{path}_1overf"] = [flicker, flicker]
    return vectors


def test_noise_at_vbn_splits_by_role():
    roles = {"x0": bench.MIRROR, "x1": bench.MULTIPLIER, "x2": bench.MULTIPLIER, "x3": bench.CONVERTER,
             "x4": bench.BAND, "x5": "xmt1", "x6": bench.CONVERTER}
    vectors = noise_vectors({("m", "x0"): (3.0, 4.0), ("m", "x1"): (1.0, 0.0), ("r", "x2"): (2.0, 0.0),
                             ("m", "x3"): (0.0, 1.0), ("m", "x4"): (1.0, 1.0), ("m", "x5"): (0.5, 0.0),
                             ("r", "x6"): (1.0, 0.0)})
    split = bench.vbn_split(bench.vco_parts(vectors, roles), roles)
    assert split[bench.MIRROR] == pytest.approx([25.0, 25.0])
    assert split[bench.MULTIPLIER] == pytest.approx([5.0, 5.0])
    assert split[bench.CONVERTER] == pytest.approx([4.0, 4.0])
    assert split["ring"] == pytest.approx([0.25, 0.25])


def test_noise_of_an_unknown_instance_fails():
    roles = {"x0": bench.MIRROR, "x1": bench.MULTIPLIER, "x3": bench.CONVERTER, "x5": "xmt1"}
    vectors = noise_vectors({("m", "x0"): (1.0, 1.0), ("m", "x1"): (1.0, 0.0), ("m", "x3"): (1.0, 0.0),
                             ("m", "x5"): (1.0, 0.0), ("r", "x9"): (1.0, 0.0)})
    with pytest.raises(SimulationError, match="x9"):
        bench.vco_parts(vectors, roles)


def test_noise_at_vbn_without_the_multiplier_fails():
    roles = {"x0": bench.MIRROR, "x3": bench.CONVERTER, "x5": "xmt1"}
    vectors = noise_vectors({("m", "x0"): (1.0, 1.0), ("m", "x3"): (1.0, 0.0), ("r", "x5"): (1.0, 0.0)})
    with pytest.raises(SimulationError, match="multiplier"):
        bench.vbn_split(bench.vco_parts(vectors, roles), roles)


def test_total_jitter_is_the_power_sum_of_the_sources():
    import math
    import numpy as np
    # a flat L over 10 kHz to 100 MHz gives sqrt(2 L B)/(2 pi f)
    band = bench.BAND_HIGH - bench.BAND_LOW
    flat = {"multiplier": 1e-14, "tracking": 4e-14, "ring": 9e-14}
    sources = {name: np.full_like(bench.OFFSETS, level) for name, level in flat.items()}
    jitters, overall = bench.jitter_split(sources)
    for name, level in flat.items():
        assert jitters[name] == pytest.approx(math.sqrt(2 * level * band) / (2 * math.pi * bench.TARGET), rel=1e-3)
    assert overall == pytest.approx(math.sqrt(sum(value ** 2 for value in jitters.values())), rel=1e-12)
    assert jitters["tracking"] == pytest.approx(2 * jitters["multiplier"], rel=1e-9)


def test_total_jitter_of_sources_of_unlike_slopes():
    import math
    import numpy as np
    # a source at the oscillator falling as 1/f^2, one at the detector flat and one rising as f,
    # each of a known integral over 10 kHz to 100 MHz; the three meet at 1 MHz, where their sum
    # is no power law within a step of the offsets
    low, high = bench.BAND_LOW, bench.BAND_HIGH
    offsets = bench.OFFSETS
    sources = {"ring": 1e-10 * (1e4 / offsets) ** 2, "pump": np.full_like(offsets, 1e-14),
               "obuf": 1e-18 * offsets / 1e4}
    powers = {"ring": 1e-10 * 1e8 * (1 / low - 1 / high), "pump": 1e-14 * (high - low),
              "obuf": 1e-18 / 1e4 * (high ** 2 - low ** 2) / 2}

    def seconds(power):
        return math.sqrt(2 * power) / (2 * math.pi * bench.TARGET)

    jitters, overall = bench.jitter_split(sources)
    for name, power in powers.items():
        assert jitters[name] == pytest.approx(seconds(power), rel=1e-9)
    assert overall == pytest.approx(seconds(sum(powers.values())), rel=1e-9)


def test_a_negative_source_fails_the_split():
    import numpy as np
    from julock.measure import MeasureError
    sources = {"ring": np.full_like(bench.OFFSETS, 1e-14), "tracking": np.full_like(bench.OFFSETS, -1e-16)}
    with pytest.raises(MeasureError, match="positive"):
        bench.jitter_split(sources)
