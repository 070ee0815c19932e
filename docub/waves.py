"""Waveform files written by ngspice's wrdata, and sampling at clock edges."""

import os
import sys
from pathlib import Path

import numpy as np

SAMPLE_LEAD = 20e-9


class WaveformError(ValueError):
    pass


def _key(name):
    key = name.strip().lower()
    if key.startswith("v(") and key.endswith(")"):
        key = key[2:-1]
    return key


class Waves:
    def __init__(self, path, names, data):
        self.path = Path(path)
        self.names = list(names)
        self._columns = {_key(name): data[:, i] for i, name in enumerate(names)}

    def _find(self, name):
        key = _key(name)
        if key in self._columns:
            return key

        # A probe inside the instance, such as v(xdut.vcm), answers for v(vcm) when it is
        # the only one of that name.
        inner = [column for column in self._columns if column.endswith("." + key)]
        if len(inner) > 1:
            raise WaveformError(f"{self.path}: {name!r} matches {' '.join(inner)}")
        return inner[0] if inner else None

    def __contains__(self, name):
        return self._find(name) is not None

    def __getitem__(self, name):
        key = self._find(name)
        if key is None:
            raise WaveformError(f"{self.path}: no column {name!r} (has {' '.join(self.names)})")
        return self._columns[key]

    def alias(self, name, other):
        """Lets other stand for name where the file has only other (VOUT is o1)."""
        if name in self:
            return
        if other not in self:
            raise WaveformError(f"{self.path}: missing column {name} (or {other})")
        self._columns[_key(name)] = self[other]

    @property
    def time(self):
        return self["time"]

    def require(self, *names):
        missing = [name for name in names if name not in self]
        if missing:
            raise WaveformError(
                f"{self.path}: missing column(s) {' '.join(missing)} "
                f"(has {' '.join(self.names)})")

    def window(self, start, stop=None):
        time = self.time
        stop = time[-1] if stop is None else stop
        return (time >= start) & (time <= stop)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    names = lines[0].split()
    if names[0].lower() != "time":
        raise WaveformError(f"{path}: header must start with 'time', found {lines[0]!r}")
    if len({_key(name) for name in names}) != len(names):
        raise WaveformError(f"{path}: repeated column name in {lines[0]!r}")
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two rows of data")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(
                f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite value in the data")

    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time is not increasing")
    return Waves(path, names, data)


def clock_high(clock):
    high = float(np.max(clock))
    if high - float(np.min(clock)) < 0.1 * abs(high) or high <= 0:
        raise WaveformError("clock column does not toggle")
    return high


def falling_edges(time, clock, level=None):
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if level is None:
        level = clock_high(clock) / 2
    above = clock >= level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    if index.size == 0:
        raise WaveformError("no falling edge of the clock")

    # Interpolated crossing within each straddling step
    t0, t1 = time[index], time[index + 1]
    v0, v1 = clock[index], clock[index + 1]
    return t0 + (v0 - level) / (v0 - v1) * (t1 - t0)


def sample_before(time, signal, edges, lead=SAMPLE_LEAD):
    time = np.asarray(time, dtype=float)
    at = np.asarray(edges, dtype=float) - lead
    if at.size and (at[0] < time[0] or at[-1] > time[-1]):
        raise WaveformError("sampling instant outside the waveform")
    return np.interp(at, time, np.asarray(signal, dtype=float))


# Run folder and figures of a bench's post script

def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveformError("SIGNOFF_DIR is not set")
    if not Path(folder).is_dir():
        raise WaveformError(f"SIGNOFF_DIR {folder} is not a folder")
    return Path(folder)


def print_figures(program, figures):
    """Print 'name = value' lines, or fail on the first value that is not finite. Returns the exit code."""
    for name, value in figures:
        if not np.isfinite(value):
            print(f"{program}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures:
        print(f"{name} = {value:.7g}")
    return 0
