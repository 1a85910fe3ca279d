import dataclasses
import math
import re
from pathlib import Path

import numpy as np

EDGES = ("rise", "fall")


class MeasureError(ValueError):
    pass


# WRDATA FILES

# wrdata writes every value as "% .Ne" with one N for the whole file, and ends each row with a newline.
_WRDATA_VALUE = re.compile(r"-?\d\.(\d+)e[+-]\d{2,3}")


@dataclasses.dataclass(frozen=True)
class Stop:
    """Where the transient behind a wrdata file ended.

    A run ends at its stop time, or earlier on a `stop when` condition, which is given only when the
    log reports it met. rows is the count of data rows that ngspice reports in its log, where known.
    """
    time: float
    condition: str = ""
    rows: int | None = None


def read_wrdata(path, names=None, stop=None):
    """Read a table written by ngspice `wrdata` with wr_singlescale and wr_vecnames set.

    The header holds the vector names as ngspice prints them, lowercase and
    with the access function (` time  v(a)  i(vin)`), padded with spaces.
    Names are matched without regard to case. Returns a dict of arrays keyed
    by 'time' and by each requested name as given, or by every column when
    names is None.

    stop is the run's stop time in seconds or a Stop. The file must be whole:
    its last row ends its line, every value has the form wrdata prints, and
    the last row lies at the stop time (or meets the stop condition).
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    if not text.strip():
        raise MeasureError(f"{path}: empty file")
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: cut short, its last row does not end its line")
    if stop is None:
        raise MeasureError(f"{path}: no stop time to check the run against")
    if not isinstance(stop, Stop):
        stop = Stop(float(stop))

    lines = text[:-1].split("\n")
    header = [name.lower() for name in lines[0].split()]
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: first column is {lines[0].split()[:1]}, not time (is wr_vecnames set?)")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated column names (is wr_singlescale set?)")

    # data rows
    digits = None
    data = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}: row {number} has {len(fields)} fields, header has {len(header)}")
        for column, field in zip(header, fields):
            match = _WRDATA_VALUE.fullmatch(field)
            if not match or len(match[1]) != (digits or len(match[1])):
                raise MeasureError(f"{path}: row {number}, {column}: {field!r} is not a value as wrdata writes it "
                                   "(cut or garbled)")
            digits = len(match[1])
        values = [float(field) for field in fields]
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: row {number} is not finite")
        data.append(values)
    if len(data) < 2:
        raise MeasureError(f"{path}: {len(data)} data rows, at least 2 needed")
    table = np.array(data)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    _check_end(path, header, table, stop, digits)

    # column selection
    if names is None:
        return {name: table[:, index] for index, name in enumerate(header)}
    if isinstance(names, str):
        names = [names]
    result = {"time": table[:, 0]}
    for name in names:
        try:
            index = header.index(name.lower())
        except ValueError:
            raise MeasureError(f"{path}: no column {name!r} (columns: {' '.join(header)})") from None
        result[name] = table[:, index]
    return result


_CONDITION = re.compile(r"\s*(\S+)\s*(>=|<=|>|<|ge|le|gt|lt)\s*(\S+)\s*", re.I)
_COMPARE = {">": np.greater, "gt": np.greater, "<": np.less, "lt": np.less,
            ">=": np.greater_equal, "ge": np.greater_equal, "<=": np.less_equal, "le": np.less_equal}


def _check_end(path, header, table, stop, digits):
    if stop.rows is not None and len(table) != stop.rows:
        raise MeasureError(f"{path}: {len(table)} data rows where the log reports {stop.rows} (cut short)")

    # The last time must match the stop time to the last digit that wrdata printed.
    last = table[-1, 0]
    if not stop.time > 0:
        raise MeasureError(f"{path}: stop time {stop.time!r} is not positive")
    resolution = 10.0 ** (math.floor(math.log10(stop.time)) - digits)
    if not stop.condition:
        if abs(last - stop.time) > resolution:
            raise MeasureError(f"{path}: ends at {last:.6g} s, not at the stop time {stop.time:.6g} s (cut short)")
        return

    # stopped on its condition, which the last row must meet
    match = _CONDITION.fullmatch(stop.condition)
    if not match:
        raise MeasureError(f"{path}: cannot read the stop condition {stop.condition!r}")
    vector, operator, level = match.groups()
    if vector.lower() not in header:
        raise MeasureError(f"{path}: no column {vector!r} to check the stop condition {stop.condition!r}")
    try:
        level = float(level)
    except ValueError:
        raise MeasureError(f"{path}: cannot read the stop condition {stop.condition!r}") from None
    if last > stop.time + resolution:
        raise MeasureError(f"{path}: ends at {last:.6g} s, past the stop time {stop.time:.6g} s")
    if not _COMPARE[operator.lower()](table[-1, header.index(vector.lower())], level):
        raise MeasureError(f"{path}: ends at {last:.6g} s before its stop condition {stop.condition!r} is met "
                           "(cut short)")


# CSV TRACES

# write_trace writes "%.18e" values, or nan, comma-separated, under a header of names and over a last line
# that counts the rows, so a trace cut at a row boundary is told from a shorter run.
_TRACE_VALUE = re.compile(r"-?\d\.\d{18}e[+-]\d{2,3}|nan")
_TRACE_END = re.compile(r"# rows (\d+)")


def write_trace(path, names, columns):
    table = np.column_stack(columns)
    if table.shape[1] != len(names):
        raise MeasureError(f"{path}: {table.shape[1]} columns for {len(names)} names")
    np.savetxt(path, table, fmt="%.18e", delimiter=",", header=",".join(names), comments="",
               footer=f"# rows {table.shape[0]}")


def read_trace(path, names):
    """Read a comma-separated trace written by write_trace, with a header line of column names.

    The file must be whole: its last line counts the rows above it, and every value has the
    form write_trace prints. Returns a dict of arrays keyed by the given names.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    if not text.strip():
        raise MeasureError(f"{path}: empty file")
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: cut short, its last row does not end its line")
    lines = text[:-1].split("\n")
    end = _TRACE_END.fullmatch(lines[-1])
    if end is None:
        raise MeasureError(f"{path}: no closing row count, so the trace was cut short")
    lines = lines[:-1]
    if int(end.group(1)) != len(lines) - 1:
        raise MeasureError(f"{path}: {len(lines) - 1} data rows where the trace closes with {end.group(1)}")
    header = lines[0].split(",")
    data = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(header):
            raise MeasureError(f"{path}: row {number} has {len(fields)} fields, header has {len(header)}")
        if not all(_TRACE_VALUE.fullmatch(field) for field in fields):
            raise MeasureError(f"{path}: row {number} holds a value that write_trace does not write (cut or garbled)")
        data.append([float(field) for field in fields])
    if len(data) < 2:
        raise MeasureError(f"{path}: {len(data)} data rows, at least 2 needed")
    table = np.array(data)
    result = {}
    for name in names:
        if name not in header:
            raise MeasureError(f"{path}: no column {name!r} (columns: {' '.join(header)})")
        result[name] = table[:, header.index(name)]
    return result


