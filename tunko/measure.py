from pathlib import Path
from typing import NamedTuple

import numpy as np

MIN_CYCLES = 4


class MeasureError(ValueError):
    """A table or a signal cannot give the requested measure."""


class Cycles(NamedTuple):
    """Per-cycle data of a signal, one entry per whole cycle."""

    start: np.ndarray
    period: np.ndarray
    pp: np.ndarray

    @property
    def frequency(self):
        return 1.0 / self.period


def read_table(path, columns=None):
    """Read a wrdata table into a dict from vector name to array.

    When columns is given, each name in it must be present.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: file is empty")
    names = lines[0].split()
    if _is_number(names[0]):
        raise MeasureError(f"{path}: first line is not a header of vector names "
                           "(set wr_vecnames before wrdata)")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}: header repeats {', '.join(repeated)} "
                           "(set wr_singlescale before wrdata)")
    if len(lines) == 1:
        raise MeasureError(f"{path}: header has no data rows")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, "
                               f"the header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric: "
                               f"{line.strip()[:60]!r}") from None
        if not all(np.isfinite(row)):
            raise MeasureError(f"{path}: line {number} holds a value that is not "
                               "finite")
        rows.append(row)
    data = np.array(rows)
    table = {name: data[:, index] for index, name in enumerate(names)}
    if columns is not None:
        missing = [name for name in columns if name not in table]
        if missing:
            raise MeasureError(f"{path}: no column {', '.join(missing)} "
                               f"(columns are {', '.join(names)})")
    return table


def crossings(t, v, level=0.0, edge="rise", hysteresis=0.0):
    """Times where v crosses level, by linear interpolation between samples.

    With hysteresis h above zero, a rising crossing counts only after v has
    been below level - h since the previous counted one (and a falling one
    only after v has been above level + h), which rejects chatter from noise.
    """
    t, v = _signal(t, v)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    if hysteresis < 0:
        raise MeasureError("hysteresis must not be negative")
    if edge == "rise":
        before, after = v[:-1] < level, v[1:] >= level
        armed = v < level - hysteresis
    else:
        before, after = v[:-1] > level, v[1:] <= level
        armed = v > level + hysteresis
    index = np.nonzero(before & after)[0]
    if hysteresis > 0 and index.size:
        last_armed = np.maximum.accumulate(np.where(armed, np.arange(v.size), -1))
        previous = np.concatenate(([-1], index[:-1]))
        index = index[last_armed[index] > previous]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def cycles(t, v, start=None, stop=None, hysteresis=0.0):
    """Whole cycles of a differential signal between rising zero crossings.

    Only cycles that begin at or after start and end at or before stop count.
    """
    t, v = _signal(t, v)
    edges = crossings(t, v, 0.0, "rise", hysteresis)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < 2:
        empty = np.empty(0)
        return Cycles(empty, empty, empty)
    bounds = np.searchsorted(t, edges, side="left")
    pp = np.empty(edges.size - 1)
    for index in range(edges.size - 1):
        first, last = bounds[index], bounds[index + 1]
        segment = v[first:last]
        highest = _vertex(t, v, first + int(np.argmax(segment)), 1.0)
        lowest = _vertex(t, v, first + int(np.argmin(segment)), -1.0)
        pp[index] = highest - lowest
    return Cycles(edges[:-1], np.diff(edges), pp)


def frequency(t, v, start, stop=None):
    """Mean frequency of the whole cycles in the window."""
    data = _window_cycles(t, v, start, stop, "frequency")
    span = data.start[-1] + data.period[-1] - data.start[0]
    return float(data.start.size / span)


def amplitude_pp(t, v, start, stop=None):
    """Mean per-cycle peak-to-peak of the whole cycles in the window."""
    return float(np.mean(_window_cycles(t, v, start, stop, "amplitude").pp))


def duty_cycle(t, v, level, start, stop=None):
    """High time over whole periods between rising edges, in percent."""
    t, v = _signal(t, v)
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    rises = rises[rises >= start]
    if stop is not None:
        rises = rises[rises <= stop]
    if rises.size - 1 < MIN_CYCLES:
        raise MeasureError(f"duty cycle needs {MIN_CYCLES} whole periods, "
                           f"the window holds {max(rises.size - 1, 0)}")
    first = np.searchsorted(falls, rises[:-1], side="right")
    last = np.searchsorted(falls, rises[1:], side="left")
    if np.any(last - first != 1):
        raise MeasureError("a period between rising edges does not hold exactly "
                           "one falling edge")
    high = falls[first] - rises[:-1]
    return float(100.0 * high.sum() / (rises[-1] - rises[0]))


def settle_time(t, v, amp_tol=0.02, freq_tol=0.005, hold=20):
    """Start of the first cycle from which the signal stays settled.

    The reference is the mean of the last hold cycles. From the returned cycle
    to the end of the record, every cycle's peak-to-peak and frequency lie
    within amp_tol and freq_tol of the reference, over hold cycles or more.
    """
    data = cycles(t, v)
    first = _settled_index(data, amp_tol, freq_tol, hold)
    return float(data.start[first])


def start_time(t, v, t_enable, amp_tol=0.10, freq_tol=0.01, hold=20):
    """Time from t_enable to the first cycle from which the signal stays settled.

    Only cycles that begin at or after t_enable count. The reference is the
    mean of the last hold cycles.
    """
    data = cycles(t, v, start=t_enable)
    first = _settled_index(data, amp_tol, freq_tol, hold)
    return float(data.start[first] - t_enable)


def level_at(t, v, when):
    """Value of v at time when, by linear interpolation."""
    t, v = _signal(t, v)
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"{when:.3g} s lies outside the record")
    return float(np.interp(when, t, v))


def time_mean(t, v, begin, end=None):
    """Time average of v from begin to end (the end of the record by default)."""
    t, v = _signal(t, v)
    end = t[-1] if end is None else end
    if not t[0] <= begin < end <= t[-1]:
        raise MeasureError("the averaging window lies outside the record or is empty")
    keep = t <= end
    return _time_mean(t[keep], v[keep], begin)


def start_profile(t, v, t_enable, hold=20):
    """First cycle above half the final swing, and the highest swing over the final one.

    The final swing is the mean of the last hold cycles. Returns the time from
    t_enable to the start of the first cycle whose peak-to-peak reaches half
    of it, and the largest peak-to-peak over it, less one, in percent.
    """
    data = cycles(t, v, start=t_enable)
    if data.start.size < hold:
        raise MeasureError(f"record too short, it holds {data.start.size} whole cycles "
                           f"and the hold is {hold}")
    final = data.pp[-hold:].mean()
    if final <= 0:
        raise MeasureError("the final swing is not positive")
    half = np.nonzero(data.pp >= 0.5 * final)[0]
    return (float(data.start[half[0]] - t_enable),
            float(100.0 * (data.pp.max() / final - 1.0)))


def envelope_trend(t, v, start, stop=None):
    """Ripple and drift of the per-cycle peak-to-peak, in percent of its mean.

    A straight line is fitted to the envelope, and so is a slow settle, a
    constant plus an exponential whose time constant is searched from a sixth
    of the window to fifty windows. The settle replaces the line only where it
    leaves a quarter of the line's squared residual or less, which a repeating
    swing never allows. The drift is the fit's change over the window, which is
    what a slow settle leaves, and the ripple is the spread of what remains
    about the fit, which is what a limit cycle leaves.
    """
    data = _window_cycles(t, v, start, stop, "envelope trend")
    x = data.start - data.start[0]
    y = data.pp
    mean = y.mean()
    span = x[-1]

    def fit(basis):
        model = basis @ np.linalg.lstsq(basis, y, rcond=None)[0]
        return np.sum((y - model) ** 2), model

    line_error, model = fit(np.column_stack((np.ones_like(x), x)))
    settle = min((fit(np.column_stack((np.ones_like(x), np.exp(-x / tau))))
                  for tau in np.geomspace(span / 6, 50 * span, 120)), key=lambda pair: pair[0])
    if settle[0] <= 0.25 * line_error:
        model = settle[1]
    residual = y - model
    return (float(100.0 * (residual.max() - residual.min()) / mean),
            float(100.0 * (model[-1] - model[0]) / mean))


def ratio_error_pct(f_core, f_clk, f_div2):
    """Larger of |f_clk / f_core - 1| and |2 f_div2 / f_core - 1|, in percent.

    A divided output that has stopped (f_div2 of zero) reads 100 %.
    """
    for name, value in (("f_core", f_core), ("f_clk", f_clk)):
        if not (np.isfinite(value) and value > 0):
            raise MeasureError(f"{name} must be a positive frequency, not {value}")
    if not (np.isfinite(f_div2) and f_div2 >= 0):
        raise MeasureError(f"f_div2 must be a frequency of zero or more, not {f_div2}")
    return float(100.0 * max(abs(f_clk / f_core - 1.0),
                             abs(2.0 * f_div2 / f_core - 1.0)))


def clock_frequency(t, v, level, start, stop=None, hysteresis=0.0):
    """Mean frequency of a clock from its rising edges at level in the window.

    Where the clock stops for part of the window, the edges are counted over
    the window's length instead, so that lost edges lower the figure. The
    clock counts as stopped where an interval, the window's start to the
    first edge and the last edge to the window's end included, exceeds 1.5
    times the median interval between edges. A clock with fewer than two
    edges in the window gives their count over its length, at most one edge.
    """
    t, v = _signal(t, v)
    stop = t[-1] if stop is None else stop
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError("the window lies outside the record or is empty")
    edges = crossings(t, v, level, "rise", hysteresis)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        return float(edges.size / (stop - start))
    intervals = np.diff(edges)
    bounds = np.concatenate(([start], edges, [stop]))
    if np.diff(bounds).max() > 1.5 * np.median(intervals):
        return float(edges.size / (stop - start))
    return float(intervals.size / (edges[-1] - edges[0]))


def rail_error_pct(t, v, vdd, bounds):
    """Largest distance of a clock's low or high level from its rail, in percent of vdd.

    Each span between consecutive times in bounds (the reference cycles, such
    as the core's) gives the clock's lowest and highest value, and the one
    furthest from its rail is returned, so a clock that no longer crosses
    vdd / 2 still reads. A level beyond its rail counts as on it.
    """
    t, v = _signal(t, v)
    if not vdd > 0:
        raise MeasureError(f"vdd must be positive, not {vdd}")
    bounds = np.asarray(bounds, dtype=float)
    if bounds.ndim != 1 or bounds.size - 1 < MIN_CYCLES:
        raise MeasureError(f"the clock's levels need {MIN_CYCLES} reference cycles, "
                           f"the bounds give {max(bounds.size - 1, 0)}")
    if np.any(np.diff(bounds) <= 0) or bounds[0] < t[0] or bounds[-1] > t[-1]:
        raise MeasureError("the reference cycles must rise in time and lie inside the record")
    index = np.searchsorted(t, bounds)
    distance = 0.0
    for first, last in zip(index[:-1], index[1:]):
        segment = v[first:max(last, first + 1)]
        distance = max(distance, segment.min(), vdd - segment.max())
    return float(100.0 * distance / vdd)


def worst(values, pick):
    """Smallest (pick 'min') or largest (pick 'max') of values."""
    if pick not in ("min", "max"):
        raise MeasureError(f"pick must be 'min' or 'max', not {pick!r}")
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to pick the worst from")
    if np.any(np.isnan(values)):
        raise MeasureError("values hold a NaN, a measure upstream failed")
    return float(values.min() if pick == "min" else values.max())


def kvco_ratio(vtune, freq):
    """Largest over smallest absolute slope of frequency against vtune."""
    vtune, freq = _pair(vtune, freq, "vtune", "freq", 3,
                        "kvco ratio needs three tuning points or more")
    order = np.argsort(vtune, kind="stable")
    vtune, freq = vtune[order], freq[order]
    if np.any(np.diff(vtune) == 0):
        raise MeasureError("vtune repeats a value")
    slope = np.diff(freq) / np.diff(vtune)
    if np.any(slope == 0):
        raise MeasureError("frequency does not change between two tuning points")
    if not (np.all(slope > 0) or np.all(slope < 0)):
        raise MeasureError("tuning is not monotonic, the slope changes sign")
    magnitude = np.abs(slope)
    return float(magnitude.max() / magnitude.min())


def overshoot_pct(t, v, t_step, min_move=1e-3):
    """Overshoot of a control voltage after a step at t_step, in percent.

    The final value is the time average over the last 10 % of the record and
    the initial value is the last sample before t_step. The overshoot is how
    far v goes past the final value in the direction of the move, as a
    percent of the move, and 0 when it does not go past.
    """
    t, v = _signal(t, v)
    before = np.nonzero(t < t_step)[0]
    if before.size == 0:
        raise MeasureError("the record holds no sample before the step")
    initial = v[before[-1]]
    tail_start = t[-1] - 0.1 * (t[-1] - t[0])
    if t_step >= tail_start:
        raise MeasureError("the step lies in the last 10 % of the record, "
                           "which sets the final value")
    final = _time_mean(t, v, tail_start)
    move = final - initial
    if abs(move) < min_move:
        raise MeasureError(f"the move of {move * 1e3:.3g} mV is too small to judge")
    after = v[t > t_step]
    beyond = np.max((after - final) * np.sign(move))
    return float(100.0 * max(beyond, 0.0) / abs(move))


def _pair(x, y, x_name, y_name, least, too_few):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError(f"{x_name} and {y_name} must be 1-D arrays of equal length")
    if x.size < least:
        raise MeasureError(too_few)
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{x_name} or {y_name} holds a value that is not finite")
    return x, y


def _signal(t, v):
    t, v = _pair(t, v, "t", "v", 2, "a signal needs two samples or more")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    return t, v


def _window_cycles(t, v, start, stop, what):
    data = cycles(t, v, start, stop)
    if data.start.size < MIN_CYCLES:
        raise MeasureError(f"{what} needs {MIN_CYCLES} whole cycles, "
                           f"the window holds {data.start.size}")
    return data


def _settled_index(data, amp_tol, freq_tol, hold):
    count = data.start.size
    if hold < 1:
        raise MeasureError("hold must be one cycle or more")
    if count < hold:
        raise MeasureError(f"record too short, it holds {count} whole cycles "
                           f"and the hold is {hold}")
    pp_final = data.pp[-hold:].mean()
    f_final = data.frequency[-hold:].mean()
    inside = ((np.abs(data.pp - pp_final) <= amp_tol * pp_final)
              & (np.abs(data.frequency - f_final) <= freq_tol * f_final))
    outside = np.nonzero(~inside)[0]
    first = outside[-1] + 1 if outside.size else 0
    if count - first < hold:
        raise MeasureError(f"record does not settle, only the last {count - first} "
                           f"cycles lie within tolerance and the hold is {hold}")
    return first


# The largest sample alone reads a peak low by up to 1 - cos(pi * step / period),
# which changes from cycle to cycle with the sampling phase and would show as
# envelope ripple, so each peak is taken at the vertex of a parabola through the
# extreme sample and its neighbours. The vertex is never moved further than the
# extreme sample lies from the lower neighbour, so a noisy triple cannot throw it.
def _vertex(t, v, index, sign):
    if index == 0 or index == v.size - 1:
        return v[index]
    t0, t1, t2 = t[index - 1:index + 2]
    v0, v1, v2 = sign * v[index - 1:index + 2]
    if t1 <= t0 or t2 <= t1:
        return v[index]
    left = (v1 - v0) / (t1 - t0)
    right = (v2 - v1) / (t2 - t1)
    curve = (right - left) / (t2 - t0)
    if curve >= 0:
        return v[index]
    slope = left + curve * (t1 - t0)
    rise = min(-slope * slope / (4 * curve), v1 - min(v0, v2))
    return sign * (v1 + rise)


def _time_mean(t, v, begin):
    keep = t > begin
    times = np.concatenate(([begin], t[keep]))
    values = np.concatenate(([np.interp(begin, t, v)], v[keep]))
    if times[-1] <= times[0]:
        return float(values[-1])
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (times[-1] - times[0]))


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
