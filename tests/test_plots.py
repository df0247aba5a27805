import struct
from pathlib import Path

import numpy as np
import pytest

from matcid import MeasureError, model_params, plots
from matcid.ntf import ntf
from matcid.sndr import POINTS, TONE_BIN

TYPICAL = Path(__file__).parent / "cases" / "model" / "typical.params"
TS = 6.25e-9
VDDD = 1.2
T_STEP = 10.3 * TS


def png_size(path):
    data = Path(path).read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def assert_small_png(path):
    assert png_size(path) == (800, 500)
    assert 0 < Path(path).stat().st_size < 80_000


def write_loop(folder, garble=False, par=True):
    # d = -1 before the step (da0 set) and +2 after it (db0 and db1 set)
    folder.mkdir(parents=True, exist_ok=True)
    time = np.arange(0, 40 * TS, TS / 20)
    clock = np.where((time % TS) < TS / 2, VDDD, 0.0)
    after = time >= T_STEP
    bits = {f"v(da{bit})": np.zeros_like(time) for bit in range(5)}
    bits.update({f"v(db{bit})": np.zeros_like(time) for bit in range(5)})
    bits["v(da0)"] = np.where(after, 0.0, VDDD)
    bits["v(db0)"] = np.where(after, VDDD, 0.0)
    bits["v(db1)"] = np.where(after, VDDD, 0.0)
    names = ["time", "clk", "ckp", "ckn", "up", "dn"] + [f"v(da{bit})" for bit in range(5)] + \
        [f"v(db{bit})" for bit in range(5)]
    columns = [time, clock, clock, clock, np.zeros_like(time), np.zeros_like(time)] + \
        [bits[name] for name in names[6:]]
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    if garble:
        lines[30] = lines[30].replace(lines[30].split()[3], "nan?", 1)
    (folder / "loop.dat").write_text("\n".join(lines) + "\n")
    if par:
        (folder / "loop.par").write_text(f"step = 0.9\niu = 8e-06\nvdd = 1.2\nvddd = {VDDD}\nt_step = {T_STEP}\n"
                                         f"ts = {TS}\n")
    return folder / "loop.dat"


def test_spectrum_tone_reads_its_level():
    params = model_params.load(TYPICAL)
    amplitude = plots.full_scale_codes(params) / np.sqrt(2)
    codes = amplitude * np.sin(2 * np.pi * TONE_BIN / POINTS * np.arange(POINTS))
    frequency, level, _ = plots.spectrum_data(codes, params)
    assert frequency[TONE_BIN - 1] == pytest.approx(TONE_BIN * params["fs"] / POINTS)
    assert level[TONE_BIN - 1] == pytest.approx(-3.01, abs=0.02)
    assert np.argmax(level) == TONE_BIN - 1


def test_spectrum_noise_line_matches_white_codes():
    # white codes of the quantisation variance must sit on the NTF line divided by |NTF|
    params = model_params.load(TYPICAL)
    codes = np.random.default_rng(7).standard_normal(POINTS) * np.sqrt(2 / 12)
    frequency, level, noise_level = plots.spectrum_data(codes, params)
    shape = np.abs(ntf(frequency, params["fs"], model_params.loop_gain(params), plots.loop_delay(params))) ** 2
    measured = np.mean(10 ** (level / 10))
    expected = np.mean(10 ** (noise_level / 10) / shape)
    assert measured == pytest.approx(expected, rel=0.05)


def test_spectrum_png(tmp_path):
    params = model_params.load(TYPICAL)
    codes = np.round(np.sin(2 * np.pi * TONE_BIN / POINTS * np.arange(POINTS)) + 0.3 *
                     np.random.default_rng(3).standard_normal(POINTS))
    plots.draw_spectrum(tmp_path / "spectrum.png", codes, params)
    assert_small_png(tmp_path / "spectrum.png")


def test_spectrum_rejects_bad_records():
    params = model_params.load(TYPICAL)
    with pytest.raises(MeasureError):
        plots.spectrum_data(np.zeros(POINTS // 2), params)
    codes = np.zeros(POINTS)
    codes[5] = np.nan
    with pytest.raises(MeasureError):
        plots.spectrum_data(codes, params)


def test_step_codes_and_mean(tmp_path):
    data = plots.step_data(write_loop(tmp_path / "loop"))
    before = data["time"] + plots.SAMPLE_DELAY * TS < T_STEP
    assert np.count_nonzero(before) == 9
    assert np.all(data["d"][before] == -1)
    assert np.all(data["d"][~before] == 2)
    assert data["mean"][-1] == pytest.approx(2.0)
    last_before = np.searchsorted(data["mean_time"] + plots.SAMPLE_DELAY * TS, T_STEP) - 1
    assert data["mean"][last_before] == pytest.approx(-1.0)
    assert data["mean"][last_before + 1] == pytest.approx(-1 + 3 / 8)
    assert data["ideal"] == pytest.approx(1.125)
    assert data["t_step"] == pytest.approx(T_STEP)
    plots.draw_step(tmp_path / "step.png", data)
    assert_small_png(tmp_path / "step.png")


def test_step_bad_inputs_fail(tmp_path):
    with pytest.raises(MeasureError):
        plots.step_data(write_loop(tmp_path / "garbled", garble=True))
    with pytest.raises(OSError):
        plots.step_data(write_loop(tmp_path / "no_par", par=False))
    with pytest.raises(OSError):
        plots.step_data(tmp_path / "missing" / "loop.dat")


def test_ntf_corners(tmp_path):
    text = TYPICAL.read_text()
    folder = tmp_path / "corners"
    folder.mkdir()
    (folder / "typical.params").write_text(text)
    (folder / "slow.params").write_text(text.replace("delay_clk_dac = 1028.8e-12", "delay_clk_dac = 1500e-12"))
    corners = plots.load_corners(folder)
    assert sorted(corners) == ["slow", "typical"]
    assert plots.loop_delay(corners["slow"]) > plots.loop_delay(corners["typical"])
    plots.draw_ntf(tmp_path / "ntf.png", corners)
    assert_small_png(tmp_path / "ntf.png")

    with pytest.raises(MeasureError):
        plots.load_corners(tmp_path / "none")
    (tmp_path / "empty").mkdir()
    with pytest.raises(MeasureError):
        plots.load_corners(tmp_path / "empty")


def test_tables_png(tmp_path):
    params = model_params.load(TYPICAL)
    plots.draw_cco(tmp_path / "cco.png", params)
    plots.draw_sro(tmp_path / "sro.png", params)
    assert_small_png(tmp_path / "cco.png")
    assert_small_png(tmp_path / "sro.png")


def test_main_writes_every_plot(tmp_path):
    loop = write_loop(tmp_path / "loop")
    out = tmp_path / "out"
    assert plots.main([str(out), "--params", str(TYPICAL), "--loop", str(loop)]) == 0
    for name in ("spectrum", "ntf", "step", "cco", "sro"):
        assert_small_png(out / f"{name}.png")


def test_main_fails_on_bad_inputs(tmp_path):
    out = tmp_path / "out"
    garbled = tmp_path / "garbled.params"
    garbled.write_text(TYPICAL.read_text().replace("pfd_range = 0.97", "pfd_range = 0.9x"))
    assert plots.main([str(out), "--params", str(garbled)]) == 1
    assert plots.main([str(out), "--params", str(tmp_path / "missing.params")]) == 1
    assert plots.main([str(out), "--loop", str(tmp_path / "missing" / "loop.dat")]) == 1
    assert plots.main([str(out), "--corners", str(tmp_path / "missing")]) == 1
    assert not out.exists()
