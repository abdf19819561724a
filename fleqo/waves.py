"""Transient waveforms from ngspice raw and wrdata files."""

import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


class Waves:
    """Vectors of one transient run or DC sweep, looked up by ngspice's lower-case names.

    The first vector is the scale: time, or the swept source's value.
    """

    def __init__(self, names, columns, scale="time"):
        names = [name.strip().lower() for name in names]
        if not names or names[0] != scale:
            raise MeasureError(f"the first vector is {names[0] if names else 'missing'}, not {scale}")
        self.scale_name = scale
        if len(columns) != len(names):
            raise MeasureError(f"{len(names)} names for {len(columns)} vectors")
        self._vectors = {}
        for name, column in zip(names, columns):
            column = np.array(column, dtype=float)
            column.setflags(write=False)
            self._vectors.setdefault(name, column)
        self.names = list(self._vectors)

        points = self.scale
        if len(points) < 2:
            raise MeasureError(f"the run holds {len(points)} points")
        if np.any(np.diff(points) < 0):
            raise MeasureError(f"{scale} runs backwards")

    @property
    def scale(self):
        return self[self.scale_name]

    @property
    def time(self):
        if self.scale_name != "time":
            raise MeasureError(f"a sweep of {self.scale_name} has no time")
        return self.scale

    def __contains__(self, name):
        return self._find(name) is not None

    def __getitem__(self, name):
        found = self._find(name)
        if found is None:
            raise MeasureError(f"no vector {name} among {len(self.names)} ({', '.join(self.names[:6])}, ...)")

        # Checked on use, so that a stray nan in a node nobody reads can't void a run
        vector = self._vectors[found]
        if not np.all(np.isfinite(vector)):
            raise MeasureError(f"{found} holds nan or inf")
        return vector

    def _find(self, name):
        key = str(name).strip().lower()
        inner = re.fullmatch(r"([vi])\((.+)\)", key)
        if inner and inner[1] == "v":
            candidates = [key, inner[2]]
        elif inner:
            candidates = [key, inner[2] + "#branch"]
        elif key.endswith("#branch"):
            candidates = [key, f"i({key.removesuffix('#branch')})"]
        else:
            candidates = [key, f"v({key})"]
        return next((candidate for candidate in candidates if candidate in self._vectors), None)


def _read_bytes(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no file {path}")
    data = path.read_bytes()
    if not data.strip():
        raise MeasureError(f"{path} is empty")
    return data


def read_plots(path):
    """Every plot of an ngspice raw file, binary or ascii, real or complex, as (header, names, values)."""
    data = _read_bytes(path)
    plots, position = [], 0
    while position < len(data):
        if not data[position:].strip():
            break
        header, names, points, position = _raw_header(data, position, path)
        parts = 2 if header["complex"] else 1
        if header["kind"] == "binary":
            size = points * len(names) * parts * 8
            block = data[position:position + size]
            if len(block) != size:
                raise MeasureError(f"{path} is cut short: {len(block)} of {size} data bytes")
            values = np.frombuffer(block, dtype="<f8").reshape(points, len(names), parts)
            values = values[:, :, 0] + 1j * values[:, :, 1] if header["complex"] else values[:, :, 0]
            position += size
        else:
            values, position = _ascii_values(data, position, points, len(names), path, header["complex"])
        plots.append((header, names, values))
    return plots


def _real_plot(path, plot, scale, kind):
    """Waves of one real plot of the raw file whose first vector is scale, counting only such plots."""
    found = [(names, values) for header, names, values in read_plots(path) if names and names[0] == scale and not header["complex"]]
    if not found:
        raise MeasureError(f"{path} holds no {kind}")
    try:
        names, values = found[plot]
    except IndexError:
        raise MeasureError(f"{path} holds {len(found)} {kind}s, not {kind} {plot}") from None
    return Waves(names, list(values.T), scale=scale)


def read_raw(path, plot=-1):
    """The transient plot of an ngspice raw file, binary or ascii.

    A file that holds several plots (appendwrite) is read whole, and plot
    indexes its transient plots only, so the default is the last run.
    """
    return _real_plot(path, plot, "time", "transient plot")


SWEEP = "v(v-sweep)"


def read_sweep(path, plot=-1):
    """A DC sweep of a voltage source from an ngspice raw file, its level as the scale."""
    return _real_plot(path, plot, SWEEP, "DC sweep of a voltage source")


def _raw_header(data, position, path):
    header, names = {"complex": False}, []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"{path}: the header ends without Binary: or Values:")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            header["kind"] = key
            break
        if key == "variables":
            count = header.get("no. variables")
            if count is None:
                raise MeasureError(f"{path}: Variables: comes before No. Variables:")
            for _ in range(count):
                end = data.find(b"\n", position)
                line = data[position:end].decode("latin-1").rstrip("\r")
                position = end + 1
                # noise vectors carry spaces in their names, so tabs come first
                fields = [field.strip() for field in line.split("\t") if field.strip()]
                if len(fields) < 3:
                    fields = line.split()
                if end < 0 or len(fields) < 3 or not fields[0].isdigit():
                    raise MeasureError(f"{path}: garbled variable list")
                names.append(fields[1].lower())
        elif key in ("no. variables", "no. points"):
            try:
                header[key] = int(value)
            except ValueError:
                raise MeasureError(f"{path}: garbled header line '{line}'") from None
        elif key == "flags":
            header["complex"] = "complex" in value.lower()
        elif len(header) == 1 and key != "title":
            raise MeasureError(f"{path} does not begin like an ngspice raw file")
        else:
            header.setdefault(key, value.strip())

    if "no. points" not in header or not names:
        raise MeasureError(f"{path}: the header gives no points or no variables")
    return header, names, header["no. points"], position


