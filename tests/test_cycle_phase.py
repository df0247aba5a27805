import numpy as np
import pytest

from matcid import MeasureError
from matcid.edges import cycle_phase


def test_phase_counts_and_interpolates():
    edges = np.arange(10) * 5e-9 + 1e-9
    assert cycle_phase(edges, [1e-9, 3.5e-9, 26e-9]) == pytest.approx([0.0, 0.5, 5.0])


def test_faster_ring_gains_phase():
    fast = np.arange(40) * 4e-9
    slow = np.arange(40) * 5e-9
    instants = [20e-9, 120e-9]
    gain = np.diff(cycle_phase(fast, instants) - cycle_phase(slow, instants))[0]
    assert gain == pytest.approx(100e-9 / 4e-9 - 100e-9 / 5e-9)


@pytest.mark.parametrize("edges, instants", [
    ([1e-9], [1e-9]),
    ([2e-9, 1e-9, 3e-9], [2e-9]),
    ([1e-9, 2e-9, 3e-9], [0.5e-9]),
    ([1e-9, 2e-9, 3e-9], [4e-9]),
])
def test_phase_refuses_what_it_cannot_count(edges, instants):
    with pytest.raises(MeasureError):
        cycle_phase(edges, instants)
