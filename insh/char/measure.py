"""Crossings, values and integrals read from sampled waveforms, with linear interpolation between samples."""

import numpy

from insh.ngspice import NgspiceError


class MeasureError(NgspiceError):
    pass


def _check(time, values):
    if len(time) != len(values) or len(time) < 2:
        raise MeasureError(f"waveform of {len(values)} samples against {len(time)} times")


# a time this close past the end of a run is read as its end, because ngspice rounds the stop time
END_TOLERANCE = 1e-15


def value_at(time, values, when):
    _check(time, values)
    if time[-1] < when <= time[-1] + END_TOLERANCE:
        when = time[-1]
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the run, {time[0]:.4g} to {time[-1]:.4g} s")
    return float(numpy.interp(when, time, values))


def crossing(time, values, level, direction, after=None, before=None):
    """Time of the first crossing of level in direction ('rise' or 'fall') after a time, or None."""
    _check(time, values)
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction {direction!r} is not 'rise' or 'fall'")
    start = 0 if after is None else int(numpy.searchsorted(time, after, side="left"))
    start = max(start, 1)
    # the interval that holds `before` is searched too; a crossing past it is dropped below
    stop = len(time) if before is None else min(len(time), int(numpy.searchsorted(time, before, side="right")) + 1)
    previous, current = values[start - 1:stop - 1], values[start:stop]
    if direction == "rise":
        found = numpy.nonzero((previous < level) & (current >= level))[0]
    else:
        found = numpy.nonzero((previous > level) & (current <= level))[0]
    for index in found + start:
        t0, t1, v0, v1 = time[index - 1], time[index], values[index - 1], values[index]
        when = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if (after is None or when >= after) and (before is None or when <= before):
            return float(when)
    return None


def must_cross(time, values, level, direction, after=None, before=None, what="signal"):
    when = crossing(time, values, level, direction, after, before)
    if when is None:
        window = f" between {after:.4g} and {before:.4g} s" if after is not None and before is not None else ""
        raise MeasureError(f"{what} does not {direction} through {level:.4g} V{window}")
    return when


def transition(time, values, vdd, direction, after, before=None, low=0.2, high=0.8, what="signal"):
    """20% to 80% time of the first edge in direction after a time, and the time of its 50% point."""
    middle = must_cross(time, values, 0.5 * vdd, direction, after, before, what)
    if direction == "rise":
        first = _last_before(time, values, low * vdd, "rise", after, middle)
        last = must_cross(time, values, high * vdd, "rise", middle, before, what)
    else:
        first = _last_before(time, values, high * vdd, "fall", after, middle)
        last = must_cross(time, values, low * vdd, "fall", middle, before, what)
    return last - first, middle


def _last_before(time, values, level, direction, after, middle):
    """The crossing of level that leads into the 50% point, for an edge that may have started earlier."""
    when = None
    point = after
    while True:
        found = crossing(time, values, level, direction, point, middle)
        if found is None:
            break
        when = found
        point = found + 1e-18
    if when is None:
        raise MeasureError(f"no {direction} through {level:.4g} V before the 50% point at {middle:.4g} s")
    return when


def integral(time, values, start, stop):
    """Integral of values over [start, stop], both inside the run."""
    _check(time, values)
    if time[-1] < stop <= time[-1] + END_TOLERANCE:
        stop = time[-1]
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run, "
                           f"{time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time > start) & (time < stop)
    t = numpy.concatenate(([start], time[inside], [stop]))
    v = numpy.concatenate(([numpy.interp(start, time, values)], values[inside], [numpy.interp(stop, time, values)]))
    return float(numpy.sum((v[1:] + v[:-1]) * numpy.diff(t)) / 2)


def mean(time, values, start, stop):
    return integral(time, values, start, stop) / (stop - start)


def excursion(time, values, level, start, stop):
    """Largest distance of values from a level over [start, stop]."""
    _check(time, values)
    inside = (time >= start) & (time <= stop)
    if not numpy.any(inside):
        raise MeasureError(f"no sample between {start:.4g} and {stop:.4g} s")
    return float(numpy.max(numpy.abs(values[inside] - level)))
