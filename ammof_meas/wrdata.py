"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A bench file or signal that cannot give a figure."""


def read(path):
    """Return {name: array} with the scale first; a name written twice in a row is complex."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two data rows")
    header = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: unparsed row ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasurementError(f"{path}: rows do not match the header {header}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite value")

    columns = {header[0]: data[:, 0]}
    index = 1
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def column(columns, name):
    if name not in columns:
        raise MeasurementError(f"no column {name}; have {sorted(columns)}")
    return columns[name]
