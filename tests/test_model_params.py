from pathlib import Path

import numpy as np
import pytest

from matcid import MeasureError
from matcid import model_params

TYPICAL = Path(__file__).parent / "cases" / "model" / "typical.params"


def text():
    return TYPICAL.read_text()


def replace_line(key, line):
    lines = [line if raw.split("=")[0].strip() == key else raw for raw in text().splitlines()]
    return "\n".join(lines)


def test_typical_loads():
    params = model_params.load(TYPICAL)
    assert params["corner"] == "typical"
    assert params["cco_p_freq"].size == params["cco_p_current"].size == 11
    assert model_params.kcco(params) == pytest.approx(2.66e12)
    assert model_params.unit_current(params) == pytest.approx(7.957e-6)
    # g from the file's slopes: 2.66 MHz/uA, 2 x 7.957 uA, 10 (0.3733 - 0.1175) fs, Ts^2
    assert model_params.loop_gain(params) == pytest.approx(2.66e12 * 2 * 7.957e-6 * 10 * 0.2558 / 160e6, rel=1e-6)


def test_transfer_is_zero_at_icm_and_follows_the_gain():
    params = model_params.load(TYPICAL)
    current, node = model_params.transfer(params)
    assert np.interp(12e-6, current, node) == pytest.approx(0, abs=1e-15)
    assert np.interp(22e-6, current, node) == pytest.approx(0.989 * 10e-6)


@pytest.mark.parametrize("broken", [
    replace_line("pfd_reset", "pfd_reset = 165.7e-12\nreset_width = 1e-10"),
    replace_line("pfd_range", ""),
    replace_line("cpd", "cpd = 5p"),
    replace_line("cco_n_freq", "cco_n_freq = 1e8 2e8"),
    replace_line("input_gain", "input_gain = 1 1 1"),
    replace_line("dac_b", "dac_b = 8e-6 8e-6 8e-6 8e-6"),
    replace_line("fs", "fs = 160e6 160e6"),
    replace_line("fs", "fs 160e6"),
    replace_line("icm", "icm = 12e-6\nicm = 12e-6"),
    replace_line("sro_a_duty", "sro_a_duty = 0 0.5 0.25 0.75 1"),
    replace_line("cco_p_current", "cco_p_current = -4e-05 -3e-05 -2e-05 -1e-05 0 1e-05 2e-05 3e-05 4e-05 5e-05 6e-05"),
    replace_line("noise_density", "noise_density = " + " ".join(["nan"] * 21)),
    replace_line("sro_b_duty", "sro_b_duty = 0 0.2 0.5 0.8 1"),
    replace_line("sro_b_duty", "sro_b_duty = 0 0.04 0.35 0.2 0.5 0.65 0.8 0.96 1"),
    replace_line("sro_a_freq", "sro_a_freq = 1.88e+07 2.04e+07 2.7e+07 fast 3.93e+07 4.54e+07 5.15e+07 5.81e+07 5.97e+07"),
    replace_line("sro_error_duty", "sro_error_duty = 0 0.3 0.2 1"),
    replace_line("sro_error_duty", "sro_error_duty = 0 0.5"),
    replace_line("sro_error_phase", "sro_error_phase = 0 1"),
    replace_line("sro_error_table", "sro_error_table = 0 0"),
    replace_line("sro_error_table", "sro_error_table = 1.5"),
    replace_line("sro_error_table", "sro_error_table = low"),
    replace_line("sro_a_error_residual", "sro_a_error_residual = -0.01"),
    replace_line("sro_b_error_residual", "sro_b_error_residual = 0.01 0.02"),
    replace_line("sro_b_error_residual", ""),
    "",
])
def test_bad_file_fails(broken):
    with pytest.raises(MeasureError):
        model_params.parse(broken)


def test_missing_file_fails():
    with pytest.raises(OSError):
        model_params.load(TYPICAL.with_name("absent.params"))


