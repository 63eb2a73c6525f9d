"""Reading ngspice wrdata files and the primitives the measurements share."""
import json
import os
import re

import numpy as np


class MeasError(Exception):
    pass


class Wave(dict):
    """Columns by lower-case name; the first column is the axis."""

    def __init__(self, path, axis, columns):
        super().__init__(columns)
        self.path = path
        self.axis = axis

    def __getitem__(self, name):
        return super().__getitem__(name.lower())

    def __missing__(self, name):
        raise MeasError(f"{self.path}: no column '{name}' (has {', '.join(self)})")

    @property
    def x(self):
        return dict.__getitem__(self, self.axis)

    def expect_axis(self, name):
        if self.axis != name:
            raise MeasError(f"{self.path}: first column is '{self.axis}', expected '{name}'")


def read(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasError(f"{path}: cannot read: {error}") from None
    lines = text.splitlines()
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise MeasError(f"{path}: empty file")
    if not text.endswith("\n"):
        raise MeasError(f"{path}: line {len(lines)}: cut short, no end of line")  # a cut number still parses
    (_, names), rows = numbered[0], numbered[1:]
    names = [name.lower() for name in names]
    if _is_number(names[0]):
        raise MeasError(f"{path}: line 1: no header of column names")
    if len(rows) < 2:
        raise MeasError(f"{path}: truncated: {len(rows)} data row(s)")
    table = np.empty((len(rows), len(names)))
    for row, (number, fields) in enumerate(rows):
        if len(fields) != len(names):
            raise MeasError(f"{path}: line {number}: {len(fields)} fields, header has {len(names)}")
        bad = [field for field in fields if not _is_number(field)]
        if bad:
            raise MeasError(f"{path}: line {number}: '{bad[0]}' is not a number")
        table[row] = [float(field) for field in fields]
        if not np.all(np.isfinite(table[row])):
            raise MeasError(f"{path}: line {number}: a field is not finite")
    back = np.flatnonzero(np.diff(table[:, 0]) < 0)
    if back.size:
        raise MeasError(f"{path}: line {rows[back[0] + 1][0]}: {names[0]} decreases")
    columns = {}
    for name in dict.fromkeys(names):
        where = [i for i, other in enumerate(names) if other == name]
        if len(where) == 1:
            columns[name] = table[:, where[0]]
        elif len(where) == 2 and where[1] == where[0] + 1:
            columns[name] = table[:, where[0]] + 1j * table[:, where[1]]  # AC: real, imaginary
        else:
            raise MeasError(f"{path}: column '{name}' appears {len(where)} times")
    return Wave(path, names[0], columns)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def midlevel(y):
    return (np.min(y) + np.max(y)) / 2


def edges(x, y, level, direction="both"):
    """Times of crossings of level, linearly interpolated, with their direction."""
    s = np.asarray(y) - level
    rise = (s[:-1] < 0) & (s[1:] >= 0)
    fall = (s[:-1] >= 0) & (s[1:] < 0)
    found = []
    for kind, mask in (("rise", rise), ("fall", fall)):
        if direction in (kind, "both"):
            i = np.flatnonzero(mask)
            t = x[i] + (x[i + 1] - x[i]) * s[i] / (s[i] - s[i + 1])
            found += [(float(time), kind) for time in t]
    return sorted(found)


def lone_edges(x, y, kind, window):
    """The trigger's edges of one kind ("rise", "fall" or "both"), each with no edge of any kind within
    window after it, since a measurement window must not hold the next edge."""
    every = edges(x, y, midlevel(y))
    chosen = []
    for n, (t0, edge) in enumerate(every):
        if kind not in (edge, "both"):
            continue
        if n + 1 < len(every) and every[n + 1][0] < t0 + window:
            raise MeasError(f"the window of the edge at {t0:.6g} s holds the next edge at {every[n + 1][0]:.6g} s")
        chosen.append((t0, edge))
    return chosen


def at(x, y, t):
    if not x[0] <= t <= x[-1]:
        raise MeasError(f"time {t:.6g} s is outside the data [{x[0]:.6g}, {x[-1]:.6g}] s")
    return float(np.interp(t, x, y))


def span(x, y, t1, t2):
    """Samples of y on [t1, t2] with interpolated end points."""
    if not (x[0] <= t1 <= t2 <= x[-1]):
        raise MeasError(f"span [{t1:.6g}, {t2:.6g}] s is outside the data [{x[0]:.6g}, {x[-1]:.6g}] s")
    inside = (x > t1) & (x < t2)
    return (np.concatenate(([t1], x[inside], [t2])),
            np.concatenate(([at(x, y, t1)], y[inside], [at(x, y, t2)])))


def mean(x, y, t1, t2):
    if not t2 > t1:
        raise MeasError(f"empty span [{t1:.6g}, {t2:.6g}] s")
    xs, ys = span(x, y, t1, t2)
    return float(np.sum((ys[1:] + ys[:-1]) * np.diff(xs)) / 2 / (t2 - t1))


def final_value(x, y, t0, window, final_span):
    """The end of the window that follows an edge at t0, and the final value: the mean over the window's
    last final_span. The window must lie within the data."""
    t_end = t0 + window
    if t_end > x[-1]:
        raise MeasError(f"window of the edge at {t0:.6g} s ends at {t_end:.6g} s, after the data ({x[-1]:.6g} s)")
    return t_end, mean(x, y, t_end - final_span, t_end)


def printed(path, name):
    """The values of the lines 'name = number' that a bench's log holds, in order."""
    if not os.path.isfile(path):
        raise MeasError(f"no {path}")
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$")
    values = []
    with open(path, errors="replace") as handle:
        for line in handle:
            match = pattern.match(line)
            if match:
                try:
                    values.append(float(match.group(1)))
                except ValueError:
                    raise MeasError(f"{path}: {name} is not a number: {match.group(1)}") from None
    return values


def in_file(path, measure, *args):
    """Runs measure on one file; errors name the file."""
    wave = read(path)
    try:
        return measure(wave, *args)
    except MeasError as error:
        message = str(error)
        raise MeasError(message if message.startswith(f"{path}:") else f"{path}: {message}") from None


def load_record(path, keys, prog):
    """A corner's JSON record, as a doc generator reads it: None where the run left none, and a stop with
    the file's name where it cannot be read or lacks one of keys."""
    try:
        with open(path) as handle:
            record = json.load(handle)
    except FileNotFoundError:
        return None
    except (OSError, ValueError) as error:
        raise SystemExit(f"{prog}: {path}: {error}")
    for key in keys:
        if key not in record:
            raise SystemExit(f"{prog}: {path}: no '{key}'")
    return record
