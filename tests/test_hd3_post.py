import math

import numpy as np
import pytest

from matcid import MeasureError
from matcid.hd3_post import hd3_dbc, harmonics

TONE = 595.703125e3


def _trace(third, second=0.0, phase=0.3):
    time = np.arange(0, 5.3e-6, 1e-9)
    angle = 2 * math.pi * TONE * time + phase
    return time, 14e-6 * np.sin(angle) + second * np.sin(2 * angle) + third * np.sin(3 * angle + 1.0)


def test_known_third_harmonic():
    time, values = _trace(14e-6 * 10 ** (-68 / 20))
    amplitudes = harmonics(time, values, TONE, 0.2e-6, 3)
    assert amplitudes[1] == pytest.approx(14e-6, rel=1e-4)
    assert hd3_dbc(amplitudes) == pytest.approx(-68.0, abs=0.05)


def test_second_harmonic_is_not_taken_for_the_third():
    time, values = _trace(14e-6 * 10 ** (-80 / 20), second=14e-6 * 10 ** (-40 / 20))
    assert hd3_dbc(harmonics(time, values, TONE, 0.2e-6, 3)) == pytest.approx(-80.0, abs=0.3)


def test_factor_of_two_in_the_harmonic_shows():
    time, weak = _trace(14e-6 * 10 ** (-70 / 20))
    _, strong = _trace(2 * 14e-6 * 10 ** (-70 / 20))
    difference = hd3_dbc(harmonics(time, strong, TONE, 0.2e-6, 3)) - hd3_dbc(harmonics(time, weak, TONE, 0.2e-6, 3))
    assert difference == pytest.approx(6.02, abs=0.05)


def test_short_trace_fails():
    time, values = _trace(0.0)
    with pytest.raises(MeasureError):
        harmonics(time[:3000], values[:3000], TONE, 0.2e-6, 3)


def test_no_fundamental_fails():
    with pytest.raises(MeasureError):
        hd3_dbc({1: 0.0, 3: 1e-9})
