import ctypes
import math
import subprocess
import threading

import numpy as np
import pytest

from julock import spice
from julock.spice import SimulationError

HEADER = "* tt\n.param vdd=1.8\n.temp 27\n"
NETLIST = ".subckt rcf a b\nr1 a b 1k\nc1 b 0 1p\n.ends rcf\n"
BODY = "xf in out rcf\nvin in 0 pulse(0 {vdd} 1n 0.1n 0.1n 10n 20n)"


@pytest.fixture
def run(tmp_path, monkeypatch):
    """A run folder laid out as signoff leaves it, named by relative paths."""
    monkeypatch.chdir(tmp_path)
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_DIR", "run")
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return tmp_path / "run"


def fake_ngspice(monkeypatch, rows, names=("time", "v(out)"), output="", code=0):
    def ngspice(arguments, cwd, **_):
        deck = arguments[-1]
        if rows is not None:
            lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
            (cwd / deck.replace(".sp", ".dat")).write_text("\n".join(lines) + "\n")
        return subprocess.CompletedProcess(arguments, code, output, "")
    monkeypatch.setattr(spice.subprocess, "run", ngspice)


def rows(stop, count=11):
    return [(time, 1.8 * time / stop) for time in np.linspace(0, stop, count)]


# simulate with ngspice

def test_simulate_rc_step(run):
    waves = spice.simulate("rc", BODY, ["V(Out)", "i(vin)"], "6n", "10p")
    assert list(waves) == ["time", "V(Out)", "i(vin)"]
    assert waves["time"][-1] == pytest.approx(6e-9, rel=1e-9)
    assert waves["V(Out)"][-1] == pytest.approx(1.8 * (1 - math.exp(-4.95)), rel=2e-3)
    assert waves["i(vin)"][-1] == pytest.approx(-(1.8 - waves["V(Out)"][-1]) / 1e3, rel=1e-3)
    assert (run / "rc.sp").is_file() and (run / "rc.log").is_file()
    assert "set num_threads=1" in (run / "rc.sp").read_text()


def test_simulate_reports_ngspice_errors(run):
    with pytest.raises(SimulationError, match="ngspice failed"):
        spice.simulate("broken", "xf in out nosuch\nvin in 0 {vdd}", ["v(out)"], "1n", "10p")


def test_simulate_reports_unknown_vectors(run):
    with pytest.raises(SimulationError):
        spice.simulate("absent", BODY, ["v(nowhere)"], "1n", "10p")


