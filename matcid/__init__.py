import sys


class MeasureError(ValueError):
    """A waveform or parameter file that a measurement cannot use."""


def report(name, compute):
    """Prints each figure that compute() returns as 'figure = value'; a missing or unusable input gives status 1."""
    try:
        figures = compute()
    except (KeyError, ValueError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0
