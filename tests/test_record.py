from matcid.record import figures, folder_of, markdown, summaries

OUTPUT = """polarity typical: input_shift_mhz=-5.6, unit_shift_mhz=22, polarity_ok=1
hd3 slow_hot: hd3_dbc=-71.2, fundamental_ua=14.1
hd3 typical step=0.9: hd3_dbc=-72.0, and 5 more
row loop_typical, met on the schematic: 0.54 % FS (at most 2) at typical step=0.9
hd3 fast_hot: ngspice: Error: timestep too small; see build/run.log
hd3 slow_cold: hd3_dbc=-70.5, not measured: no line hd3_dbc in post.log
logic typical: errors=0, skew_ps=16.8, p1=4.47..10.9
Not a sign-off. Schematic of bias; runs in build/review
"""


def test_summaries_of_one_bench_with_their_failures():
    found = summaries(OUTPUT, "hd3")
    assert list(found) == ["slow_hot", "typical step=0.9", "fast_hot", "slow_cold"]
    assert found["slow_hot"] == ""
    assert found["typical step=0.9"] == ""
    assert "timestep too small" in found["fast_hot"]
    assert "not measured" in found["slow_cold"]


def test_figure_names_are_not_taken_for_failures():
    assert summaries(OUTPUT, "logic") == {"typical": ""}


def test_figures_are_read_from_the_logs(tmp_path):
    (tmp_path / "run.log").write_text("Note: something\nfl_fs = 1.2e-01\niu0                 =  7.79e-06 from=  4.0e-07 to=  8.0e-07\n")
    (tmp_path / "post.log").write_text("hd3_dbc = -72.4\nhd3_post: a message\n")
    assert figures(tmp_path) == {"fl_fs": "1.2e-01", "iu0": "7.79e-06", "hd3_dbc": "-72.4"}


def test_missing_logs_give_no_figures(tmp_path):
    assert figures(tmp_path) == {}


def test_folder_names_follow_signoff():
    assert folder_of("build/x", "loop", "typical step=0.9").as_posix() == "build/x/spec/loop/typical_step_0.9"
    assert folder_of("build/x", "loop", "typical step=-0.9").as_posix() == "build/x/spec/loop/typical_step_-0.9"


def test_markdown_records_failures_and_figures():
    text = markdown("Delay", "make delay", "schematic", {"typical": ({"pfd_ps": "95"}, ""), "fast_hot": ({}, "ngspice failed")})
    assert "| pfd_ps | 95 |" in text
    assert "fast_hot: failed, ngspice failed" in text
    assert "on the schematic" in text


def test_run_with_no_figures_is_a_failure():
    assert "typical: failed, no figures" in markdown("Delay", "make delay", "schematic", {"typical": ({}, "")})
