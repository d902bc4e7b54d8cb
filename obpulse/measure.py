import numpy as np


class MeasureError(ValueError):
    pass


def _check(time, value):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise MeasureError("time and value must be equal one-dimensional arrays of two or more points")
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(value)):
        raise MeasureError("time must not run backwards and values must be finite")
    return time, value


def _window(time, start, end):
    """Clip a window end that lies past the run's last point by rounding only."""
    slack = 1e-6 * (time[-1] - time[0])
    if time[0] - slack <= start and end <= time[-1] + slack and start < end:
        return max(start, time[0]), min(end, time[-1])
    raise MeasureError(f"window {start:g} to {end:g} is not inside the run ({time[0]:g} to {time[-1]:g})")


def crossing(time, value, level, edge, after=None, before=None):
    """First time, linearly interpolated, at which value crosses level on a rising or falling edge,
    inside [after, before] where given."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    time, value = _check(time, value)
    beyond = value >= level if edge == "rise" else value <= level
    for index in np.flatnonzero(beyond[1:] & ~beyond[:-1]) + 1:
        v0, v1 = value[index - 1], value[index]
        t0, t1 = time[index - 1], time[index]
        moment = float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
        if after is not None and moment < after:
            continue
        if before is not None and moment > before:
            break
        return moment
    window = f" between {after} and {before}" if after is not None or before is not None else ""
    raise MeasureError(f"no {edge} crossing of {level:g}{window}")


def delay(time, source, target, vdd, source_edge, target_edge, after=None, before=None, threshold=0.5):
    start = crossing(time, source, threshold * vdd, source_edge, after, before)
    end = crossing(time, target, threshold * vdd, target_edge, start, before)
    return end - start


def slew(time, value, vdd, edge, after=None, before=None, low=0.2, high=0.8):
    """Time between the low and high thresholds of one edge, both crossings after `after`."""
    if edge == "rise":
        first = crossing(time, value, low * vdd, "rise", after, before)
        second = crossing(time, value, high * vdd, "rise", first, before)
    else:
        first = crossing(time, value, high * vdd, "fall", after, before)
        second = crossing(time, value, low * vdd, "fall", first, before)
    return second - first


def pulse(time, value, vdd, after=None, before=None, threshold=0.5):
    """Start and width, at threshold * vdd, of the first positive pulse that rises inside [after,
    before]. Its fall may come later than `before` but must come within the run."""
    start = crossing(time, value, threshold * vdd, "rise", after, before)
    end = crossing(time, value, threshold * vdd, "fall", start)
    return start, end - start


def integral(time, value, start, end):
    """Trapezoidal integral of value over [start, end], with the ends interpolated."""
    time, value = _check(time, value)
    start, end = _window(time, start, end)
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(end, time, value)]))
    return float(np.sum((points[1:] - points[:-1]) * (values[1:] + values[:-1]) / 2))


def peak(time, value, start, end):
    """Lowest and highest value in a window."""
    time, value = _check(time, value)
    inside = (time >= start) & (time <= end)
    if not np.any(inside):
        raise MeasureError(f"no points between {start:g} and {end:g}")
    return float(np.min(value[inside])), float(np.max(value[inside]))


def settled(time, value, target, tolerance, start, end=None):
    """Whether value stays within tolerance of target from start to end (default: the end of the run)."""
    time, value = _check(time, value)
    start, end = _window(time, start, time[-1] if end is None else end)
    inside = value[(time >= start) & (time <= end)]
    ends = np.interp([start, end], time, value)
    return bool(np.all(np.abs(ends - target) <= tolerance) and np.all(np.abs(inside - target) <= tolerance))


def level_crossing(xs, ys, level):
    """The x at which a sampled curve first reaches level, interpolated between the samples that
    straddle it. Used for push-out limits and pulse widths read off a coarse sweep."""
    xs, ys = np.asarray(xs, float), np.asarray(ys, float)
    if xs.ndim != 1 or xs.shape != ys.shape or len(xs) < 2:
        raise MeasureError("a sweep needs two or more points of equal length")
    if np.any(np.diff(xs) <= 0):
        raise MeasureError("sweep points must be strictly increasing")
    if not np.all(np.isfinite(ys)):
        raise MeasureError("sweep values must be finite")
    for index in range(1, len(xs)):
        y0, y1 = ys[index - 1] - level, ys[index] - level
        if y0 == 0:
            return float(xs[index - 1])
        if y0 * y1 < 0 or y1 == 0:
            return float(xs[index - 1] + (xs[index] - xs[index - 1]) * (-y0) / (y1 - y0))
    raise MeasureError(f"the sweep never reaches {level:g} (from {ys.min():g} to {ys.max():g})")


def pushout_limit(offsets, delays, reference, fraction=0.10):
    """Data offset at which clock-to-output has grown by `fraction` over its reference value.
    Offsets run from safe to failing and a failed capture is given as inf. The limit must be
    reached between two captured points, so a sweep that fails before it is refused."""
    delays = np.asarray(delays, float)
    captured = np.isfinite(delays)
    if not captured.any():
        raise MeasureError("no offset of the sweep was captured")
    last = len(delays) if captured.all() else int(np.argmin(captured))
    if captured[last:].any():
        raise MeasureError("captures and failures alternate along the sweep")
    limit = reference * (1 + fraction)
    try:
        return level_crossing(np.asarray(offsets, float)[:last], delays[:last], limit)
    except MeasureError:
        raise MeasureError(f"capture fails before clock-to-output reaches {limit:g}: "
                           "the sweep is too coarse near the limit") from None


def slowest(candidates):
    """The key whose value is the greatest; ties keep the first."""
    if not candidates:
        raise MeasureError("nothing to choose from")
    best = None
    for key, value in candidates.items():
        if not np.isfinite(value):
            raise MeasureError(f"{key}: value is not finite")
        if best is None or value > candidates[best]:
            best = key
    return best


def symmetry(rise, fall):
    """The slower of two edge delays over the faster."""
    delays = {"rising": rise, "falling": fall}
    for edge, value in delays.items():
        if value is None or not np.isfinite(value) or not value > 0:
            raise MeasureError(f"no {edge} delay to compare (got {value!r})")
    return max(rise, fall) / min(rise, fall)