# WAVEFORM HELPERS

def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasureError("time and value must be 1-D arrays of one length")
    if t.size < 2:
        raise MeasureError("at least two samples are needed")
    return t, v


def _limits(t, t_from, t_to):
    start = t[0] if t_from is None else float(t_from)
    stop = t[-1] if t_to is None else float(t_to)
    if not stop > start:
        raise MeasureError(f"empty window {start:g} to {stop:g}")
    return start, stop


def _inside(times, start, stop):
    return times[(times >= start) & (times <= stop)]


# EDGES

def crossings(t, v, level, edge):
    """Times at which v crosses level on the given edge, linearly interpolated.

    A sample exactly at the level counts as above it, so rise and fall
    crossings always alternate.
    """
    if edge not in EDGES:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t, v = _trace(t, v)
    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def rise_times(t, v, low, high, t_from=None, t_to=None):
    """Time from low to high of every rising edge that crosses high inside the window."""
    if not low < high:
        raise MeasureError(f"low must lie below high, not {low!r} and {high!r}")
    t, v = _trace(t, v)
    start, stop = _limits(t, t_from, t_to)
    lows = crossings(t, v, low, "rise")
    times = []
    for top in _inside(crossings(t, v, high, "rise"), start, stop):
        before = lows[lows < top]
        if before.size:
            times.append(top - before[-1])
    return np.array(times)


def count_edges(t, v, level, edge, t_from=None, t_to=None):
    t, v = _trace(t, v)
    start, stop = _limits(t, t_from, t_to)
    return int(_inside(crossings(t, v, level, edge), start, stop).size)