def _ascii_values(data, position, points, count, path, complex_data=False):
    following = data.find(b"\nTitle:", position)
    end = len(data) if following < 0 else following + 1
    words = data[position:end].decode("latin-1").split()
    if len(words) != points * (count + 1):
        raise MeasureError(f"{path}: {len(words)} values where {points} points need {points * (count + 1)}")
    table = np.array(words, dtype=object).reshape(points, count + 1)
    if list(table[:, 0]) != [str(number) for number in range(points)]:
        raise MeasureError(f"{path}: the point numbers are out of order")
    try:
        if complex_data:
            values = np.array([[complex(*map(float, word.split(","))) for word in row] for row in table[:, 1:]])
        else:
            values = table[:, 1:].astype(float)
    except (TypeError, ValueError):
        raise MeasureError(f"{path}: a value is not a number") from None
    return values.reshape(points, count), end


def read_wrdata(path):
    """A wrdata table written with wr_singlescale and wr_vecnames."""
    text = _read_bytes(path).decode("latin-1")
    lines = [line for line in text.splitlines() if line.strip()]
    names = lines[0].split()
    if names.count("time") != 1 or names[0] != "time":
        raise MeasureError(f"{path}: the header must start with one time column (set wr_singlescale and wr_vecnames)")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(words)} values for {len(names)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numbers") from None
    if not rows:
        raise MeasureError(f"{path} has names but no data")
    return Waves(names, list(np.array(rows).T))


def window(t, v, t_start, t_stop):
    """Samples of v within [t_start, t_stop], with both ends interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError(f"time and value differ in shape or are too short ({t.shape}, {v.shape})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the trace holds nan or inf")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    if not t_stop > t_start:
        raise MeasureError(f"empty window {t_start:g} to {t_stop:g} s")

    # ngspice ends a run within a rounding error of its stop time, not on it
    slack = 1e-9 * (t_stop - t_start)
    if t_start < t[0] - slack or t_stop > t[-1] + slack:
        raise MeasureError(f"window {t_start:g} to {t_stop:g} s lies outside the run ({t[0]:g} to {t[-1]:g} s)")
    t_start, t_stop = max(t_start, t[0]), min(t_stop, t[-1])

    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, v)], v[inside], [np.interp(t_stop, t, v)]))
    return times, values
