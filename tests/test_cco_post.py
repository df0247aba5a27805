import numpy as np
import pytest

from matcid import MeasureError
from matcid.cco_post import measure, pair_figures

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


def _write_run(folder, zero=(204e6, 196e6), columns=("ckp", "ckn"), stop=110 * NS):
    time = np.arange(0, stop, 2e-12)
    waves = {"ckp": _clock(time, zero[0], zero[0], stop), "ckn": _clock(time, zero[1], zero[1], stop)}
    with open(folder / "cco.dat", "w") as stream:
        stream.write(" time " + " ".join(f"v({name})" for name in columns) + "\n")
        np.savetxt(stream, np.column_stack([time] + [waves[name] for name in columns]))


def test_measure_reads_the_bench_file(tmp_path):
    _write_run(tmp_path)
    figures = measure(tmp_path, 1.2)
    assert figures["center_fs"] == pytest.approx(1.25, rel=1e-4)
    assert figures["mismatch_pct"] == pytest.approx(4.0, rel=1e-3)
    assert (figures["fp_mhz"], figures["fn_mhz"]) == pytest.approx((204.0, 196.0), rel=1e-4)


def test_swapped_rings_swap_the_sign(tmp_path):
    _write_run(tmp_path, zero=(196e6, 204e6))
    assert measure(tmp_path, 1.2)["mismatch_pct"] == pytest.approx(-4.0, rel=1e-3)


def test_missing_vector_fails(tmp_path):
    _write_run(tmp_path, columns=("ckp",))
    with pytest.raises(MeasureError):
        measure(tmp_path, 1.2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        measure(tmp_path, 1.2)


def test_slow_ring_in_the_window_fails(tmp_path):
    # 60 MHz gives three periods in the 65 ns window, fewer than the ten asked for
    _write_run(tmp_path, zero=(60e6, 200e6))
    with pytest.raises(MeasureError, match="periods"):
        measure(tmp_path, 1.2)
