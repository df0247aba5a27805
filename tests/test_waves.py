from pathlib import Path

import numpy as np
import pytest

from matcid import MeasureError
from matcid.waves import check_trace, read_params, read_wrdata, require

CASES = Path(__file__).parent / "cases"


def test_reads_vectors_by_name():
    waves = read_wrdata(CASES / "wrdata_good.dat")

    assert waves.names == ["time", "v(xdut.ckp)", "ckn", "i(vvdd)"]
    np.testing.assert_array_equal(waves.time, [0, 1e-12, 2e-12, 4e-12])
    np.testing.assert_array_equal(waves["v(xdut.ckp)"], [0, 0.6, 1.2, 1.2])
    np.testing.assert_array_equal(waves["i(vvdd)"], [-120e-6, -125e-6, -130e-6, -120e-6])


def test_let_vector_answers_to_either_spelling():
    waves = read_wrdata(CASES / "wrdata_good.dat")

    np.testing.assert_array_equal(waves["v(ckn)"], [1.2, 1.1, 0.9, 0.3])
    np.testing.assert_array_equal(waves["CKN"], [1.2, 1.1, 0.9, 0.3])
    assert "v(ckn)" in waves
    assert "v(ckp)" not in waves


def test_branch_name_answers_to_current(tmp_path):
    path = tmp_path / "branch.dat"
    path.write_text(" time vvdd#branch \n 0 -1e-4 \n 1e-9 -2e-4 \n")

    np.testing.assert_array_equal(read_wrdata(path)["i(vvdd)"], [-1e-4, -2e-4])


def test_missing_vector_fails():
    waves = read_wrdata(CASES / "wrdata_good.dat")

    with pytest.raises(MeasureError, match="no vector v\\(ckp\\)"):
        waves["v(ckp)"]


def test_ambiguous_vector_fails():
    with pytest.raises(MeasureError, match="ambiguous"):
        read_wrdata(CASES / "wrdata_ambiguous.dat")["v(ckn)"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "loop.dat")
    with pytest.raises(FileNotFoundError):
        read_params(tmp_path / "loop.par")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text("")
    with pytest.raises(MeasureError, match="empty"):
        read_wrdata(path)

    path.write_text("\n  \n")
    with pytest.raises(MeasureError, match="empty"):
        read_wrdata(path)


@pytest.mark.parametrize(
    "case, message",
    [
        ("wrdata_ragged.dat", ":3: 2 fields"),
        ("wrdata_text.dat", ":3: non-numeric"),
        ("wrdata_nan.dat", ":3: non-finite"),
        ("wrdata_time_repeats.dat", ":4: time does not increase"),
        ("wrdata_header_only.dat", "fewer than two rows"),
        ("wrdata_no_header.dat", "header must start with 'time'"),
        ("wrdata_repeated_name.dat", "repeated vector name"),
    ],
)
def test_garbled_wrdata_fails(case, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / case)


def test_decreasing_time_fails(tmp_path):
    path = tmp_path / "backwards.dat"
    path.write_text(" time v(a) \n 0 0 \n 2e-9 1 \n 1e-9 0 \n")

    with pytest.raises(MeasureError, match=":4: time does not increase"):
        read_wrdata(path)


def test_reads_params():
    params = read_params(CASES / "params_good.par")

    assert params == {"step": 0.9, "iu": 8.1e-6, "vdd": 1.2, "ts": 6.25e-9}
    assert require(params, ["ts", "step"]) == [6.25e-9, 0.9]


def test_params_as_text():
    assert read_params(CASES / "params_text.par", numeric=False)["iu"] == "8.1E-06 A"


def test_missing_param_fails():
    params = read_params(CASES / "params_good.par")

    with pytest.raises(MeasureError, match="missing t_step vddd"):
        require(params, ["step", "t_step", "vddd"])


@pytest.mark.parametrize(
    "case, message",
    [
        ("params_text.par", ":2: iu is not a number"),
        ("params_no_equals.par", ":2: expected 'name = value'"),
        ("params_twice.par", ":2: step given twice"),
    ],
)
def test_garbled_params_fail(case, message):
    with pytest.raises(MeasureError, match=message):
        read_params(CASES / case)


def test_empty_params_fail(tmp_path):
    path = tmp_path / "loop.par"
    path.write_text("\n")

    with pytest.raises(MeasureError, match="no parameters"):
        read_params(path)


@pytest.mark.parametrize(
    "time, signal",
    [
        ([], []),
        ([0.0], [1.0]),
        ([0.0, 1.0, 2.0], [1.0, 2.0]),
        ([0.0, 1.0, 1.0], [1.0, 2.0, 3.0]),
        ([0.0, 1.0, 2.0], [1.0, np.nan, 3.0]),
        ([0.0, 1.0, 2.0], ["1", "x", "3"]),
    ],
)
def test_garbled_trace_fails(time, signal):
    with pytest.raises(MeasureError):
        check_trace(time, signal)
