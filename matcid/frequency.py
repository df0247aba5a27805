from matcid import MeasureError
from matcid.edges import rising
from matcid.waves import check_trace, check_window


def frequency(time, values, level, band, start, stop, min_periods):
    """Whole periods between the first and last rising edge inside start..stop."""
    time, (values,) = check_trace(time, values)
    start, stop = check_window(time, start, stop)

    edges = rising(time, values, level, band)
    edges = edges[(edges >= start) & (edges <= stop)]
    periods = edges.size - 1
    if periods < max(min_periods, 1):
        raise MeasureError(f"{max(periods, 0)} whole periods in the window, {min_periods} needed")
    return periods / (edges[-1] - edges[0])
