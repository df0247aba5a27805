import numpy as np

from matcid import MeasureError
from matcid.waves import check_trace, check_window


def mean_current(time, current, start, stop):
    """Trapezoid average of a current over start..stop, ends interpolated."""
    time, (current,) = check_trace(time, current)
    start, stop = check_window(time, start, stop)

    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))
    return area / (stop - start)


def mean_power_mw(time, supplies, start, stop):
    """Mean power drawn from the supplies, each given as (source current, volts).

    ngspice reports the current of a voltage source that delivers power as negative, so it is
    negated here to give drawn power a positive sign.
    """
    supplies = list(supplies)
    if not supplies:
        raise MeasureError("no supplies given")
    total = 0.0
    for current, volts in supplies:
        if not np.isfinite(volts):
            raise MeasureError("supply voltage must be finite")
        total += -mean_current(time, current, start, stop) * volts
    return total * 1e3
