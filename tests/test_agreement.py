import numpy as np
import pytest

from matcid import MeasureError
from matcid.agreement import TS, tag, transistor_mean, worst_error_pct

VDDD = 1.2


def square(time, period, start):
    return np.where(((time - start) % period) < period / 2, VDDD, 0.0) * (time >= start)


def write_run(path, f_p, f_n, db_high=1, da_high=0, iu=8e-6, stop=500e-9):
    time = np.arange(0, stop, 10e-12)
    columns = {"clk": square(time, TS, TS / 2), "ckp": square(time, 1 / f_p, 0.1e-9),
               "ckn": square(time, 1 / f_n, 0.2e-9), "iu": np.full(time.size, iu)}
    for bit in range(5):
        columns[f"v(da{bit})"] = np.full(time.size, VDDD if bit < da_high else 0.0)
        columns[f"v(db{bit})"] = np.full(time.size, VDDD if bit < db_high else 0.0)
    names = ["time", *columns]
    table = np.column_stack([time, *columns.values()])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, table, fmt="%.9g")
    return path


def test_mean_takes_off_the_phase_that_the_rings_gained(tmp_path):
    # P gains 10 MHz on N over 64 clocks (400 ns), so 4 cycles; at 2 codes a cycle that is 8 codes over 64
    path = write_run(tmp_path / "run.dat", 200e6, 190e6, db_high=1)
    mean, iu = transistor_mean(path, VDDD, 0.8e-9, 2.0)
    assert mean == pytest.approx(1 - 8 / 64, abs=2e-3)
    assert iu == pytest.approx(8e-6)


def test_mean_adds_the_phase_that_the_rings_lost(tmp_path):
    path = write_run(tmp_path / "run.dat", 190e6, 200e6, db_high=0, da_high=2)
    mean, _ = transistor_mean(path, VDDD, 0.8e-9, 2.0)
    assert mean == pytest.approx(-2 + 8 / 64, abs=2e-3)


def test_window_past_the_trace_fails(tmp_path):
    path = write_run(tmp_path / "run.dat", 200e6, 200e6, stop=300e-9)
    with pytest.raises(MeasureError):
        transistor_mean(path, VDDD, 0.8e-9, 2.0)


def test_missing_run_fails(tmp_path):
    with pytest.raises(OSError):
        transistor_mean(tmp_path / "none.dat", VDDD, 0.8e-9, 2.0)


def test_worst_error_in_both_orders():
    # a gap of 0.05 codes at 8 uA units is 0.05 * 16 / 40 = 2% FS
    assert worst_error_pct([0.0, 1.0], [0.05, 1.01], 8e-6) == pytest.approx(2.0)
    assert worst_error_pct([1.0, 0.0], [1.01, 0.05], 8e-6) == pytest.approx(2.0)
    assert worst_error_pct([1.0, 0.0], [0.99, -0.05], 8e-6) == pytest.approx(2.0)


@pytest.mark.parametrize("transistor, model", [([], []), ([0.1], [0.1, 0.2]), ([0.1], [float("nan")])])
def test_worst_error_refuses_unequal_or_non_finite_lists(transistor, model):
    with pytest.raises(MeasureError):
        worst_error_pct(transistor, model, 8e-6)


def test_tags_keep_the_sign():
    assert [tag(x) for x in (-0.9, -0.45, 0.0, 0.45, 0.9)] == ["m090", "m045", "p000", "p045", "p090"]
