import importlib.util
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CODES = ROOT / "tests" / "cases" / "decimator"

spec = importlib.util.spec_from_file_location("make_codes", CODES / "make_codes.py")
make_codes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_codes)


def test_modulator_mean_follows_a_dc_input():
    for value in (1.7, -1.7, 4.2):
        codes = make_codes.modulate([value] * 4000)
        assert sum(codes) / len(codes) == pytest.approx(value, abs=2e-3)


def test_modulator_codes_are_integers_within_full_scale():
    codes = make_codes.stream()
    assert all(isinstance(code, int) and -5 <= code <= 5 for code in codes)
    assert set(codes) == set(range(-5, 6))


def test_modulator_refuses_an_input_beyond_full_scale():
    with pytest.raises(ValueError):
        make_codes.modulate([0.0, 5.5])


def test_committed_codes_match_the_generator(tmp_path):
    written = tmp_path / "codes.txt"
    subprocess.run(["python3", str(CODES / "make_codes.py"), str(written)], check=True)
    assert written.read_text() == (CODES / "codes.txt").read_text()


def bench(codes, tmp_path):
    return subprocess.run(["bash", str(ROOT / "rtl" / "bench.sh"), str(codes)], capture_output=True,
                          text=True, env={"PATH": "/usr/local/bin:/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})


def test_bench_passes_the_committed_codes(tmp_path):
    result = bench(CODES / "codes.txt", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]


@pytest.mark.parametrize("text", ["1\n-2\nfive\n", "1\n2 3\n", "0\n6\n", "4.5\n"])
def test_bench_stops_on_a_garbled_code_file(tmp_path, text):
    codes = tmp_path / "codes.txt"
    codes.write_text("# codes\n" + "0\n" * 200 + text)
    result = bench(codes, tmp_path)
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_bench_stops_without_its_code_file(tmp_path):
    result = bench(tmp_path / "missing.txt", tmp_path)
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_bench_stops_on_too_short_a_stream(tmp_path):
    codes = tmp_path / "codes.txt"
    codes.write_text("1\n" * 20)
    result = bench(codes, tmp_path)
    assert result.returncode != 0
