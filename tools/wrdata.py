"""Reader of ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import math
from pathlib import Path


def read_wrdata(path, names=None):
    """Columns of a wrdata file by vector name; every row must be complete and numeric."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path} has no data rows")
    header, rows = lines[0], lines[1:]
    if any(_is_number(word) for word in header):
        raise ValueError(f"{path} has no vector names in its first line")
    columns = {name: [] for name in header}
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise ValueError(f"{path}:{number} has {len(row)} values for {len(header)} names")
        for name, word in zip(header, row):
            value = float(word)
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number} holds {word}")
            columns[name].append(value)
    missing = [name for name in names or [] if name not in columns]
    if missing:
        raise ValueError(f"{path} has no {', '.join(missing)}")
    return columns


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True
