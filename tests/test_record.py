from matcid.record import figures, first_error, folder_of, main, markdown, sample_runs, summaries

OUTPUT = """polarity typical: input_shift_mhz=-5.6, unit_shift_mhz=22, polarity_ok=1
hd3 slow_hot: hd3_dbc=-71.2, fundamental_ua=14.1
hd3 typical step=0.9: hd3_dbc=-72.0, and 5 more
row loop_typical, met on the schematic: 0.54 % FS (at most 2) at typical step=0.9
hd3 fast_hot: ngspice: Error: timestep too small; see build/run.log
hd3 slow_cold: hd3_dbc=-70.5, not measured: no line hd3_dbc in post.log
logic typical: errors=0, skew_ps=16.8, p1=4.47..10.9
model typical: loop_gain=0.68794, sndr_db=56.555, sro_b_residual_rms=0.03389 and 14 more
model slow_hot: loop_gain=0.5, sndr_db=55.8 and more to come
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


def test_figures_of_a_command_bench_are_read(tmp_path):
    (tmp_path / "command.log").write_text("kcco = 2.77\nghts2 = 0.68059\n")
    assert figures(tmp_path) == {"kcco": "2.77", "ghts2": "0.68059"}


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


SAMPLES = """loop typical step=0.9 mismatch: code_error_pct=0.35..1.9(sigma 0.61), slips=0, peak_phase_cycles=0.41..0.52(sigma 0.04)
loop typical step=-0.9 mismatch: 1 of 4 runs failed: ngspice: Error: timestep too small; see x/run.log
row loop_typical, met on the schematic: 0.54 % FS (at most 2) at typical step=0.9
"""


def _sample(out, where, number, log):
    folder = out / "spec" / "loop" / f"{where}_sample_{number}"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(log)
    return folder


def test_sample_lines_are_kept_apart_with_their_failures():
    found = summaries(SAMPLES, "loop")
    assert found == {"typical step=0.9 mismatch": "",
                     "typical step=-0.9 mismatch": "1 of 4 runs failed: ngspice: Error: timestep too small; see x/run.log"}


def test_each_sample_gets_its_own_figures(tmp_path):
    for number, value in ((2, "1.9"), (1, "0.35"), (10, "0.7")):
        _sample(tmp_path, "typical_step_0.9", number, f"code_error_pct = {value}\nslips = 0\n")
    runs = sample_runs(tmp_path, "loop", "typical step=0.9 mismatch", "")
    assert list(runs) == ["typical step=0.9 sample 1", "typical step=0.9 sample 2", "typical step=0.9 sample 10"]
    assert runs["typical step=0.9 sample 2"] == ({"code_error_pct": "1.9", "slips": "0"}, "")


def test_failed_sample_is_found_by_its_logs(tmp_path):
    _sample(tmp_path, "typical_step_-0.9", 1, "code_error_pct = 0.4\n")
    _sample(tmp_path, "typical_step_-0.9", 2, "loop_post: Error: no vector v(up)\n")
    runs = sample_runs(tmp_path, "loop", "typical step=-0.9 mismatch", "1 of 2 runs failed: loop_post")
    assert runs["typical step=-0.9 sample 1"] == ({"code_error_pct": "0.4"}, "")
    assert runs["typical step=-0.9 sample 2"][1] == "loop_post: Error: no vector v(up)"


def test_failure_that_no_log_shows_fails_every_sample(tmp_path):
    _sample(tmp_path, "typical_step_0.9", 1, "code_error_pct = 0.4\n")
    _sample(tmp_path, "typical_step_0.9", 2, "code_error_pct = 0.5\n")
    runs = sample_runs(tmp_path, "loop", "typical step=0.9 mismatch", "1 of 2 runs failed: time-out")
    assert [failure for _, failure in runs.values()] == ["1 of 2 runs failed: time-out"] * 2


def test_figure_named_error_is_not_a_failure(tmp_path):
    _sample(tmp_path, "typical_step_0.9", 1, "code_error_pct = 0.4\n")
    assert first_error(tmp_path / "spec" / "loop" / "typical_step_0.9_sample_1") == ""


def test_missing_sample_folders_fail(tmp_path):
    runs = sample_runs(tmp_path, "loop", "typical step=0.9 mismatch", "")
    assert runs == {"typical step=0.9 mismatch": ({}, "no sample folders")}


def test_table_of_chosen_columns():
    runs = {"typical step=0.9": ({"slips": "0", "code_error_pct": "1.1"}, ""), "slow_cold step=0.9": ({}, "time-out"),
            "typical step=-0.9": ({"slips": "1"}, "")}
    lines = markdown("Steps", "make steps", "schematic", runs, ["slips", "code_error_pct"]).splitlines()
    assert "| typical step=0.9 | 0 | 1.1 |" in lines
    assert "| slow_cold step=0.9 | failed, time-out | |" in lines
    assert "| typical step=-0.9 | 1 | missing |" in lines


def test_empty_column_list_is_refused():
    assert main(["Steps", "x.md", "schematic", "loop", "out", "--columns=", "--", "true"]) == 2


def test_a_long_list_ending_in_more_is_figures_and_a_garbled_end_is_not():
    found = summaries(OUTPUT, "model")
    assert found["typical"] == ""
    assert found["slow_hot"] != ""
