from pathlib import Path

import numpy as np
import pytest

from matcid import MeasureError
from matcid import model, model_params
from matcid.sndr import POINTS, TONE_BIN

TYPICAL = Path(__file__).parent / "cases" / "model" / "typical.params"


def test_noise_density():
    rate, count = 1.28e9, 1 << 18
    freq = np.array([1e4, 1e6, 1e8])
    density = np.array([5e-12, 5e-12, 5e-12])
    samples = model.noise_sequence(freq, density, rate, count)
    assert np.std(samples) == pytest.approx(5e-12 * np.sqrt(rate / 2), rel=0.02)

    # a 1/f table: the density at 100 kHz stands sqrt(10) over that at 1 MHz
    density = 5e-12 * np.sqrt(1e6 / freq)
    spectrum = np.abs(np.fft.rfft(model.noise_sequence(freq, density, rate, count))) ** 2 * 2 / (rate * count)
    bins = np.fft.rfftfreq(count, 1 / rate)
    around = lambda f: np.sqrt(np.mean(spectrum[(bins > 0.8 * f) & (bins < 1.25 * f)]))
    assert around(1e6) == pytest.approx(5e-12, rel=0.1)
    assert around(1e5) / around(1e6) == pytest.approx(np.sqrt(10), rel=0.15)


def test_noise_is_seeded():
    freq, density = np.array([1e4, 1e8]), np.array([1e-12, 1e-12])
    assert np.array_equal(model.noise_sequence(freq, density, 1e9, 1000), model.noise_sequence(freq, density, 1e9, 1000))


def test_bad_noise_table_fails():
    with pytest.raises(MeasureError):
        model.noise_sequence(np.array([1e6, 1e4]), np.array([1e-12, 1e-12]), 1e9, 100)


