import math

import numpy as np

from matcid import MeasureError


class Waves:
    def __init__(self, path, names, columns):
        self.path = path
        self.names = names
        self._columns = dict(zip(names, columns))

    @property
    def time(self):
        return self._columns["time"]

    def __contains__(self, name):
        return bool(self._matches(name))

    def _matches(self, name):
        key = name.strip().lower()
        candidates = {key}
        if key.startswith("v(") and key.endswith(")"):
            candidates.add(key[2:-1])
        elif key.startswith("i(") and key.endswith(")"):
            candidates.add(key[2:-1] + "#branch")
        elif "(" not in key:
            candidates.add("v(" + key + ")")
        return [known for known in self.names if known in candidates]

    def get(self, name):
        # a vector made with "let" is written under its bare name, so v(ckp) and ckp are the same request
        found = self._matches(name)
        if not found:
            raise MeasureError(f"{self.path}: no vector {name} (has {' '.join(self.names)})")
        if len(found) > 1:
            raise MeasureError(f"{self.path}: {name} is ambiguous ({' '.join(found)})")
        return self._columns[found[0]]

    def __getitem__(self, name):
        return self.get(name)


def read_wrdata(path):
    with open(path) as stream:
        lines = stream.read().splitlines()

    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: header must start with 'time' (wrdata needs wr_singlescale and wr_vecnames)")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated vector name in header")

    rows = [line.split() for line in lines[1:]]
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")

    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        for number, fields in enumerate(rows, start=2):
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    raise MeasureError(f"{path}:{number}: non-numeric field '{field}'") from None
        raise MeasureError(f"{path}: non-numeric data") from None
    finite = np.all(np.isfinite(table), axis=1)
    if not np.all(finite):
        raise MeasureError(f"{path}:{int(np.argmin(finite)) + 2}: non-finite value")

    steps = np.diff(table[:, 0])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 3
        raise MeasureError(f"{path}:{row}: time does not increase")

    return Waves(str(path), names, [table[:, column] for column in range(len(names))])


def read_params(path, numeric=True):
    params = {}
    with open(path) as stream:
        lines = stream.read().splitlines()

    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text:
            continue
        name, equals, value = text.partition("=")
        name = name.strip().lower()
        value = value.strip()
        if not equals or not name or not value:
            raise MeasureError(f"{path}:{number}: expected 'name = value', got '{text}'")
        if name in params:
            raise MeasureError(f"{path}:{number}: {name} given twice")
        if numeric:
            try:
                value = float(value)
            except ValueError:
                raise MeasureError(f"{path}:{number}: {name} is not a number ('{value}')") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {name} is not finite")
        params[name] = value

    if not params:
        raise MeasureError(f"{path}: no parameters")
    return params


def require(params, names, path="parameters"):
    missing = [name for name in names if name not in params]
    if missing:
        raise MeasureError(f"{path}: missing {' '.join(missing)}")
    return [params[name] for name in names]


def check_trace(time, *signals):
    time = _array(time)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("trace needs at least two time points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasureError("time must be finite and increasing")
    checked = []
    for signal in signals:
        signal = _array(signal)
        if signal.shape != time.shape:
            raise MeasureError(f"signal has {signal.size} points, time has {time.size}")
        if not np.all(np.isfinite(signal)):
            raise MeasureError("signal has non-finite values")
        checked.append(signal)
    return time, checked


def _array(values):
    try:
        return np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("trace holds values that are not numbers") from None


def check_window(time, start, stop):
    # allow rounding at the ends, as when the window ends at the tran stop time
    slack = 1e-9 * (time[-1] - time[0])
    if not (np.isfinite(start) and np.isfinite(stop) and start < stop):
        raise MeasureError(f"bad window {start:g}..{stop:g} s")
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"window {start:g}..{stop:g} s is not inside the trace {time[0]:g}..{time[-1]:g} s")
    return max(start, time[0]), min(stop, time[-1])
