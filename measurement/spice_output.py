import math
import re
from pathlib import Path

import numpy as np

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class MeasurementError(RuntimeError):
    """An ngspice output that can't give the figure asked for."""


def read_figures(text, names):
    """Pick the named `name = number` lines out of a run's output; the last one of a name wins."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"garbled figure line: {line.strip()!r}") from None
            if not math.isfinite(value):
                raise MeasurementError(f"figure {match.group(1)} is not finite: {line.strip()!r}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"figures missing from the output: {', '.join(missing)}")
    return found


def read_table(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames into named columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no table at {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise MeasurementError(f"table {path} has no data rows")
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasurementError(f"table {path} lacks columns {', '.join(missing)}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasurementError(f"garbled row in {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasurementError(f"table {path} has rows of the wrong width")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"table {path} holds a value that is not finite")
    return {name: data[:, header.index(name)] for name in columns}
