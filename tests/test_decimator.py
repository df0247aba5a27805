import importlib.util
import itertools
import os
import subprocess
import sys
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


PATH = f"{os.path.dirname(sys.executable)}:/usr/local/bin:/usr/bin:/bin"


def bench(codes, tmp_path, stream=None, path=PATH):
    arguments = ["bash", str(ROOT / "rtl" / "bench.sh"), str(codes)] + ([str(stream)] if stream else [])
    return subprocess.run(arguments, capture_output=True, text=True,
                          env={"PATH": path, "SIGNOFF_DIR": str(tmp_path)})


def pattern_stream(tmp_path, count=200):
    """Every pair of 5-bit words in turn, so both sides carry ones and the bit positions move."""
    pairs = itertools.islice(itertools.cycle(itertools.product(range(32), repeat=2)), 0, count * 37, 37)
    stream = tmp_path / "stream.txt"
    stream.write_text("# da db\n" + "".join(f"{a:05b} {b:05b}\n" for a, b in pairs))
    return stream


def test_bench_passes_the_model_and_the_committed_codes(tmp_path):
    # 3000 model clocks give outputs at clocks 16, 26 ... 2996, and each synthetic half of 1500 gives 149
    result = bench(CODES / "codes.txt", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "model_outputs = 299", "synthetic_outputs = 298",
                                          "unknown_outputs = 0"]
    assert "clocks = 3000" in (tmp_path / "model.log").read_text().splitlines()


def test_bench_passes_a_given_stream(tmp_path):
    result = bench(CODES / "codes.txt", tmp_path, pattern_stream(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[:2] == ["failures = 0", "model_outputs = 19"]


@pytest.mark.parametrize("line", ["00000 0000", "00000 00002", "00000", "00000 00000 00000", "x0000 00000",
                                  "3 2", "000001 00000"])
def test_bench_stops_on_a_garbled_model_stream(tmp_path, line):
    stream = pattern_stream(tmp_path)
    stream.write_text(stream.read_text() + line + "\n")
    result = bench(CODES / "codes.txt", tmp_path, stream)
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_bench_stops_without_its_model_stream(tmp_path):
    result = bench(CODES / "codes.txt", tmp_path, tmp_path / "missing.txt")
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_bench_stops_on_too_short_a_model_stream(tmp_path):
    result = bench(CODES / "codes.txt", tmp_path, pattern_stream(tmp_path, 20))
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_bench_stops_when_the_model_fails(tmp_path):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "python3").write_text("#!/bin/sh\necho model broken >&2\nexit 1\n")
    (tools / "python3").chmod(0o755)
    result = bench(CODES / "codes.txt", tmp_path, path=f"{tools}:{PATH}")
    assert result.returncode != 0
    assert "failures" not in result.stdout
    assert "model broken" in result.stderr


@pytest.mark.parametrize("text", ["1\n-2\nfive\n", "1\n2 3\n", "0\n6\n", "4.5\n"])
def test_bench_stops_on_a_garbled_code_file(tmp_path, text):
    codes = tmp_path / "codes.txt"
    codes.write_text("# codes\n" + "0\n" * 200 + text)
    result = bench(codes, tmp_path, pattern_stream(tmp_path))
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_bench_stops_without_its_code_file(tmp_path):
    result = bench(tmp_path / "missing.txt", tmp_path, pattern_stream(tmp_path))
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_bench_stops_on_too_short_a_stream(tmp_path):
    codes = tmp_path / "codes.txt"
    codes.write_text("1\n" * 20)
    result = bench(codes, tmp_path, pattern_stream(tmp_path))
    assert result.returncode != 0
