import numpy as np
import pytest
from scipy import signal

from ammof_meas import post, signals
from ammof_meas.wrdata import MeasurementError

FREQUENCY = np.logspace(np.log10(3e3), np.log10(3e6), 241)


def bandpass(f0, quality, frequency=FREQUENCY):
    w0 = 2 * np.pi * f0
    _, response = signal.freqresp(signal.lti([w0 / quality, 0], [1, w0 / quality, w0 ** 2]), 2 * np.pi * frequency)
    return response


def resonance(f1, quality, frequency=FREQUENCY):
    """A second, narrow band-pass bump of unit peak at f1."""
    return bandpass(f1, quality, frequency)


# STOP-BAND EXCESS
@pytest.mark.parametrize("f0, quality", [(50e3, 0.707), (100e3, 1.0), (200e3, 3.0)])
def test_ideal_biquad_has_no_excess(f0, quality):
    assert signals.stopband_excess_db(FREQUENCY, bandpass(f0, quality), f0, quality) == pytest.approx(0, abs=0.01)


def test_gain_does_not_count():
    response = 0.2 * bandpass(100e3, 1.0)
    assert signals.stopband_excess_db(FREQUENCY, response, 100e3, 1.0) == pytest.approx(0, abs=0.01)


def test_second_resonance_is_seen():
    # a bump of 0.1 at 800 kHz on a Q = 0.707 band-pass at 200 kHz, whose own gain there is about 0.36
    response = bandpass(200e3, 0.707) + 0.1 * resonance(800e3, 6)
    excess = signals.stopband_excess_db(FREQUENCY, response, 200e3, 0.707)
    assert 1.5 < excess < 3.5


def test_larger_bump_wins_in_either_order():
    base = bandpass(100e3, 1.0)
    for large, small in [(300e3, 1e6), (1e6, 300e3)]:
        both = base + 0.2 * resonance(large, 8) + 0.02 * resonance(small, 8)
        alone = base + 0.2 * resonance(large, 8)
        expected = signals.stopband_excess_db(FREQUENCY, alone, 100e3, 1.0)
        assert expected > 3
        assert signals.stopband_excess_db(FREQUENCY, both, 100e3, 1.0) == pytest.approx(expected, abs=0.3)


def test_steeper_roll_off_is_negative():
    pole = 1 / (1 + 1j * FREQUENCY / 500e3)
    assert -0.8 < signals.stopband_excess_db(FREQUENCY, bandpass(100e3, 1.0) * pole, 100e3, 1.0) < -0.2


def test_too_few_points_above_two_f0_fail():
    short = np.logspace(4, np.log10(210e3), 80)
    with pytest.raises(MeasurementError):
        signals.stopband_excess_db(short, bandpass(100e3, 1.0, short), 100e3, 1.0)


@pytest.mark.parametrize("f0, quality", [(0, 1.0), (100e3, 0), (100e3, float("nan")), (5e6, 1.0)])
def test_bad_f0_or_q_fail(f0, quality):
    with pytest.raises(MeasurementError):
        signals.stopband_excess_db(FREQUENCY, bandpass(100e3, 1.0), f0, quality)


def test_zero_response_fails():
    with pytest.raises(MeasurementError):
        signals.stopband_excess_db(FREQUENCY, np.zeros_like(FREQUENCY), 100e3, 1.0)


# AC BENCH FIGURES
def write_ac(path, f0, quality, gain=0.2, bump=0.0):
    response = gain * (bandpass(f0, quality) + bump * resonance(4 * f0, 6))
    rows = [" frequency i(vibp) i(vibp)"]
    rows += [f" {f:.9e} {r.real:.9e} {r.imag:.9e}" for f, r in zip(FREQUENCY, response)]
    path.write_text("\n".join(rows) + "\n")


def test_every_code_is_named(tmp_path):
    for code, scale in [("50", 0.5), ("100", 1.0), ("200", 2.0)]:
        for q_code, quality in [("0707", 0.72), ("1", 1.05), ("3", 2.9)]:
            bump = 0.3 if (code, q_code) == ("200", "0707") else 0.0
            write_ac(tmp_path / f"ac_f{code}_q{q_code}.txt", scale * 100e3 * (1 + 0.01 * quality), quality, bump=bump)
    figures = post.ac(tmp_path)
    named = {}
    for name, value in figures:
        named.setdefault(name, []).append(value)
    assert named["f0_50_khz"] == pytest.approx([50.36, 50.525, 51.45], rel=0.005)
    assert named["f0_khz"] == pytest.approx([100.72, 101.05, 102.9], rel=0.005)
    assert named["q_200_3"] == pytest.approx([2.9], rel=0.01)
    assert named["q_0707"] == pytest.approx([0.72], rel=0.01)
    assert named["f0_spread_50_pct"][0] == pytest.approx(100 * 0.0218 / 1.0157, rel=0.05)
    excess = named["stopband_excess_db"]
    assert len(excess) == 9
    assert max(excess) == excess[6] and excess[6] > 2
    assert max(excess[:6]) < 0.05


def test_missing_code_fails(tmp_path):
    for code in ("50", "100"):
        for q_code in ("0707", "1", "3"):
            write_ac(tmp_path / f"ac_f{code}_q{q_code}.txt", 100e3, 1.0)
    with pytest.raises(MeasurementError):
        post.ac(tmp_path)


def test_mismatch_bench_reads_one_f0_code(tmp_path):
    for q_code, quality in [("0707", 0.7), ("1", 1.0), ("3", 3.1)]:
        write_ac(tmp_path / f"ac_f100_q{q_code}.txt", 100e3, quality)
    named = dict(post.acq(tmp_path))
    assert named["q_3"] == pytest.approx(3.1, rel=0.01)
    assert "f0_50_khz" not in named
