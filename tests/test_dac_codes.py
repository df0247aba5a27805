import numpy as np
import pytest

from matcid import MeasureError
from matcid.dac_codes import bits_text, clock_charges, error_figures, fit_line, pwl_points, read_bits

FS = 160e6
TS = 1 / FS
FREQ = 7 / 2048 * FS


def write_output(path, rows):
    lines = ["# clock d da db lost widest_cycles phase_np_cycles target_ua"]
    lines += [f"{clock} {code} {a} {b} 0 0.5 0.0 0.0" for clock, code, a, b in rows]
    path.write_text("\n".join(lines) + "\n")


def test_bits_are_read_least_significant_last(tmp_path):
    path = tmp_path / "tone.txt"
    write_output(path, [(0, 0, "00000", "00000"), (1, 1, "00001", "00011"), (2, -2, "11000", "00000")])
    bits_a, bits_b, codes = read_bits(path, 1, 2)
    assert bits_a[0].tolist() == [1, 0, 0, 0, 0]
    assert bits_b[0].tolist() == [1, 1, 0, 0, 0]
    assert bits_a[1].tolist() == [0, 0, 0, 1, 1]
    assert codes.tolist() == [1, -2]


@pytest.mark.parametrize("rows", [
    [(0, 1, "00001", "00000")],
    [(0, 0, "0001", "0001")],
    [(0, 0, "0002x", "00000")],
    [(0, 0, "00000")],
])
def test_garbled_output_fails(tmp_path, rows):
    path = tmp_path / "tone.txt"
    write_output(path, []) if len(rows[0]) < 4 else write_output(path, rows)
    if len(rows[0]) < 4:
        path.write_text(path.read_text() + "0 0 00000\n")
    with pytest.raises(MeasureError):
        read_bits(path, 0, 1)


def test_short_output_fails(tmp_path):
    path = tmp_path / "tone.txt"
    write_output(path, [(0, 0, "00000", "00000")])
    with pytest.raises(MeasureError):
        read_bits(path, 0, 2)


def test_bit_changes_at_its_clock_with_its_edge():
    text = pwl_points([0, 1, 1, 0], 0.0, TS, 1.2)
    values = [float(word) for word in text.split()]
    times, levels = values[0::2], values[1::2]
    assert levels == [0, 0, 1.2, 1.2, 0]
    assert times[1] == pytest.approx(TS + 0.3e-9)
    assert times[3] == pytest.approx(3 * TS + 0.3e-9)
    assert times[2] - times[1] == pytest.approx(40e-12)


def test_every_bit_has_its_complement():
    bits = np.array([[1, 0, 0, 0, 0], [0, 1, 0, 0, 0]])
    text = bits_text(bits, bits, 0.0, TS, 1.2)
    assert len(text.splitlines()) == 20
    assert "vda0 da0 0 pwl(0 1.2" in text
    assert "vdab0 dab0 0 pwl(0 0" in text


def test_charge_of_a_known_current():
    time = np.linspace(0, 10 * TS, 10001)
    current = np.where(time < 5 * TS, 1e-6, -2e-6)
    charges = clock_charges(time, current, np.arange(0, 10) * TS + 0.1e-9)
    assert charges[0] == pytest.approx(1e-6 * TS, rel=1e-3)
    assert charges[-1] == pytest.approx(-2e-6 * TS, rel=1e-3)


def test_windows_beyond_the_record_fail():
    time = np.linspace(0, TS, 11)
    with pytest.raises(MeasureError):
        clock_charges(time, np.zeros(11), [0, 2 * TS])


def test_line_in_the_code_and_the_code_before():
    codes = np.random.default_rng(1).integers(-5, 6, 1024).astype(float)
    currents = np.zeros(codes.size)
    currents[1:] = 12e-6 * codes[1:] + 4e-6 * codes[:-1] + 1e-7
    weights, residual = fit_line(currents, codes)
    assert weights[0] == pytest.approx(12e-6)
    assert weights[1] == pytest.approx(4e-6)
    assert np.max(np.abs(residual)) < 1e-12


def test_square_law_error_is_left_and_signed_codes_swap_nothing():
    codes = np.round(4 * np.sin(2 * np.pi * FREQ / FS * np.arange(1024)))
    currents = 16e-6 * codes + 1e-8 * codes ** 2
    _, residual = fit_line(currents, codes)
    _, swapped = fit_line(-currents, -codes)
    assert np.std(residual) > 1e-9
    assert np.allclose(residual, -swapped)


def test_error_in_dbc_of_a_known_tone():
    n = np.arange(1024)
    residual = 1e-9 * np.sin(2 * np.pi * 10 / 1024 * n)
    error_dbc, power = error_figures(residual, FS, FREQ, 1e-6)
    # a sine 60 dB below the reference tone, whole in the band
    assert error_dbc == pytest.approx(-60, abs=0.2)
    louder, _ = error_figures(2 * residual, FS, FREQ, 1e-6)
    assert louder - error_dbc == pytest.approx(6.02, abs=0.05)


def test_unequal_records_fail():
    with pytest.raises(MeasureError):
        fit_line(np.zeros(100), np.zeros(99))
