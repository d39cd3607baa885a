from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"missing waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveformError(f"{path}: no samples")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise WaveformError(f"{path}: first column is not time")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise WaveformError(f"{path}: unreadable sample ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise WaveformError(f"{path}: rows do not match the {len(names)} named columns")
    if np.any(np.diff(table[:, 0]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return {name: table[:, column] for column, name in enumerate(names)}
