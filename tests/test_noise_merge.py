"""The noise bench on a netlist with parallel fingers merged into one instance of multiplicity m."""
import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from julock import noise
from julock.spice import merge_fingers, parse_number

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("noise_bench", ROOT / "benches" / "noise.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

CONVERTER_CASE = ROOT / "tests" / "cases" / "vco_converter.spice"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
needs_kit = pytest.mark.skipif(shutil.which("ngspice") is None or not LIBRARY.is_file(),
                               reason="ngspice or the kit's model library is not installed")

# four nfet fingers and three pfet fingers as an extraction lists them, one drawn the other way round
FINGERS = """.subckt fingers d dp g pg vdd vss
X0 d g vss vss sky130_fd_pr__nfet_01v8_lvt ad=4.35 pd=30.58 as=4.35 ps=30.58 w=15 l=0.5
X1 vss g d vss sky130_fd_pr__nfet_01v8_lvt ad=4.35 pd=30.58 as=4.35 ps=30.58 w=15 l=0.5
X2 d g vss vss sky130_fd_pr__nfet_01v8_lvt ad=4.35 pd=30.58 as=4.35 ps=30.58 w=15 l=0.5
X3 d g vss vss sky130_fd_pr__nfet_01v8_lvt ad=4.35 pd=30.58 as=4.35 ps=30.58 w=15 l=0.5
X4 dp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.35
X5 dp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.35
X6 dp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.35
.ends
"""


def known_answer_deck():
    """The fingers apart (xa) and merged (xb), each drain held and read through a meter as in noise_ring.sp."""
    merged = merge_fingers(FINGERS).replace(".subckt fingers ", ".subckt merged ")
    copies = []
    for copy, cell in (("a", "fingers"), ("b", "merged")):
        copies += [f"vh_{copy} h_{copy} 0 0.9", f"vs_{copy} h_{copy} d_{copy} 0",
                   f"vhp_{copy} hp_{copy} 0 0.9", f"vsp_{copy} hp_{copy} dp_{copy} 0",
                   f"x{copy} d_{copy} dp_{copy} g pg vdd 0 {cell}",
                   f"bsense_{copy} sense_{copy} 0 v=i(vs_{copy})+i(vsp_{copy})"]
    return "\n".join([
        "* parallel fingers apart and merged",
        f'.lib "{LIBRARY}" tt',
        FINGERS, merged,
        "vdd vdd 0 1.8", "vg g 0 dc 0.75 ac 1", "vpg pg 0 dc 1.0", *copies,
        ".options sparse", ".control", "set num_threads=1", "set filetype=ascii",
        "noise v(sense_a) vg dec 4 1k 1g 1", "setplot noise1", "write apart.raw",
        "noise v(sense_b) vg dec 4 1k 1g 1", "setplot noise3", "write merged.raw",
        ".endc", ".end", ""]), merged


def by_model(parts):
    """Thermal and flicker densities summed over the devices of each kit model."""
    sums = {}
    for device, (thermal, flicker) in parts.items():
        model = device.rsplit(".", 1)[-1]
        white, slow = sums.get(model, (0.0, 0.0))
        sums[model] = (white + thermal, slow + flicker)
    return sums


@needs_kit
def test_a_merged_instance_gives_the_noise_of_its_fingers(tmp_path):
    text, merged = known_answer_deck()
    assert len(re.findall(r"^X\d", merged, re.M)) == 2 and " m=4" in merged and " m=3" in merged
    (tmp_path / "fingers.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "fingers.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout + done.stderr
    (_, apart), = noise.read_raw(tmp_path / "apart.raw")
    (_, joined), = noise.read_raw(tmp_path / "merged.raw")
    for name in ("onoise_spectrum", "inoise_spectrum"):
        np.testing.assert_allclose(np.abs(joined[name]) ** 2, np.abs(apart[name]) ** 2, rtol=1e-3)
    fingers = by_model(noise.device_noise(apart, "m.xa."))
    instances = by_model(noise.device_noise(joined, "m.xb."))
    assert len(noise.device_noise(apart, "m.xa.")) == 7 and len(noise.device_noise(joined, "m.xb.")) == 2
    assert set(fingers) == set(instances) == {"msky130_fd_pr__nfet_01v8_lvt", "msky130_fd_pr__pfet_01v8_lvt"}
    for model, (thermal, flicker) in fingers.items():
        assert np.all(thermal > 0) and np.all(flicker > 0)
        np.testing.assert_allclose(instances[model][0], thermal, rtol=1e-3)
        np.testing.assert_allclose(instances[model][1], flicker, rtol=1e-3)


def extracted(text):
    """A netlist's transistors with the areas and perimeters that an extraction gives them."""
    return re.sub(r"^(X\S+ (?:\S+ ){4}sky130_fd_pr__[np]fet\S*) (w=\S+) (l=\S+)$",
                  r"\1 ad=1 pd=4 as=1 ps=4 \2 \3", text, flags=re.M)


def totals(text, roles):
    """Each role's devices: the sum of m times width (or length, for a resistor) and the sum of m."""
    found = {}
    for line in bench.subcircuit_lines(text, "vco"):
        fields = line.lower().split()
        if fields[0] not in roles:
            continue
        values = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
        count = int(values.get("m", 1))
        size = parse_number(values.get("w", values.get("l")))
        total, number = found.get(roles[fields[0]], (0.0, 0))
        found[roles[fields[0]]] = (total + count * size, number + count)
    return found


def test_merged_fingers_keep_their_roles_and_sizes(monkeypatch, tmp_path):
    text = extracted(CONVERTER_CASE.read_text())
    assert "ad=1" in text
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    roles, nodes = bench.ring_devices()
    monkeypatch.setattr(bench, "merge_fingers", lambda text: text)
    apart, apart_nodes = bench.ring_devices()
    assert len(roles) < len(apart)
    assert all(apart[name] == role for name, role in roles.items())
    assert nodes == apart_nodes
    merged = totals(merge_fingers(text), roles)
    assert set(merged) == set(apart.values())
    for role, (size, count) in totals(text, apart).items():
        assert merged[role][0] == pytest.approx(size) and merged[role][1] == count, role


def test_decks_take_the_merged_netlist(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(extracted(CONVERTER_CASE.read_text()))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    text = bench.deck("noise_filter.sp", {"vctrl": 0.9})
    merged = tmp_path / "run" / "cells_merged.spice"
    assert f'.include "{merged.resolve()}"' in text
    assert f'"{(tmp_path / "cells.spice").resolve()}"' not in text
    assert merged.read_text() == merge_fingers((tmp_path / "cells.spice").read_text())
