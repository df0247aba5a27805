import pytest

from matcid import MeasureError
from matcid.loopgain import kcco_from_runs, loop_gain


def test_plan_numbers_give_0_7():
    # Kcco 2.8 MHz/uA, Iu 8 uA, fL 20 MHz, fH 60 MHz, Ts 6.25 ns
    assert loop_gain(2.8e12, 8e-6, 20e6, 60e6) == pytest.approx(0.7, rel=1e-12)


def test_each_factor_counts_once():
    base = loop_gain(2.8e12, 8e-6, 20e6, 60e6)
    assert loop_gain(5.6e12, 8e-6, 20e6, 60e6) == pytest.approx(2 * base)
    assert loop_gain(2.8e12, 16e-6, 20e6, 60e6) == pytest.approx(2 * base)
    assert loop_gain(2.8e12, 8e-6, 20e6, 100e6) == pytest.approx(2 * base)
    assert loop_gain(2.8e12, 8e-6, 20e6, 60e6, ts=12.5e-9) == pytest.approx(4 * base)


def test_swapped_sro_frequencies_give_a_negative_gain():
    assert loop_gain(2.8e12, 8e-6, 60e6, 20e6) == pytest.approx(-0.7)


def test_kcco_from_opposite_steps():
    # each ring's current moves by 2 delta = 4 uA between the runs
    minus = (211.2e6, 188.8e6)
    plus = (200.0e6, 200.0e6)
    assert kcco_from_runs(minus, plus, delta=2e-6) == pytest.approx(2.8e12)


def test_kcco_averages_unequal_rings_in_both_orders():
    # 10 MHz on one ring and 4 MHz on the other over 4 uA
    assert kcco_from_runs((210e6, 196e6), (200e6, 200e6), delta=2e-6) == pytest.approx(1.75e12)
    assert kcco_from_runs((204e6, 190e6), (200e6, 200e6), delta=2e-6) == pytest.approx(1.75e12)


def test_kcco_with_the_wrong_sign_fails():
    with pytest.raises(MeasureError):
        kcco_from_runs((200e6, 200e6), (211.2e6, 188.8e6), delta=2e-6)
