from matcid import MeasureError, report


def test_prints_each_figure(capsys):
    assert report("bench", lambda: {"gain": 0.70656, "delay_ps": 401.0}) == 0
    assert capsys.readouterr().out.splitlines() == ["gain = 0.70656", "delay_ps = 401"]


def test_missing_environment_fails(capsys):
    def compute():
        raise KeyError("SIGNOFF_DIR")

    assert report("bench", compute) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "bench" in captured.err and "SIGNOFF_DIR" in captured.err


def test_unusable_waveform_fails(capsys):
    def compute():
        raise MeasureError("loop.dat: no rows")

    assert report("bench", compute) == 1
    assert "no rows" in capsys.readouterr().err


def test_missing_file_fails(capsys):
    def compute():
        return open("/nonexistent/run.dat").read()

    assert report("bench", compute) == 1
    assert "run.dat" in capsys.readouterr().err
