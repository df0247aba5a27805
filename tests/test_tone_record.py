import numpy as np
import pytest

from matcid import tone
from matcid.tone_post import write_codes
from matcid.tone_model import WINDOWS
from matcid.tone_record import compare, main

TS = 6.25e-9
FTONE = 7 / (2048 * TS)
CLOCKS = 2048


def quantised(amplitude, dither=0.0, seed=1, windows=1):
    n = np.arange(windows * CLOCKS)
    noise = dither * np.random.default_rng(seed).standard_normal(n.size)
    return np.round(amplitude * np.sin(2 * np.pi * FTONE * TS * n) + noise).astype(int)


@pytest.fixture
def folders(tmp_path):
    transistor, model = tmp_path / "transistor", tmp_path / "model"
    transistor.mkdir()
    model.mkdir()
    (transistor / "tone.par").write_text(f"ts = {TS}\nftone = {FTONE}\nclocks = {CLOCKS}\n")
    write_codes(transistor / "codes.txt", quantised(4.4, dither=0.3), "transistor")
    write_codes(model / "codes.txt", quantised(4.4, windows=WINDOWS), "model")
    write_codes(model / "codes_noise.txt", quantised(4.4, dither=2.0, seed=2, windows=WINDOWS), "model with noise")
    write_codes(model / "codes_without_sro_error.txt", quantised(4.5, windows=WINDOWS), "model, ideal sros")
    return transistor, model


def test_both_records_by_one_measure(folders):
    found, records, fs, ftone, clocks = compare(*folders)
    assert (fs, ftone, clocks) == (pytest.approx(160e6), pytest.approx(FTONE), CLOCKS)
    assert found["transistor"]["sndr_db"] == pytest.approx(tone.figures(quantised(4.4, 0.3), fs, FTONE)["sndr_db"])
    assert found["model"]["sndr_db"] == pytest.approx(tone.figures(quantised(4.4), fs, FTONE)["sndr_db"])
    assert len(found["model_windows"]) == WINDOWS
    assert found["model_windows"][0] == pytest.approx(found["model"]["sndr_db"])
    assert found["model_ideal_sro"]["amplitude"] == pytest.approx(tone.figures(quantised(4.5), fs, FTONE)["amplitude"])
    assert found["model_ideal_sro"]["amplitude"] > found["model"]["amplitude"]

    # the model's noise lowers the transistor figure, and by the power the model's noise adds
    noise = found["model_noise"]["error_power"] - found["model"]["error_power"]
    assert noise > 0
    expected = 10 * np.log10(found["transistor"]["amplitude"] ** 2 / 2 / (found["transistor"]["error_power"] + noise))
    assert found["transistor_noise"]["sndr_db"] == pytest.approx(expected)
    assert found["transistor_noise"]["sndr_db"] < found["transistor"]["sndr_db"]


def test_record_says_met_or_missed(folders, tmp_path, capsys):
    record = tmp_path / "tone.md"
    assert main([str(folders[0]), str(folders[1]), "--record", str(record), "--plot", str(tmp_path / "tone.png")]) == 0
    text = record.read_text()
    assert "| transistor loop, no device noise |" in text and "missed" in text
    assert (tmp_path / "tone.png").stat().st_size > 1000


def test_missing_or_short_record_fails(folders, capsys):
    transistor, model = folders
    (model / "codes_noise.txt").unlink()
    assert main([str(transistor), str(model)]) == 1
    write_codes(model / "codes_noise.txt", quantised(4.4, windows=WINDOWS)[:-1], "short")
    assert main([str(transistor), str(model)]) == 1
    assert f"holds {WINDOWS * CLOCKS - 1} codes" in capsys.readouterr().err
    write_codes(model / "codes_noise.txt", quantised(4.4, windows=WINDOWS), "model with noise")
    (model / "codes_without_sro_error.txt").unlink()
    assert main([str(transistor), str(model)]) == 1
