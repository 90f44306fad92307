"""Edge finding in ngspice wrdata files"""

import math


def read_columns(path, scale="time", names=()):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from vector name to a list of floats. Raises ValueError
    on a header that does not start with the scale or lacks one of names,
    a ragged or unparsable row, a non-finite value, a file with fewer than
    two rows or a scale that runs backwards.
    """
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != scale:
            raise ValueError(f"{path}: no wrdata header with {scale} first")
        if len(set(header)) != len(header):
            raise ValueError(f"{path}: repeated column name")
        missing = [name for name in names if name not in header]
        if missing:
            raise ValueError(f"{path}: no {', '.join(missing)}")
        columns = {name: [] for name in header}
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number") from None
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"{path}:{number}: non-finite value")
            for name, value in zip(header, values):
                columns[name].append(value)
    steps = columns[scale]
    if len(steps) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    if any(later < earlier for earlier, later in zip(steps, steps[1:])):
        raise ValueError(f"{path}: {scale} runs backwards")
    return columns


def crossings(time, values, level, direction):
    """Times at which values cross level, linearly interpolated.

    direction is "rise" or "fall". A sample that sits exactly on the level
    counts as the crossing, once.
    """
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be rise or fall, not {direction!r}")
    sign = 1.0 if direction == "rise" else -1.0
    found = []
    for index in range(1, len(time)):
        before = sign * (values[index - 1] - level)
        after = sign * (values[index] - level)
        if before < 0.0 <= after:
            fraction = before / (before - after)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def count_between(edges, start, stop):
    """Number of edges at or after start and before stop."""
    return sum(1 for edge in edges if start <= edge < stop)


def cycles_between(clock_edges, marks):
    """Clock edges counted between each mark and the next one.

    Returns one count per interval, so one fewer than the marks.
    """
    return [count_between(clock_edges, start, stop) for start, stop in zip(marks, marks[1:])]


def last_before(edges, moment):
    """The latest edge before moment, or None."""
    earlier = [edge for edge in edges if edge < moment]
    return earlier[-1] if earlier else None


def first_after(edges, moment):
    """The earliest edge after moment, or None."""
    for edge in edges:
        if edge > moment:
            return edge
    return None
