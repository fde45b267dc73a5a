import numpy as np


class WaveError(ValueError):
    pass


def read_wrdata(path, needed):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise WaveError(f"{path} holds no data")
    width = len(header)
    try:
        data = np.array([[float(value) for value in row] for row in rows if len(row) == width])
    except ValueError as error:
        raise WaveError(f"{path} has a line that is not numbers: {error}") from error
    if len(data) != len(rows):
        raise WaveError(f"{path} has rows of the wrong width")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in needed if name.lower() not in columns]
    if missing:
        raise WaveError(f"{path} lacks {', '.join(missing)}")
    if np.any(np.diff(columns[header[0].lower()]) < 0):
        raise WaveError(f"{path} has a time axis that goes backwards")
    return columns


def crossings(time, value, level, rising):
    """Times where value crosses level, by linear interpolation."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, value, instants):
    return np.interp(instants, time, value)
