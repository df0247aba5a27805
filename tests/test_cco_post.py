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


def _square(time, period):
    phase = np.mod(time, period) / period
    return np.where(phase < 0.5, 1.2, 0.0)


def test_measure_reads_the_bench_file(tmp_path):
    time = np.arange(0, 360 * NS, 10e-12)
    rows = np.column_stack([time, _square(time, 1 / 204e6), _square(time, 1 / 196e6)])
    with open(tmp_path / "cco.dat", "w") as stream:
        stream.write(" time v(ckp) v(ckn)\n")
        np.savetxt(stream, rows)
    figures = measure(tmp_path, 1.2)
    assert figures["center_fs"] == pytest.approx(1.25, rel=1e-4)
    assert figures["mismatch_pct"] == pytest.approx(4.0, rel=1e-3)


def test_missing_vector_fails(tmp_path):
    time = np.arange(0, 360 * NS, 10e-12)
    with open(tmp_path / "cco.dat", "w") as stream:
        stream.write(" time v(ckp)\n")
        np.savetxt(stream, np.column_stack([time, _square(time, 5 * NS)]))
    with pytest.raises(MeasureError):
        measure(tmp_path, 1.2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        measure(tmp_path, 1.2)
