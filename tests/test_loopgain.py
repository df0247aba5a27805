import pytest

from pathlib import Path

from matcid import MeasureError, model_params
from matcid.loopgain import figures
from matcid.noise_post import kcco_from_runs

CASES = Path(__file__).parent / "cases" / "model"


def test_plan_numbers_give_0_7():
    # Kcco 2.8 MHz/uA, Iu 8 uA, fL 20 MHz, fH 60 MHz, Ts 6.25 ns
    assert model_params.gain(2.8e12, 8e-6, 40e6, 160e6) == pytest.approx(0.7, rel=1e-12)


def test_each_factor_counts_once():
    base = model_params.gain(2.8e12, 8e-6, 40e6, 160e6)
    assert model_params.gain(5.6e12, 8e-6, 40e6, 160e6) == pytest.approx(2 * base)
    assert model_params.gain(2.8e12, 16e-6, 40e6, 160e6) == pytest.approx(2 * base)
    assert model_params.gain(2.8e12, 8e-6, 80e6, 160e6) == pytest.approx(2 * base)
    assert model_params.gain(2.8e12, 8e-6, 40e6, 80e6) == pytest.approx(4 * base)


def known_tables(f_low=20e6, f_high=60e6):
    params = model_params.load(CASES / "typical.params")
    params["cco_p_freq"] = 194e6 + 2.8e12 * params["cco_p_current"]
    params["cco_n_freq"] = 194e6 + 2.8e12 * params["cco_n_current"]
    for side in "ab":
        params[f"sro_{side}_freq"] = f_low + (f_high - f_low) * params[f"sro_{side}_duty"]
    params["dac_a"][:] = 8e-6
    params["dac_b"][:] = 8e-6
    return params


def test_figures_from_tables_of_known_slope_and_span():
    found = figures(known_tables())
    assert found["ghts2"] == pytest.approx(0.7)
    assert found["kcco_mhz_per_ua"] == pytest.approx(2.8)
    assert (found["fl_fs"], found["fh_fs"]) == pytest.approx((0.125, 0.375))
    assert found["iu_ua"] == pytest.approx(8.0)


def test_sro_falling_with_duty_gives_a_negative_gain():
    assert figures(known_tables(60e6, 20e6))["ghts2"] == pytest.approx(-0.7)


def test_unequal_sros_are_averaged_in_both_orders():
    for fast, slow in ("ab", "ba"):
        params = known_tables()
        params[f"sro_{fast}_freq"] = 20e6 + 60e6 * params[f"sro_{fast}_duty"]
        params[f"sro_{slow}_freq"] = 20e6 + 20e6 * params[f"sro_{slow}_duty"]
        assert figures(params)["ghts2"] == pytest.approx(0.7)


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
