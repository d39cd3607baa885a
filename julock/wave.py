from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path, scale="time"):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    scale names the first column: time for a transient, v-sweep or i-sweep for a dc sweep.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"missing waveform file {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    names = lines[0].split()
    if not names or names[0] != scale:
        raise WaveformError(f"{path}: first column is not {scale}")
    if len(names) < 2:
        raise WaveformError(f"{path}: no signal columns")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: a column name appears twice")

    body = lines[1:]
    for row, line in enumerate(body, start=1):
        if len(line.split()) != len(names):
            raise WaveformError(f"{path}: sample row {row} does not hold {len(names)} values")
    if len(body) < 2:
        raise WaveformError(f"{path}: fewer than two samples")
    try:
        table = np.array(" ".join(body).split(), dtype=float).reshape(len(body), len(names))
    except ValueError:
        raise WaveformError(f"{path}: a sample is not numeric") from None
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: non-finite sample")
    if np.any(np.diff(table[:, 0]) < 0):
        raise WaveformError(f"{path}: {scale} runs backwards")
    return {name: table[:, column] for column, name in enumerate(names)}
