import numpy as np
import pytest

from matcid import MeasureError
from matcid.codes import phase_corrected_mean

PER_CYCLE = 3.78


def window_mean(codes, phase, start, length, per_cycle):
    """Plain and corrected mean of a window, with phase as ring N less ring P at each code's DAC change."""
    end = start + length
    if end >= len(phase):
        raise MeasureError("the window's end phase is beyond the record")
    return (np.mean(codes[start:end]),
            phase_corrected_mean(codes[start:end], -phase[start], -phase[end], per_cycle))


def synthetic(level, clocks=120, seed=5):
    """A first-order loop that quantises level to codes, with the phase the rings would carry."""
    rng = np.random.default_rng(seed)
    codes = np.zeros(clocks)
    phase = np.zeros(clocks)
    state = rng.uniform(-0.5, 0.5)
    for k in range(clocks):
        phase[k] = state / PER_CYCLE
        codes[k] = np.round(state + level)
        state += level - codes[k]
    return codes, phase


@pytest.mark.parametrize("level", [-1.131, -0.27, 0.0, 0.4, 1.131])
def test_corrected_mean_is_exact(level):
    codes, phase = synthetic(level)
    mean = window_mean(codes, phase, 32, 64, PER_CYCLE)
    assert mean[1] == pytest.approx(level, abs=1e-9)
    assert np.isclose(mean[0], np.mean(codes[32:96]))


def test_correction_sign_and_size():
    codes, phase = synthetic(0.4)
    mean = window_mean(codes, phase, 32, 64, PER_CYCLE)
    assert mean[0] != pytest.approx(0.4, abs=1e-6)
    assert window_mean(codes, -phase, 32, 64, PER_CYCLE)[1] != pytest.approx(0.4, abs=1e-4)
    assert window_mean(codes, phase, 32, 64, 2 * PER_CYCLE)[1] != pytest.approx(0.4, abs=1e-4)


def test_known_numbers():
    codes = np.array([1, 1, 2, 1, 0])
    phase = np.array([0.0, 0.0, 0.3, 0.0, 0.1])
    assert window_mean(codes, phase, 0, 4, 10.0)[1] == pytest.approx((5 + 1.0) / 4)


def test_short_record_fails():
    codes, phase = synthetic(0.4, clocks=96)
    with pytest.raises(MeasureError):
        window_mean(codes, phase, 32, 64, PER_CYCLE)


def test_garbled_input_fails():
    codes, phase = synthetic(0.4)
    codes[40] = np.nan
    with pytest.raises(MeasureError):
        window_mean(codes, phase, 32, 64, PER_CYCLE)
