import numpy as np
import pytest

from matcid import MeasureError
from matcid.cco_post import measure, offset_figures, pair_figures

NS = 1e-9


def test_pair_at_plan_centre():
    figures = pair_figures(200e6, 200e6)
    assert figures["center_fs"] == pytest.approx(1.25)
    assert figures["mismatch_pct"] == 0


def test_mismatch_sign_follows_p_minus_n():
    assert pair_figures(202e6, 198e6)["mismatch_pct"] == pytest.approx(2.0)
    assert pair_figures(198e6, 202e6)["mismatch_pct"] == pytest.approx(-2.0)


def test_stopped_ring_fails():
    with pytest.raises(MeasureError):
        pair_figures(0.0, 200e6)


def _clock(time, before, after, switch):
    # square wave whose frequency changes at switch, with a continuous phase
    phase = np.where(time < switch, time * before, switch * before + (time - switch) * after)
    return np.where(np.mod(phase, 1.0) < 0.5, 1.2, 0.0)


def _write_run(folder, zero=(204e6, 196e6), shifted=(198.4e6, 201.6e6), columns=("ckp", "ckn"), params=None):
    time = np.arange(0, 500 * NS, 2e-12)
    waves = {"ckp": _clock(time, zero[0], shifted[0], 352 * NS), "ckn": _clock(time, zero[1], shifted[1], 352 * NS)}
    with open(folder / "cco.dat", "w") as stream:
        stream.write(" time " + " ".join(f"v({name})" for name in columns) + "\n")
        np.savetxt(stream, np.column_stack([time] + [waves[name] for name in columns]))
    text = "iin = 4e-06\nt_input = 3.52e-07\n" if params is None else params
    (folder / "cco.par").write_text(text)


def test_offset_from_the_pair_gain():
    # fN - fP rises by 11.2 MHz for 4 uA: 2.8 MHz/uA; fP - fN = 1 MHz is 0.357 uA, 0.893% FS
    figures = offset_figures((200.5e6, 199.5e6), (194.9e6, 205.1e6), 4e-6)
    assert figures["kpair_mhz_per_ua"] == pytest.approx(2.8)
    assert figures["offset_pct_fs"] == pytest.approx(100 / 2.8 / 40)


def test_offset_sign_follows_p_minus_n():
    figures = offset_figures((199.5e6, 200.5e6), (193.9e6, 206.1e6), 4e-6)
    assert figures["kpair_mhz_per_ua"] == pytest.approx(2.8)
    assert figures["offset_pct_fs"] == pytest.approx(-100 / 2.8 / 40)


def test_offset_scales_with_the_forced_input():
    # the same frequencies from a 2 uA input mean twice the gain and half the offset
    assert offset_figures((200.5e6, 199.5e6), (194.9e6, 205.1e6), 2e-6)["offset_pct_fs"] == pytest.approx(50 / 2.8 / 40)


def test_wrong_polarity_fails():
    with pytest.raises(MeasureError, match="polarity"):
        offset_figures((200.5e6, 199.5e6), (206.1e6, 193.9e6), 4e-6)


def test_zero_input_fails():
    with pytest.raises(MeasureError):
        offset_figures((200.5e6, 199.5e6), (194.9e6, 205.1e6), 0.0)


def test_measure_reads_the_bench_files(tmp_path):
    _write_run(tmp_path)
    figures = measure(tmp_path, 1.2)
    assert figures["center_fs"] == pytest.approx(1.25, rel=1e-4)
    assert figures["mismatch_pct"] == pytest.approx(4.0, rel=1e-3)
    # fN - fP moves from -8 to +3.2 MHz for 4 uA: 2.8 MHz/uA, so 8 MHz is 2.857 uA or 7.14% FS
    assert figures["kpair_mhz_per_ua"] == pytest.approx(2.8, rel=1e-3)
    assert figures["offset_pct_fs"] == pytest.approx(100 * 8 / 2.8 / 40, rel=1e-3)
    assert figures["iin_ua"] == pytest.approx(4.0)


def test_missing_vector_fails(tmp_path):
    _write_run(tmp_path, columns=("ckp",))
    with pytest.raises(MeasureError):
        measure(tmp_path, 1.2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        measure(tmp_path, 1.2)


@pytest.mark.parametrize("text", ["t_input = 3.52e-07\n", "iin = 4 uA\nt_input = 3.52e-07\n"])
def test_missing_or_garbled_input_current_fails(tmp_path, text):
    _write_run(tmp_path, params=text)
    with pytest.raises(MeasureError, match="iin"):
        measure(tmp_path, 1.2)


def test_step_inside_the_zero_input_window_fails(tmp_path):
    _write_run(tmp_path, params="iin = 4e-06\nt_input = 1.0e-07\n")
    with pytest.raises(MeasureError, match="zero-input window"):
        measure(tmp_path, 1.2)


def test_gain_run_too_short_fails(tmp_path):
    # a trace that ends 60 ns after the input step has too few periods in the settled part
    _write_run(tmp_path, params="iin = 4e-06\nt_input = 4.4e-07\n")
    with pytest.raises(MeasureError, match="periods"):
        measure(tmp_path, 1.2)