def skew(ref_edges, sig_edges, period):
    """Signed skew of the nearest signal edge for every reference edge.

    Positive means the signal is later. Results are wrapped into
    (-period/2, period/2].
    """
    ref = np.asarray(ref_edges, dtype=float).ravel()
    sig = np.sort(np.asarray(sig_edges, dtype=float).ravel())
    if ref.size == 0 or sig.size == 0:
        raise MeasureError("skew needs at least one reference and one signal edge")
    if not period > 0:
        raise MeasureError(f"period must be positive, not {period!r}")

    after = np.clip(np.searchsorted(sig, ref), 0, sig.size - 1)
    before = np.clip(after - 1, 0, sig.size - 1)
    late = sig[after] - ref
    early = sig[before] - ref
    nearest = np.where(np.abs(early) < np.abs(late), early, late)
    return nearest - period * np.ceil(nearest / period - 0.5)


# PULSES

def duty(t, v, level, t_from=None, t_to=None):
    """Mean duty cycle in percent over the whole periods inside the window.

    A period runs from one rising crossing to the next, so the window must
    hold at least two rising crossings.
    """
    t, v = _trace(t, v)
    start, stop = _limits(t, t_from, t_to)
    rises = _inside(crossings(t, v, level, "rise"), start, stop)
    falls = crossings(t, v, level, "fall")
    if rises.size < 2:
        raise MeasureError("duty needs at least one whole period in the window")

    # first fall after each rise of a whole period
    first_fall = falls[np.searchsorted(falls, rises[:-1], side="right")]
    high = np.sum(first_fall - rises[:-1])
    return 100.0 * high / (rises[-1] - rises[0])


def min_pulse(t, v, level, t_from=None, t_to=None):
    """Narrowest high or low pulse between consecutive crossings in the window."""
    t, v = _trace(t, v)
    start, stop = _limits(t, t_from, t_to)
    edges = np.sort(np.concatenate([crossings(t, v, level, edge) for edge in EDGES]))
    edges = _inside(edges, start, stop)
    if edges.size < 2:
        raise MeasureError("min_pulse needs two crossings in the window")
    return float(np.min(np.diff(edges)))


# POWER

def mean_power(t, i, vdd, t_from=None, t_to=None):
    """Mean power delivered by a supply, from the current of its voltage source.

    ngspice reports the branch current of a voltage source flowing into its
    positive node, so a source that delivers power shows a negative current.
    The power is therefore taken as -vdd * i, positive while the source
    delivers. A source that absorbs power gives a negative result.
    """
    t, i = _trace(t, i)
    start, stop = _limits(t, t_from, t_to)
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} is outside the trace")

    inner = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inner], [stop]])
    current = np.interp(times, t, i)
    charge = np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(times))
    return float(-vdd * charge / (stop - start))


# LIMITS

def worst(values, low=None, high=None):
    """The value with the least margin to the given bounds (negative margin fails)."""
    if low is None and high is None:
        raise MeasureError("worst needs a low or a high bound")
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("worst needs at least one value")

    def margin(value):
        margins = []
        if low is not None:
            margins.append(value - low)
        if high is not None:
            margins.append(high - value)
        return min(margins)

    return min(values, key=margin)


# FIGURES

_FIGURE = re.compile(r"^\s*([^\s=]+)\s*=\s*(\S*)")

# Values as ngspice prints them: "%e" from meas and print, "%G" from echo of $&name
_PRINTED = re.compile(r"-?(\d\.\d+e[+-]\d{2,3}|\d(\.\d*[1-9])?E[+-]\d{2,3}|\d+(\.\d*[1-9])?)")


def parse_figures(text):
    """Collect `name = number` lines, such as ngspice .meas results.

    Only the first field after the equals sign is read, so trailing
    `targ= ... trig= ...` fields are ignored. A value that is not a number as
    ngspice prints it is kept as its text, and require() raises on it. A later
    line with the same name wins.

    A log that was cut short can end inside a value, so its last line must end
    with a newline.
    """
    if text and not text.endswith("\n"):
        last = text.rsplit("\n", 1)[-1]
        raise MeasureError(f"the log is cut short inside its last line {last[-60:]!r}")
    figures = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if not match:
            continue
        name, field = match.groups()
        figures[name] = float(field) if _PRINTED.fullmatch(field) else field
    return figures


def require(figures, names):
    """Return the named figures as floats, raising on a missing or garbled one."""
    if isinstance(names, str):
        names = [names]
    result = {}
    for name in names:
        if name not in figures:
            raise MeasureError(f"figure {name!r} is missing")
        value = figures[name]
        if isinstance(value, str) or not math.isfinite(value):
            raise MeasureError(f"figure {name!r} is not a number: {value!r}")
        result[name] = float(value)
    return result
