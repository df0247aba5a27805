from collections import namedtuple

import numpy as np

from matcid import MeasureError
from matcid.waves import check_trace

Edges = namedtuple("Edges", "rising falling initial_high")


def find_edges(time, values, level, band=0.0):
    """Crossings of level, with a Schmitt band of +-band volts around it.

    A new edge needs the signal to pass the far side of the band, and is timed at the last
    crossing of level itself, interpolated between samples.
    """
    time, (values,) = check_trace(time, values)
    if not np.isfinite(level):
        raise MeasureError("level must be finite")
    if not np.isfinite(band) or band < 0:
        raise MeasureError("band must be zero or positive")

    marks = np.where(values > level + band, 1, np.where(values < level - band, -1, 0))
    marked = np.flatnonzero(marks)
    if marked.size == 0:
        empty = np.empty(0)
        return Edges(empty, empty, None)

    states = marks[marked]
    changes = np.flatnonzero(states[1:] != states[:-1]) + 1
    triggers = marked[changes]
    rising_triggers = triggers[states[changes] > 0]
    falling_triggers = triggers[states[changes] < 0]

    below, above = values[:-1], values[1:]
    up = np.flatnonzero((below < level) & (above >= level))
    down = np.flatnonzero((below > level) & (above <= level))

    return Edges(
        _crossing_times(time, values, level, up, rising_triggers),
        _crossing_times(time, values, level, down, falling_triggers),
        bool(states[0] > 0),
    )


def _crossing_times(time, values, level, crossings, triggers):
    if triggers.size == 0:
        return np.empty(0)
    # last crossing of level before the sample that left the band
    index = crossings[np.searchsorted(crossings, triggers - 1, side="right") - 1]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def rising(time, values, level, band=0.0):
    return find_edges(time, values, level, band).rising


def falling(time, values, level, band=0.0):
    return find_edges(time, values, level, band).falling


def is_high(edges, instants):
    """State just before each instant, from the edges strictly earlier than it."""
    instants = np.asarray(instants, dtype=float)
    last_rise = _last_before(edges.rising, instants)
    last_fall = _last_before(edges.falling, instants)
    initial = bool(edges.initial_high)
    return np.where(
        np.isnan(last_rise) & np.isnan(last_fall),
        initial,
        np.nan_to_num(last_rise, nan=-np.inf) > np.nan_to_num(last_fall, nan=-np.inf),
    )


def _last_before(times, instants):
    position = np.searchsorted(times, instants, side="left") - 1
    last = np.full(instants.shape, np.nan)
    found = position >= 0
    last[found] = times[position[found]]
    return last


def cycle_phase(edges, instants):
    """Phase in cycles at each instant, counting rising edges and interpolating between them."""
    edges = np.asarray(edges, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise MeasureError("need two or more rising edges in time order")
    if np.any(instants < edges[0]) or np.any(instants > edges[-1]):
        raise MeasureError("an instant lies outside the edges")
    return np.interp(instants, edges, np.arange(edges.size, dtype=float))