def test_flat_text_order():
    names = [line.split()[0] for line in model_params.flat_text(model_params.load(TYPICAL)).splitlines()]
    assert names[:4] == ["fs", "icm", "cpd", "input_current"]
    assert names[-1] == "pfd_range"


def test_slope_at_a_table_point_is_central():
    # a parabola: the chords below and above zero give 3 and 1, the central difference 2
    x = np.array([-1.0, 0.0, 1.0])
    y = np.array([-3.0, 0.0, 1.0])
    assert model_params.slope_at(x, y) == pytest.approx(2.0)
    assert model_params.slope_at(x, y, 0.5) == pytest.approx(1.0)
    assert model_params.slope_at(x, y, -0.5) == pytest.approx(3.0)


def test_block_keys_and_model_keys():
    # the block benches' file has no sro error, the model's file must have it
    blocks_text = "\n".join(line for line in text().splitlines()
                             if line.split("=")[0].strip() not in model_params.SRO_ERROR_KEYS)
    params = model_params.parse(blocks_text, keys=model_params.BLOCK_KEYS)
    assert "sro_error_table" not in params
    with pytest.raises(MeasureError, match="missing"):
        model_params.parse(blocks_text)
    with pytest.raises(MeasureError, match="unknown key"):
        model_params.parse(text(), keys=model_params.BLOCK_KEYS)
    with pytest.raises(MeasureError, match="no sro state error"):
        model_params.flat_text(params)
    assert "sro_error_table 1 0.0" in model_params.flat_text(params, sro_error=False)


def test_sro_ends_and_excess():
    duty = np.array([0.0, 0.5, 1.0])
    low, high, excess = model_params.sro_ends(duty, np.array([20e6, 41e6, 60e6]))
    assert (low, high) == (20e6, 60e6)
    assert excess == pytest.approx([0, 1e6, 0])
    assert model_params.sro_ends(duty, np.array([20e6, 39e6, 60e6]))[2] == pytest.approx([0, -1e6, 0])


def test_sro_excess_is_the_fitted_quadratic():
    duty = np.array([0, 0.04, 0.2, 0.35, 0.5, 0.65, 0.8, 0.96, 1])
    span = 40e6
    curve = span * (0.02 - 0.03 * duty + 0.02 * duty ** 2)
    inner = (duty > 0) & (duty < 1)
    freq = 20e6 + span * duty + np.where(inner, curve, 0.0)
    low, high, excess = model_params.sro_excess(duty, freq)
    assert (low, high) == (20e6, 60e6)
    assert excess == pytest.approx(np.where(inner, curve, 0.0), abs=1.0)
    # a zig-zag of 1% of the span over the curve is mostly taken out, in both signs
    for sign in (1, -1):
        zigzag = sign * 0.01 * span * np.array([0, 1, -1, 1, -1, 1, -1, 1, 0])
        _, _, smoothed = model_params.sro_excess(duty, freq + zigzag)
        left = (smoothed - curve)[inner]
        assert np.sqrt(np.mean(left ** 2)) < 0.4 * 0.01 * span
        assert smoothed[0] == smoothed[-1] == 0
    with pytest.raises(MeasureError):
        model_params.sro_excess(np.array([0, 0.5, 1.0]), np.array([20e6, 41e6, 60e6]))


def test_flat_file_carries_the_fitted_excess():
    params = model_params.load(TYPICAL)
    duty = params["sro_a_duty"]
    bumped = params | {"sro_a_freq": params["sro_a_freq"] + 1e6 * ((duty > 0) & (duty < 1))}
    lines = {line.split()[0]: line.split()[2:] for line in model_params.flat_text(bumped).splitlines()}
    excess = np.array(lines["sro_a_excess"], dtype=float)
    # the typed-in tables hold six digits, some 100 Hz
    assert excess == pytest.approx(np.where((duty > 0) & (duty < 1), 1e6, 0.0), abs=100.0)
    assert np.array(lines["sro_b_excess"], dtype=float) == pytest.approx(0.0, abs=100.0)
