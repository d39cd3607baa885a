import pytest

from julock.spice import SimulationError, merge_fingers

TWO_FINGERS = """.subckt pair a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=2 pd=10 as=1 ps=5 w=15 l=0.5
X1 b g a vss sky130_fd_pr__nfet_01v8_lvt ad=4 pd=20 as=3 ps=7 w=15 l=0.5
Cw0 a b 1e-15
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def fields(device):
    return dict(item.split("=") for item in device[6:])


def test_two_fingers_become_one_device_drain_to_drain():
    merged = devices(merge_fingers(TWO_FINGERS))
    assert len(merged) == 1
    device = merged[0]
    assert device[1:6] == ["a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8_lvt"]
    values = {key: float(value) for key, value in fields(device).items()}
    # the second finger is drawn the other way round, so its source side joins the drain
    assert values == {"ad": (2 + 3) / 2, "pd": (10 + 7) / 2, "as": (1 + 4) / 2, "ps": (5 + 20) / 2,
                      "w": 15, "l": 0.5, "mult": 2, "m": 2}


def test_wiring_and_other_lines_stay_in_place():
    text = merge_fingers(TWO_FINGERS)
    assert "Cw0 a b 1e-15" in text
    assert text.splitlines()[0] == ".subckt pair a b g vss" and text.splitlines()[-1] == ".ends"


def test_fingers_apart_stay_apart():
    text = TWO_FINGERS.replace("X1 b g a vss", "X1 b g c vss")
    assert len(devices(merge_fingers(text))) == 2
    # another length, another width, another gate or another model each keeps its own device
    for old, new in (("w=15 l=0.5\nCw0", "w=15 l=1\nCw0"), ("w=15 l=0.5\nCw0", "w=14 l=0.5\nCw0"),
                     ("X1 b g a", "X1 b h a"), ("lvt ad=4", " ad=4")):
        assert len(devices(merge_fingers(TWO_FINGERS.replace(old, new)))) == 2, new


def test_three_fingers_sum_in_either_order():
    third = "X2 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=15 l=0.5\n"
    text = TWO_FINGERS.replace("Cw0", third + "Cw0")
    reordered = TWO_FINGERS.replace(".subckt pair a b g vss\n", ".subckt pair a b g vss\n" + third)
    for case in (text, reordered):
        values = fields(devices(merge_fingers(case))[0])
        assert float(values["w"]) == 15 and values["m"] == "3" and values["mult"] == "3"
        assert float(values["ad"]) == pytest.approx((2 + 3 + 1) / 3)


def test_schematic_lines_with_nf_and_comments_stay():
    line = "xm1 a g b vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1 as=1 pd=1 ps=1 $ two fingers"
    assert merge_fingers(line + "\n") == line + "\n"


def test_garbled_device_fails():
    with pytest.raises(SimulationError, match="unreadable field"):
        merge_fingers(TWO_FINGERS.replace("ad=2", "ad 2"))
    with pytest.raises(SimulationError, match="unreadable value"):
        merge_fingers(TWO_FINGERS.replace("w=15 l=0.5\nX1", "w=fifteen l=0.5\nX1"))


def test_a_continued_device_line_fails():
    with pytest.raises(SimulationError, match="continuation"):
        merge_fingers(TWO_FINGERS.replace("w=15 l=0.5\nX1", "w=15\n+ l=0.5\nX1"))


def test_fingers_of_two_subcircuits_stay_apart():
    other = TWO_FINGERS.replace(".subckt pair", ".subckt other").replace("X0 ", "X9 ").replace("X1 b g a", "X8 b g c")
    text = merge_fingers(TWO_FINGERS + other)
    pair, rest = text.split(".ends", 1)
    assert len(devices(pair)) == 1 and fields(devices(pair)[0])["m"] == "2"
    # the second subcircuit's devices keep their own lines, although their nets bear the same names
    assert [device[0] for device in devices(rest)] == ["X9", "X8"]
    assert "m=" not in rest


def test_a_device_alone_keeps_its_line():
    line = "X5 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=2 pd=10 as=1 ps=5 w=15 l=0.5"
    assert merge_fingers(line + "\n") == line + "\n"


def test_threads_of_one_process_write_the_netlist_together(tmp_path, monkeypatch):
    # the model bench runs decks from threads of one process; each writes its own partial file
    import threading

    from julock import spice
    source = tmp_path / "cells.spice"
    source.write_text(".subckt a x y\nxm1 x y 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")
    folder = tmp_path / "run"
    monkeypatch.setenv("SIGNOFF_NETLIST", str(source))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    errors = []
    for _ in range(30):
        (folder / "cells_merged.spice").unlink(missing_ok=True)
        barrier = threading.Barrier(6)

        def write(barrier=barrier):
            barrier.wait()
            try:
                spice.netlist()
            except Exception as error:  # noqa: BLE001 - the test collects every thread's failure
                errors.append(error)

        threads = [threading.Thread(target=write) for _ in range(6)]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
    assert not errors
    assert spice.netlist().read_text() == spice.merge_fingers(source.read_text())