@pytest.mark.parametrize("variable", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_simulate_needs_its_environment(run, monkeypatch, variable):
    monkeypatch.delenv(variable)
    with pytest.raises(SimulationError, match=variable):
        spice.simulate("rc", BODY, ["v(out)"], "1n", "10p")


@pytest.mark.parametrize("variable", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_simulate_names_a_missing_file(run, monkeypatch, variable):
    monkeypatch.setenv(variable, "gone.spice")
    with pytest.raises(SimulationError, match="gone.spice"):
        spice.simulate("rc", BODY, ["v(out)"], "1n", "10p")


def test_simulate_needs_signals(run):
    with pytest.raises(SimulationError):
        spice.simulate("rc", BODY, [], "1n", "10p")


# simulate against a stand-in for ngspice

def test_early_stop(run, monkeypatch):
    fake_ngspice(monkeypatch, rows(5e-9))
    with pytest.raises(SimulationError, match="stopped early"):
        spice.simulate("short", BODY, ["v(out)"], "10n", "10p")


def test_full_length_passes(run, monkeypatch):
    fake_ngspice(monkeypatch, rows(10e-9))
    waves = spice.simulate("full", BODY, ["v(out)"], "10n", "10p")
    assert waves["v(out)"][-1] == pytest.approx(1.8)


def test_error_text_with_a_clean_exit(run, monkeypatch):
    fake_ngspice(monkeypatch, rows(10e-9), output="doAnalyses: TRAN:  Timestep too small; time = 1e-09")
    with pytest.raises(SimulationError, match="(?i)timestep too small"):
        spice.simulate("stuck", BODY, ["v(out)"], "10n", "10p")


def test_cosim_library_that_does_not_load_fails(run, monkeypatch):
    output = ("Instance: alogic   Message: d_cosim failed to load simulation binary lib.so.\n"
              "Cannot open shared library lib.so: cannot open shared object file: No such file or directory")
    fake_ngspice(monkeypatch, rows(10e-9), output=output)
    with pytest.raises(SimulationError, match="(?i)failed to"):
        spice.simulate("unloaded", BODY, ["v(out)"], "10n", "10p")


def test_nonzero_exit(run, monkeypatch):
    fake_ngspice(monkeypatch, rows(10e-9), code=1)
    with pytest.raises(SimulationError, match="exit 1"):
        spice.simulate("crashed", BODY, ["v(out)"], "10n", "10p")


def test_stale_data_is_not_read(run, monkeypatch):
    run.mkdir()
    (run / "stale.dat").write_text("time v(out)\n0 0\n1e-8 1.8\n")
    fake_ngspice(monkeypatch, None)
    with pytest.raises(SimulationError, match="missing"):
        spice.simulate("stale", BODY, ["v(out)"], "10n", "10p")


def test_truncated_data(run, monkeypatch):
    def ngspice(arguments, cwd, **_):
        (cwd / "cut.dat").write_text("time v(out)\n0 0\n5e-9 0.9\n1e-8")
        return subprocess.CompletedProcess(arguments, 0, "", "")
    monkeypatch.setattr(spice.subprocess, "run", ngspice)
    with pytest.raises(SimulationError, match="cut"):
        spice.simulate("cut", BODY, ["v(out)"], "10n", "10p")


def test_columns_must_match_signals(run, monkeypatch):
    fake_ngspice(monkeypatch, rows(10e-9))
    with pytest.raises(SimulationError, match="columns"):
        spice.simulate("few", BODY, ["v(out)", "v(in)"], "10n", "10p")


def test_ngspice_not_installed(run, monkeypatch):
    def missing(arguments, **_):
        raise FileNotFoundError(arguments[0])
    monkeypatch.setattr(spice.subprocess, "run", missing)
    with pytest.raises(SimulationError, match="not installed"):
        spice.simulate("none", BODY, ["v(out)"], "10n", "10p")


# corner and supply

@pytest.mark.parametrize("name", ["tt", "ss", "ff", "slow_cold", "fast_rc_high", "made_up_corner"])
def test_any_corner_name(monkeypatch, name):
    monkeypatch.setenv("SIGNOFF_CORNER", name)
    assert spice.corner() == name


@pytest.mark.parametrize("name", ["", "   "])
def test_empty_corner(monkeypatch, name):
    monkeypatch.setenv("SIGNOFF_CORNER", name)
    with pytest.raises(SimulationError, match="SIGNOFF_CORNER"):
        spice.corner()


def test_corner_unset(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(SimulationError, match="SIGNOFF_CORNER"):
        spice.corner()


def test_supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    assert spice.supply() == pytest.approx(1.71)


@pytest.mark.parametrize("text", [None, "", "high", "-1.8", "nan"])
def test_bad_supply(monkeypatch, text):
    if text is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", text)
    with pytest.raises(SimulationError, match="SIGNOFF_VDD"):
        spice.supply()


# numbers and figures

@pytest.mark.parametrize("text, value", [
    ("25p", 25e-12), ("1meg", 1e6), ("1m", 1e-3), ("1MEG", 1e6), ("10n", 10e-9), (".5u", 0.5e-6),
    ("2k", 2e3), ("40f", 40e-15), ("1e-9", 1e-9), ("-3.3", -3.3), ("6.01e-06", 6.01e-6), ("5ns", 5e-9),
    ("1mil", 25.4e-6), (3, 3.0), (2.5e-9, 2.5e-9)])
def test_parse_number(text, value):
    assert spice.parse_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "1.2.3", "nan", "inf", "--1", None, float("nan"), [1]])
def test_parse_number_garbled(text):
    with pytest.raises(ValueError):
        spice.parse_number(text)


def test_figure_line(capsys):
    spice.figure("static_phase_ps", np.float64(123.456789))
    spice.figure("locked", 1)
    assert capsys.readouterr().out == "static_phase_ps = 123.457\nlocked = 1\n"


@pytest.mark.parametrize("value", [None, float("nan"), float("inf"), "fast"])
def test_figure_without_value(capsys, value):
    with pytest.raises(SimulationError):
        spice.figure("power_mw", value)
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("name", ["", "power mw", "a=b", "1st"])
def test_figure_bad_name(name):
    with pytest.raises(SimulationError):
        spice.figure(name, 1.0)


def test_schematic_includes_only_missing_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco vctrl b0 b1 b2 ivco outp outn vdd vss\n.ends\n")
    lines = spice.schematic_includes(netlist, ("bias", "vco", "obuf"))
    assert lines == [f'.include "{spice.ROOT / "cells" / "bias.sp"}"', f'.include "{spice.ROOT / "cells" / "obuf.sp"}"']
    netlist.write_text(netlist.read_text() + ".SUBCKT bias en icp ivco ibuf1 ibuf2 iamp vdd vss\n.ends\n"
                       ".subckt obuf inp inn ibuf out vdd vss\n.ends\n")
    assert spice.schematic_includes(netlist, ("bias", "vco", "obuf")) == []


def test_schematic_includes_unknown_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco a b\n.ends\n")
    with pytest.raises(SimulationError):
        spice.schematic_includes(netlist, ("nocell",))


def test_serial_library_runs_a_region_once_on_the_calling_thread(tmp_path):
    library = spice.serial_openmp(tmp_path / "deck.openmp.so")
    calls = []
    body_type = ctypes.CFUNCTYPE(None, ctypes.c_void_p)
    body = body_type(lambda data: calls.append((data, threading.get_ident())))
    entry = ctypes.CDLL(str(library)).GOMP_parallel
    entry.argtypes = [body_type, ctypes.c_void_p, ctypes.c_uint, ctypes.c_uint]
    entry(body, 1234, 8, 0)
    assert calls == [(1234, threading.get_ident())]


def test_serial_library_without_its_source_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "SERIAL", tmp_path / "tb" / "openmp_serial.c")
    (tmp_path / "deck.openmp.so").write_text("stale")
    with pytest.raises(SimulationError):
        spice.serial_openmp(tmp_path / "deck.openmp.so")
    assert not (tmp_path / "deck.openmp.so").exists()


@pytest.mark.parametrize("serial", [False, True])
def test_run_deck_preloads_only_when_asked(monkeypatch, tmp_path, serial):
    seen = {}

    def ngspice(command, cwd, env, **options):
        seen.update(env)
        return subprocess.CompletedProcess(command, 0, "", "")

    compile_library = subprocess.run
    monkeypatch.setenv("LD_PRELOAD", "other.so")
    monkeypatch.setattr(spice.subprocess, "run", lambda command, **options:
                        ngspice(command, **options) if command[0] == "ngspice" else compile_library(command, **options))
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.end\n")
    spice.run_deck(deck, serial=serial)
    expected = f"{tmp_path / 'deck.openmp.so'} other.so" if serial else "other.so"
    assert seen["LD_PRELOAD"] == expected
    assert seen["OMP_NUM_THREADS"] == "1"
