from pathlib import Path

import numpy as np
import pytest

from julock.wave import WaveformError, read_wrdata

CASE = Path(__file__).parent / "cases" / "rc_pulse.dat"


def variant(tmp_path, lines):
    path = tmp_path / "variant.dat"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_reads_columns_by_name():
    waves = read_wrdata(CASE)
    assert list(waves) == ["time", "v(in)", "v(out)", "i(vin)"]
    assert waves["time"][0] == 0.0
    assert waves["time"][-1] == pytest.approx(5e-9, rel=1e-12)
    assert np.all(np.diff(waves["time"]) > 0)
    assert waves["v(in)"][-1] == pytest.approx(1.8, rel=1e-12)


def test_columns_keep_their_order():
    # 1 ns time constant after a step at 1.05 ns, and the source current into its + terminal
    waves = read_wrdata(CASE)
    assert waves["v(out)"][-1] == pytest.approx(1.8 * (1 - np.exp(-3.95)), rel=2e-3)
    assert waves["i(vin)"] == pytest.approx(-(waves["v(in)"] - waves["v(out)"]) / 1e3, abs=1e-9)


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="missing"):
        read_wrdata(tmp_path / "absent.dat")


def test_errors_are_value_errors(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "absent.dat")


def test_truncated_row(tmp_path):
    lines = CASE.read_text().splitlines()
    cut = lines[-1][: len(lines[-1]) // 2]
    with pytest.raises(WaveformError, match="row"):
        read_wrdata(variant(tmp_path, lines[:-1] + [cut]))


def test_truncated_number(tmp_path):
    lines = CASE.read_text().splitlines()
    cut = lines[-1].rstrip()[:-2]
    with pytest.raises(WaveformError):
        read_wrdata(variant(tmp_path, lines[:-1] + [cut]))


def test_backwards_time(tmp_path):
    lines = CASE.read_text().splitlines()
    lines[10], lines[11] = lines[11], lines[10]
    with pytest.raises(WaveformError, match="backwards"):
        read_wrdata(variant(tmp_path, lines))


@pytest.mark.parametrize("lines", [
    [],
    [" time v(a)"],
    [" time v(a)", " 0 1"],
    [" v(a) time", " 0 1", " 1 1"],
    [" time", " 0", " 1"],
    [" time v(a) v(a)", " 0 1 1", " 1 1 1"],
    [" time v(a)", " 0 1", " 1e-9 one"],
    [" time v(a)", " 0 1", " 1e-9 nan"],
    [" time v(a)", " 0 1", " 1e-9 1 2"],
])
def test_garbled(tmp_path, lines):
    with pytest.raises(WaveformError):
        read_wrdata(variant(tmp_path, lines))


def test_binary_garbage(tmp_path):
    path = tmp_path / "garbage.dat"
    path.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(WaveformError):
        read_wrdata(path)
