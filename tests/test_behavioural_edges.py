import numpy as np
import pytest

from model.run_behavioural import RunError, comparisons, read_edges, settled_after

HEADER = "\n**** Results Data ****\n\nTime or Step\nrefd\nfbd\n\n\n"
FOOTER = "\n**** Messages ****\n\n**** Statistics ****\nTransient analysis load calls: 10\n"


def write(tmp_path, rows):
    path = tmp_path / "edges.txt"
    path.write_text(HEADER + "\n".join(rows) + "\n" + FOOTER)
    return path


def test_lag_on_both_edges(tmp_path):
    path = write(tmp_path, [
        "0.0e+00    0s    0s",
        "1.0e-08    1s    0s",
        "1.2e-08    1s    1s",
        "2.9e-08    1s    0s",
        "3.0e-08    0s    0s",
    ])
    pairs = comparisons(read_edges(path), 40e-9)
    assert pairs[:, 0] == pytest.approx([10e-9, 30e-9])
    assert pairs[:, 1] == pytest.approx([2e-9, -1e-9])


def test_edges_pair_only_with_their_own_kind(tmp_path):
    # a falling fb edge half a nanosecond after the rising reference edge must not count
    path = write(tmp_path, [
        "0.0e+00    0s    1s",
        "1.0e-08    1s    1s",
        "1.05e-08   1s    0s",
        "1.3e-08    1s    1s",
        "3.0e-08    0s    1s",
        "3.2e-08    0s    0s",
    ])
    pairs = comparisons(read_edges(path), 40e-9)
    assert pairs[:, 1] == pytest.approx([3e-9, 2e-9])


def test_garbled_and_missing_input_fail(tmp_path):
    with pytest.raises(RunError):
        read_edges(write(tmp_path, ["0.0e+00    0s"]))
    with pytest.raises(RunError):
        read_edges(write(tmp_path, ["1.0e-08x    0s    1s"]))
    with pytest.raises(RunError):
        read_edges(tmp_path / "absent.txt")
    (tmp_path / "empty.txt").write_text("nothing here\n")
    with pytest.raises(RunError):
        read_edges(tmp_path / "empty.txt")


def test_settling_takes_the_comparison_after_the_last_miss():
    times = np.arange(7) * 20e-9
    errors = np.array([100, 50, 30, 10, -25, 5, 1]) * 1e-12
    assert settled_after(times, errors, 20e-12) == pytest.approx(100e-9)
    with pytest.raises(RunError):
        settled_after(times, errors[::-1], 20e-12)
