"""Reading ngspice wrdata tables."""
import math
from pathlib import Path


class WaveformError(ValueError):
    pass


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as lists by name."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveformError(f"{path}: empty waveform file")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise WaveformError(f"{path}: columns {missing} missing from header {header}")
    index = {name: header.index(name) for name in names}
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from None
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise WaveformError(f"{path}:{number}: not a finite number")
        for name, column in index.items():
            columns[name].append(values[column])
    if len(columns[names[0]]) < 2:
        raise WaveformError(f"{path}: fewer than two samples")
    return columns
