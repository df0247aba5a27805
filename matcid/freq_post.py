import os
import sys
from pathlib import Path

from matcid import MeasureError, report
from matcid.frequency import frequency
from matcid.waves import read_params, read_wrdata, require

SETTINGS = ("start", "stop", "level", "band", "min_periods", "fs")
MIN_PERIODS = 10
BAND = 0.1


def _number(params, name, path):
    try:
        return float(params[name])
    except ValueError:
        raise MeasureError(f"{path}: {name} is not a number ('{params[name]}')") from None


def measure(folder):
    """Frequencies of the vectors that freq.par names.

    Each line of freq.par that is not a setting reads "figure = vector" or "figure = vector level".
    Without a band setting, each vector gets a band of 10% of its own level.
    """
    folder = Path(folder)
    params_path = folder / "freq.par"
    params = read_params(params_path, numeric=False)
    require(params, ["start", "stop", "level"], params_path)
    settings = {name: _number(params, name, params_path) for name in SETTINGS if name in params}
    default_level = settings["level"]
    min_periods = int(settings.get("min_periods", MIN_PERIODS))
    scale = settings.get("fs", 1.0)
    if not scale > 0:
        raise MeasureError(f"{params_path}: fs must be positive")

    requests = {name: value.split() for name, value in params.items() if name not in SETTINGS}
    if not requests:
        raise MeasureError(f"{params_path}: names no vector to measure")

    waves = read_wrdata(folder / "freq.dat")
    figures = {}
    for figure, words in requests.items():
        if len(words) > 2:
            raise MeasureError(f"{params_path}: {figure} should read 'vector' or 'vector level'")
        level = default_level
        if len(words) == 2:
            try:
                level = float(words[1])
            except ValueError:
                raise MeasureError(f"{params_path}: level of {figure} is not a number ('{words[1]}')") from None
        value = frequency(
            waves.time,
            waves[words[0]],
            level,
            settings.get("band", BAND * abs(level)),
            settings["start"],
            settings["stop"],
            min_periods,
        )
        figures[figure] = value / scale
    return figures


def main():
    return report("freq_post", lambda: measure(os.environ["SIGNOFF_DIR"]))


if __name__ == "__main__":
    sys.exit(main())
