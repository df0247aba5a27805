import numpy as np
import pytest

from matcid import MeasureError
from matcid.codes import (
    Codes,
    code_error_pct,
    ideal_code,
    mean_code,
    phase_corrected_mean,
    sample_codes,
    window,
)

TS = 6.25e-9
VDD = 1.2
LEVEL = VDD / 2
BAND = 0.1 * VDD
EDGE = 40e-12


def logic(time, transitions, initial=0):
    times, levels = [time[0]], [initial]
    level = initial
    for instant, new in transitions:
        times += [instant - EDGE / 2, instant + EDGE / 2]
        levels += [level, new]
        level = new
    times.append(time[-1])
    levels.append(level)
    return VDD * np.interp(time, times, levels)


def modulator(bits_a, bits_b, first_edge=0.1 * TS, change=0.2 * TS, duty=0.7):
    """Clock and bit traces; the bits for clock k change `change` after its rising edge."""
    clocks = bits_a.shape[1]
    time = np.arange(0, (clocks + 1) * TS, 25e-12)
    edges = first_edge + TS * np.arange(clocks)
    clock = logic(time, [(t, level) for edge in edges for t, level in ((edge, 1), (edge + duty * TS, 0))])
    traces = []
    for bits in (bits_a, bits_b):
        traces.append([logic(time, list(zip(edges + change, row))) for row in bits])
    return time, clock, traces[0], traces[1], edges


def random_bits(clocks, seed):
    generator = np.random.default_rng(seed)
    return generator.integers(0, 2, (5, clocks)), generator.integers(0, 2, (5, clocks))


def test_code_is_db_count_less_da_count():
    bits_a, bits_b = random_bits(40, seed=1)
    time, clock, da, db, edges = modulator(bits_a, bits_b)

    codes = sample_codes(time, clock, da, db, LEVEL, BAND, 0.6 * TS)

    np.testing.assert_allclose(codes.clock_edges, edges, atol=1e-15)
    np.testing.assert_array_equal(codes.d, bits_b.sum(axis=0) - bits_a.sum(axis=0))


def test_more_db_than_da_is_positive():
    clocks = 8
    bits_a = np.zeros((5, clocks), dtype=int)
    bits_b = np.zeros((5, clocks), dtype=int)
    bits_a[0] = 1
    bits_b[1:4] = 1
    time, clock, da, db, _ = modulator(bits_a, bits_b)

    np.testing.assert_array_equal(sample_codes(time, clock, da, db, LEVEL, BAND, 0.6 * TS).d, np.full(clocks, 2))


def test_sampling_follows_the_rising_clock_edge():
    # with a 0.7 duty clock, sampling after the falling edge would read the next clock's bits
    bits_a, bits_b = random_bits(40, seed=2)
    time, clock, da, db, _ = modulator(bits_a, bits_b, duty=0.7)

    codes = sample_codes(time, clock, da, db, LEVEL, BAND, 0.6 * TS)
    assert codes.d.size == 40
    np.testing.assert_array_equal(codes.d, bits_b.sum(axis=0) - bits_a.sum(axis=0))


def test_clock_without_a_settled_sample_is_dropped():
    bits_a, bits_b = random_bits(10, seed=3)
    time, clock, da, db, _ = modulator(bits_a, bits_b)
    keep = time <= 9.5 * TS
    trimmed = [[trace[keep] for trace in side] for side in (da, db)]

    codes = sample_codes(time[keep], clock[keep], *trimmed, LEVEL, BAND, 0.6 * TS)
    assert codes.d.size == 9


def test_unsettled_bit_fails():
    bits_a, bits_b = random_bits(10, seed=4)
    time, clock, da, db, edges = modulator(bits_a, bits_b)
    da[2] = logic(time, list(zip(edges + 0.6 * TS, [1, 0] * 5)))

    with pytest.raises(MeasureError, match="da2 is 0.600 V at the sample of clock 0"):
        sample_codes(time, clock, da, db, LEVEL, BAND, 0.6 * TS)


def test_missing_or_garbled_bits_fail():
    bits_a, bits_b = random_bits(10, seed=5)
    time, clock, da, db, _ = modulator(bits_a, bits_b)

    with pytest.raises(MeasureError, match="as many db bits"):
        sample_codes(time, clock, da, db[:4], LEVEL, BAND, 0.6 * TS)
    with pytest.raises(MeasureError):
        sample_codes(time, clock, da[:4] + [da[4][:-1]], db, LEVEL, BAND, 0.6 * TS)
    with pytest.raises(MeasureError, match="no clock edge"):
        sample_codes(time, np.zeros(time.size), da, db, LEVEL, BAND, 0.6 * TS)


def test_window_counts_from_the_first_edge_after_the_step():
    edges = (np.arange(200) + 0.1) * TS
    d = np.arange(200)
    codes = Codes(edges, d)

    np.testing.assert_array_equal(window(edges, 32 * TS, 32, 95), np.arange(64, 128))
    assert mean_code(codes, 32 * TS, 32, 95) == pytest.approx(np.mean(np.arange(64, 128)))
    assert mean_code(codes, 32.2 * TS, 32, 95) == pytest.approx(np.mean(np.arange(65, 129)))


def test_window_past_the_trace_fails():
    edges = (np.arange(120) + 0.1) * TS
    with pytest.raises(MeasureError, match="clock 95 after the step"):
        mean_code(Codes(edges, np.zeros(120)), 32 * TS, 32, 95)


def test_ideal_code_sign_and_size():
    assert ideal_code(0.9 * 20e-6, 8e-6) == pytest.approx(1.125)
    assert ideal_code(-0.9 * 20e-6, 8e-6) == pytest.approx(-1.125)
    with pytest.raises(MeasureError):
        ideal_code(18e-6, 0.0)
    with pytest.raises(MeasureError):
        ideal_code(18e-6, -8e-6)


def test_code_error_in_percent_of_full_scale():
    # a code step is 2 Iu = 16 uA, 40% of the 40 uA full scale
    assert code_error_pct(1.0, 18e-6, 8e-6) == pytest.approx(5.0)
    assert code_error_pct(1.25, 18e-6, 8e-6) == pytest.approx(5.0)
    assert code_error_pct(1.125, 18e-6, 8e-6) == pytest.approx(0.0, abs=1e-12)
    assert code_error_pct(-1.125, 18e-6, 8e-6) == pytest.approx(90.0)
    assert code_error_pct(1.0, 18e-6, 9e-6) == pytest.approx(0.0, abs=1e-12)


def test_phase_corrected_mean():
    d = [1, 2, 1, 2]

    assert phase_corrected_mean(d, 0.1, 0.35, 10) == pytest.approx(0.875)
    assert phase_corrected_mean(d, 0.35, 0.1, 10) == pytest.approx(2.125)
    assert phase_corrected_mean(d, 0.2, 0.2, 10) == pytest.approx(1.5)


def test_phase_corrected_mean_without_codes_fails():
    with pytest.raises(MeasureError):
        phase_corrected_mean([], 0.0, 0.1, 10)
    with pytest.raises(MeasureError):
        phase_corrected_mean([1, np.nan], 0.0, 0.1, 10)