def test_output_reader(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("# header\n0 1 00000 00001 0 0.1 0.0 0.0\n1 -2 11000 00000 1 0.2 0.1 9.0\n")
    result = model.read_output(path, 2)
    assert list(result["d"]) == [1, -2] and list(result["lost"]) == [0, 1]
    with pytest.raises(MeasureError):
        model.read_output(path, 3)
    path.write_text("0 2 00000 00001 0 0.1 0.0 0.0\n")
    with pytest.raises(MeasureError):
        model.read_output(path, 1)
    path.write_text("0 1 00000 00001 0 0.1\n")
    with pytest.raises(MeasureError):
        model.read_output(path, 1)


def test_model_dc_known_answer(tmp_path):
    # the corrected mean must give the input times the input gain, and the code must carry the sign of Iin
    params = model_params.load(TYPICAL)
    runner = model.Model(params, tmp_path, model.build())
    figures = model.dc_figures(runner, model_params.loop_gain(params))
    for name, level in (("dc_p090", 0.9), ("dc_m045", -0.45)):
        assert figures[f"{name}_corrected"] == pytest.approx(0.989 * figures[f"{name}_ideal"], abs=0.004)
        assert np.sign(figures[f"{name}_mean"]) == np.sign(level)
        assert figures[f"{name}_lost_edges"] == 0


def stream_codes(path):
    rows = [line.split() for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    assert all(len(row) == 2 and all(len(word) == 5 and set(word) <= set("01") for word in row) for row in rows)
    return np.array([b.count("1") - a.count("1") for a, b in rows])


def test_code_stream_known_answer(tmp_path):
    # the 0.1 FS DC part and the -3 dBFS tone must come back in codes, scaled by the input gain, sign kept
    params = model_params.load(TYPICAL)
    runner = model.Model(params, tmp_path, model.build())
    clocks = 2686
    figures = model.stream_figures(runner, model_params.loop_gain(params), clocks)
    codes = stream_codes(tmp_path / "bits.txt")
    assert figures["clocks"] == clocks and codes.size == clocks
    assert np.array_equal(codes, model.read_output(tmp_path / "codes.txt", clocks)["d"])

    per_ua = 1e-6 / (2 * model_params.unit_current(params))
    skip = 64
    angle = 2 * np.pi * TONE_BIN / POINTS * np.arange(skip, clocks)
    fit = np.linalg.lstsq(np.column_stack([np.ones(angle.size), np.sin(angle), np.cos(angle)]), codes[skip:],
                          rcond=None)[0]
    assert fit[0] == pytest.approx(0.989 * 2.0 * per_ua, abs=0.01)
    assert np.hypot(fit[1], fit[2]) == pytest.approx(0.989 * 20 / np.sqrt(2) * per_ua, rel=0.02)
    assert fit[1] > 0 and abs(fit[2]) < 0.2 * fit[1]


def test_stream_writer(tmp_path):
    output, path = tmp_path / "codes.txt", tmp_path / "bits.txt"
    output.write_text("# header\n0 1 00000 00001 0 0.1 0.0 0.0\n1 -2 11000 00000 1 0.2 0.1 9.0\n")
    assert model.write_stream(output, path) == 2
    assert path.read_text().splitlines()[1:] == ["00000 00001", "11000 00000"]
    for line in ("0 1 0000 00001 0 0.1 0.0 0.0", "0 1 00x00 00001 0 0.1 0.0 0.0", "0 1 00000 00001 0 0.1 0.0",
                 "0 1 00000 000012 0 0.1 0.0 0.0"):
        output.write_text(line + "\n")
        with pytest.raises(MeasureError):
            model.write_stream(output, path)
    with pytest.raises(OSError):
        model.write_stream(tmp_path / "missing.txt", path)


def test_code_stream_refuses_too_few_clocks(tmp_path):
    assert model.main([str(TYPICAL), "--mode", "codes", "--clocks", "20", "--out", str(tmp_path)]) == 1
    assert not (tmp_path / "bits.txt").exists()


def with_sro(params, excess=(0.0, 0.0), **changes):
    """The typical file with duty tables that stand excess[a], excess[b] Hz over their end-point lines at every
    duty between 0.001 and 0.999."""
    duty = np.array([0, 0.001, 0.2, 0.35, 0.5, 0.65, 0.8, 0.999, 1])
    changed = dict(params)
    for side, extra in zip("ab", excess):
        low, high = params[f"sro_{side}_freq"][0], params[f"sro_{side}_freq"][-1]
        changed[f"sro_{side}_duty"] = duty
        changed[f"sro_{side}_freq"] = low + (high - low) * duty + extra * ((duty > 0) & (duty < 1))
    return changed | changes


def mean_phase(params, folder, level, clocks=800):
    result = model.Model(params, folder, model.build()).run("sro", clocks, 1.0, dc=level)
    return float(np.mean(result["phase"][200:])), result["sro_added_std"]


@pytest.mark.parametrize("excess, sign", [((0.8e6, 0.0), 1), ((-0.8e6, 0.0), -1), ((0.0, 0.8e6), -1)])
def test_duty_table_excess_moves_the_pfd_phase(tmp_path, excess, sign):
    # an sro that runs delta faster at every duty needs delta / (fH - fL) less duty, which the pfd phase shows
    params = model_params.load(TYPICAL)
    plain, _ = mean_phase(with_sro(params), tmp_path / "plain", 0.0)
    moved, _ = mean_phase(with_sro(params, excess), tmp_path / "moved", 0.0)
    span = params["sro_a_freq"][-1] - params["sro_a_freq"][0]
    assert moved - plain == pytest.approx(sign * 0.8e6 / span, rel=0.1)


def test_sro_residual_draws(tmp_path):
    params = model_params.load(TYPICAL) | {"sro_a_error_residual": 0.03, "sro_b_error_residual": 0.015}
    _, added = mean_phase(params, tmp_path, 0.0)
    assert added == pytest.approx([0.03, 0.015], rel=0.08)
    # the same file with the error switched off adds nothing
    result = model.Model(params, tmp_path / "off", model.build(), sro_error=False).run("off", 400, 1.0)
    assert result["sro_added_std"] == pytest.approx([0, 0], abs=1e-9)


@pytest.mark.parametrize("value", [0.01, -0.01])
def test_sro_error_table_cell(tmp_path, value):
    # an error in the wide-duty band alone reaches the sro whose pulses are wide: b at +0.9 FS, a at -0.9 FS
    params = model_params.load(TYPICAL)
    banded = params | {"sro_error_duty": np.array([0.0, 0.25, 1.0]), "sro_error_table": np.array([0.0, value])}
    unit = value * params["fs"] / (10 * (params["sro_b_freq"][-1] - params["sro_b_freq"][0]))
    for level, expected in ((18.0, -unit), (-18.0, unit)):
        plain, _ = mean_phase(params, tmp_path / f"plain{level}", level)
        moved, _ = mean_phase(banded, tmp_path / f"moved{level}", level)
        assert moved - plain == pytest.approx(expected, abs=0.25 * abs(unit))


def test_model_without_sro_error_refuses_a_run_with_it(tmp_path):
    params = model_params.load(TYPICAL)
    runner = model.Model(params, tmp_path, model.build(), sro_error=False)
    with pytest.raises(MeasureError):
        runner.run("x", 100, 1.0, sro_error=True)
