"""Reading ngspice wrdata tables and rusage reports."""
import math
import re
from pathlib import Path

import numpy


class WaveformError(ValueError):
    pass


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as arrays by name."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()

    # Lines starting with '#' are skipped, so generated test tables can say where they come from.
    numbered = [(number, line) for number, line in enumerate(lines, start=1) if not line.lstrip().startswith("#")]
    if not numbered:
        raise WaveformError(f"{path}: empty waveform file")
    header_number, header_line = numbered[0]
    header = header_line.split()
    missing = [name for name in names if name not in header]
    if missing:
        raise WaveformError(f"{path}:{header_number}: columns {', '.join(missing)} missing from the header ({' '.join(header)})")

    time_column = header.index("time") if "time" in header else None
    rows = []
    for number, line in numbered[1:]:
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)} (truncated line?)")
        values = []
        for name, field in zip(header, fields):
            try:
                value = float(field)
            except ValueError:
                raise WaveformError(f"{path}:{number}: {name} is not a number: {field!r}") from None
            if not math.isfinite(value):
                raise WaveformError(f"{path}:{number}: {name} is not finite: {field!r}")
            values.append(value)
        if time_column is not None and rows and values[time_column] < rows[-1][time_column]:
            raise WaveformError(f"{path}:{number}: time goes backwards")
        rows.append(values)
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two samples")

    table = numpy.array(rows)
    return {name: table[:, header.index(name)] for name in names}


def read_cpu_time(path):
    """Total analysis time in seconds from the output of ngspice's rusage."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such rusage file")
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = re.match(r"\s*Total analysis time \(seconds\)\s*=\s*(\S*)", line)
        if not match:
            continue
        try:
            seconds = float(match.group(1))
        except ValueError:
            raise WaveformError(f"{path}:{number}: analysis time is not a number: {match.group(1)!r}") from None
        if not math.isfinite(seconds) or seconds < 0:
            raise WaveformError(f"{path}:{number}: analysis time is not a finite positive number: {match.group(1)!r}")
        return seconds
    raise WaveformError(f"{path}: no 'Total analysis time (seconds)' line")
