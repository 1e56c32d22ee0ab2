from dataclasses import dataclass
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


@dataclass(frozen=True)
class Waves:
    path: Path
    names: tuple
    data: np.ndarray

    @property
    def time(self):
        return self.data[:, 0]

    @property
    def scale(self):
        return self.data[:, 0]

    def __contains__(self, name):
        return vector_key(name) in self._index()

    def column(self, name):
        index = self._index().get(vector_key(name))
        if index is None:
            raise WaveformError(
                f"{self.path}: no column {name!r} (columns: {' '.join(self.names)})"
            )
        return self.data[:, index]

    def _index(self):
        return {vector_key(name): i for i, name in enumerate(self.names)}


def vector_key(name):
    # ngspice names a branch current either i(vdda) or vdda#branch, and keeps the case of v(...)
    key = name.strip().lower()
    if key.endswith("#branch"):
        key = f"i({key[:-len('#branch')]})"
    return key


def read_wrdata(path, scale="time"):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The scale is the first column, time for a transient and frequency for an ac sweep.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = path.read_text(errors="replace").rstrip().splitlines()
    if not lines:
        raise WaveformError(f"{path}: empty waveform file")

    # HEADER
    names = tuple(lines[0].split())
    if not names or names[0].lower() != scale:
        raise WaveformError(
            f"{path}: the first line must name the columns starting with '{scale}' "
            "(set wr_singlescale and wr_vecnames before wrdata)"
        )
    keys = [vector_key(name) for name in names]
    repeated = sorted({name for name, key in zip(names, keys) if keys.count(key) > 1})
    if repeated:
        raise WaveformError(f"{path}: repeated column names {' '.join(repeated)}")
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two rows of data")

    # ROWS
    rows = [line.split() for line in lines[1:]]
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(names):
            raise WaveformError(
                f"{path}:{number}: {len(fields)} fields where the header names {len(names)}"
            )
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        for number, fields in enumerate(rows, start=2):
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    raise WaveformError(f"{path}:{number}: not a number: {field!r}") from None
        raise

    # VALUES
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, col = bad[0]
        raise WaveformError(
            f"{path}:{row + 2}: {names[col]} is {data[row, col]} ({len(bad)} values not finite)"
        )
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise WaveformError(
            f"{path}:{row + 2}: {scale} {data[row, 0]:.9g} does not increase "
            f"from {data[row - 1, 0]:.9g}"
        )
    return Waves(path, names, data)
