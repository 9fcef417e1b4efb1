import numpy as np
import pytest
from scipy import signal

from ammof_meas import signals
from ammof_meas.wrdata import MeasurementError


def bandpass(f0, quality, frequency):
    w0 = 2 * np.pi * f0
    system = signal.lti([w0 / quality, 0], [1, w0 / quality, w0 ** 2])
    _, response = signal.freqresp(system, 2 * np.pi * frequency)
    return response


FREQUENCY = np.logspace(4, 6, 401)


# F0 AND Q
@pytest.mark.parametrize("f0, quality", [(100e3, 0.707), (100e3, 1.0), (100e3, 3.0), (50e3, 3.0), (140e3, 1.0)])
def test_known_biquad(f0, quality):
    found_f0, found_q = signals.bandpass_f0_q(FREQUENCY, bandpass(f0, quality, FREQUENCY))
    assert found_f0 == pytest.approx(f0, rel=0.005)
    assert found_q == pytest.approx(quality, rel=0.01)


def test_gain_and_sign_do_not_move_f0_or_q():
    response = -7.5 * bandpass(80e3, 3.0, FREQUENCY)
    found_f0, found_q = signals.bandpass_f0_q(FREQUENCY, response)
    assert found_f0 == pytest.approx(80e3, rel=0.005)
    assert found_q == pytest.approx(3.0, rel=0.01)


def test_lowpass_has_no_peak():
    w0 = 2 * np.pi * 100e3
    _, response = signal.freqresp(signal.lti([w0 ** 2], [1, w0 / 0.5, w0 ** 2]), 2 * np.pi * FREQUENCY)
    with pytest.raises(MeasurementError):
        signals.bandpass_f0_q(FREQUENCY, response)


def test_peak_at_edge_of_sweep_fails():
    narrow = np.logspace(4, 4.8, 100)
    with pytest.raises(MeasurementError):
        signals.bandpass_f0_q(narrow, bandpass(100e3, 3.0, narrow))


def test_reversed_frequency_fails():
    with pytest.raises(MeasurementError):
        signals.bandpass_f0_q(FREQUENCY[::-1], bandpass(100e3, 3.0, FREQUENCY)[::-1])


# THD
def sine_with(harmonics, frequency=100e3, periods=30, points=40000, offset=2e-6):
    time = np.sort(np.random.default_rng(7).uniform(0, periods / frequency, points))
    time[0], time[-1] = 0, periods / frequency
    wave = offset + 40e-9 * np.sin(2 * np.pi * frequency * time)
    for order, share in harmonics.items():
        wave += share * 40e-9 * np.sin(2 * np.pi * order * frequency * time + 0.3 * order)
    return time, wave


def test_thd_of_one_harmonic():
    time, wave = sine_with({3: 0.01})
    assert signals.thd_percent(time, wave, 100e3, 50e-6, 10) == pytest.approx(1.0, rel=0.02)


@pytest.mark.parametrize("harmonics", [{2: 0.004, 3: 0.003}, {2: 0.003, 3: 0.004}])
def test_thd_adds_harmonics_in_either_order(harmonics):
    time, wave = sine_with(harmonics)
    assert signals.thd_percent(time, wave, 100e3, 50e-6, 10) == pytest.approx(0.5, rel=0.02)


def test_thd_window_outside_run_fails():
    time, wave = sine_with({3: 0.01})
    with pytest.raises(MeasurementError):
        signals.thd_percent(time, wave, 100e3, 250e-6, 10)


# WAKE ENVELOPE
def rising_tone(tau, rising=True, sign=1.0, frequency=100e3, stop=200e-6):
    time = np.linspace(0, stop, 80001)
    envelope = 1 - np.exp(-time / tau) if rising else 1 + np.exp(-time / tau)
    return time, sign * (1e-6 + 40e-9 * envelope * np.sin(2 * np.pi * frequency * time))


@pytest.mark.parametrize("rising, sign", [(True, 1.0), (False, 1.0), (True, -1.0)])
def test_settle_time_of_known_envelope(rising, sign):
    time, wave = rising_tone(8e-6, rising, sign)
    settle, _ = signals.settle_time(time, wave, 100e3, 0.0, time[-1])
    # 5 % of the final envelope is reached at 3 tau, known to one period
    assert settle == pytest.approx(3 * 8e-6, abs=11e-6)
    assert abs(settle - 3 * 8e-6) < 11e-6


def test_settle_time_scales_with_tau():
    short, _ = signals.settle_time(*rising_tone(4e-6), 100e3, 0.0, 200e-6)
    long, _ = signals.settle_time(*rising_tone(12e-6), 100e3, 0.0, 200e-6)
    assert long > short + 15e-6


def test_envelope_is_flat_with_a_second_harmonic():
    time = np.linspace(0, 60e-6, 60001)
    phase = 2 * np.pi * 200e3 * time
    wave = 2e-6 + 35e-9 * np.sin(phase) + 0.8e-9 * np.sin(2 * phase + 1.0)
    _, amplitudes = signals.envelope(time, wave, 200e3, 0.0, time[-1])
    assert np.ptp(amplitudes) / np.mean(amplitudes) < 0.002
    assert np.mean(amplitudes) == pytest.approx(35e-9, rel=0.002)


def test_unsettled_run_fails():
    time, wave = rising_tone(100e-6)
    with pytest.raises(MeasurementError):
        signals.settle_time(time, wave, 100e3, 0.0, time[-1])


# RING-DOWN
def test_ringdown_of_known_decay():
    frequency, tau, stop = 100e3, 10e-6, 100e-6
    time = np.linspace(0, 200e-6, 100001)
    wave = 2e-6 + 40e-9 * np.sin(2 * np.pi * frequency * time) * np.where(time < stop, 1, np.exp(-(time - stop) / tau))
    residual = signals.ringdown_percent(time, wave, frequency, stop, 20e-6)
    expected = 100 * np.exp(-(20e-6 - 0.5 / frequency) / tau)
    assert residual == pytest.approx(expected, rel=0.1)


def test_ringdown_without_tone_fails():
    time = np.linspace(0, 200e-6, 1001)
    with pytest.raises(MeasurementError):
        signals.ringdown_percent(time, np.full_like(time, 2e-6), 100e3, 100e-6, 20e-6)


# DECAY Q
def free_response(quality, frequency=100e3, stop=60e-6, tail=None, step=20e-9, sign=1.0, growing=False):
    """Steady tone until stop, then the free response of a band-pass of that Q, continuous at the stop."""
    w0 = 2 * np.pi * frequency
    decay = w0 / (2 * quality)
    turn = w0 * np.sqrt(1 - 1 / (4 * quality ** 2))
    tail = 8 / decay if tail is None else tail
    time = np.arange(0, stop + tail, step)
    after = time - stop
    envelope = np.exp((1 if growing else -1) * decay * after)
    free = (w0 / turn) * envelope * np.sin(turn * after)
    return time, 2e-6 + sign * 0.4e-6 * np.where(time < stop, np.sin(w0 * time), free)


def biquad_ringdown(quality, f0=100e3):
    """Band-pass biquad driven at f0 for twelve envelope time constants, then left free for ten."""
    w0 = 2 * np.pi * f0
    tau = 2 * quality / w0
    stop = np.ceil(12 * tau * f0) / f0
    time = np.arange(0, stop + 10 * tau, 20e-9)
    drive = np.where(time < stop, np.sin(w0 * time), 0.0)
    _, output, _ = signal.lsim(signal.lti([w0 / quality, 0], [1, w0 / quality, w0 ** 2]), drive, time)
    return time, 2e-6 + 0.4e-6 * output, stop


@pytest.mark.parametrize("quality", [0.707, 1.0, 3.0])
def test_decay_q_of_known_free_response(quality):
    time, wave = free_response(quality)
    assert signals.decay_q(time, wave, 100e3, 60e-6) == pytest.approx(quality, rel=0.01)


@pytest.mark.parametrize("quality", [0.707, 1.0, 3.0])
def test_decay_q_of_clean_biquad(quality):
    time, wave, stop = biquad_ringdown(quality)
    assert signals.decay_q(time, wave, 100e3, stop) == pytest.approx(quality, rel=0.01)


@pytest.mark.parametrize("quality", [2.0, 6.0])
def test_decay_q_does_not_read_2_or_6_as_3(quality):
    time, wave = free_response(quality)
    found = signals.decay_q(time, wave, 100e3, 60e-6)
    assert found == pytest.approx(quality, rel=0.01)
    assert not 2.4 <= found <= 3.6


def test_decay_q_ignores_output_sign():
    time, wave = free_response(1.0, sign=-1.0)
    assert signals.decay_q(time, wave, 100e3, 60e-6) == pytest.approx(1.0, rel=0.01)


def test_growing_response_fails():
    time, wave = free_response(3.0, tail=40e-6, growing=True)
    with pytest.raises(MeasurementError):
        signals.decay_q(time, wave, 100e3, 60e-6)


@pytest.mark.parametrize("quality, given", [(3.0, 20e-6), (0.707, 63e-6), (0.707, 100e-6)])
def test_wrong_stop_time_fails(quality, given):
    time, wave = free_response(quality)
    with pytest.raises(MeasurementError):
        signals.decay_q(time, wave, 100e3, given)


def test_run_cut_short_after_the_stop_fails():
    time, wave = free_response(3.0, tail=12e-6)
    with pytest.raises(MeasurementError):
        signals.decay_q(time, wave, 100e3, 60e-6)


def test_sparse_samples_fail():
    time, wave = free_response(0.707, step=1e-6)
    with pytest.raises(MeasurementError):
        signals.decay_q(time, wave, 100e3, 60e-6)


def test_second_mode_leaves_poor_fit():
    time, wave = free_response(3.0)
    _, other = free_response(3.0, frequency=230e3, stop=60e-6, tail=time[-1] - 60e-6 + 1e-9)
    with pytest.raises(MeasurementError):
        signals.decay_q(time, wave + 0.5 * (other[:len(time)] - 2e-6), 100e3, 60e-6)


def test_decay_q_without_tone_fails():
    time = np.linspace(0, 200e-6, 10001)
    with pytest.raises(MeasurementError):
        signals.decay_q(time, np.full_like(time, 2e-6), 100e3, 100e-6)


# WORST ERROR
@pytest.mark.parametrize("measured", [[0.19, 0.25], [0.25, 0.19]])
def test_worst_error_in_either_order(measured):
    assert signals.worst_relative_error(measured, [0.2, 0.2]) == pytest.approx(0.25)


def test_worst_error_rejects_mismatched_lists():
    with pytest.raises(MeasurementError):
        signals.worst_relative_error([0.2], [0.2, 0.2])


# OUTPUT TURN-ON
def output(time, ready, tau=0.4e-6, dc=2e-6, tone=0.4e-6, frequency=100e3):
    final = dc + tone * np.sin(2 * np.pi * frequency * time)
    rise = np.where(time >= ready, 1 - np.exp(-(time - ready) / tau), 0.0)
    return final * rise


def bump(time, at, height, width=200e-9):
    return height * np.exp(-0.5 * ((time - at) / (width / 2)) ** 2)


TIME = np.linspace(0, 100e-6, 200001)
READY = 30e-6


def final_of(wave, frequency=100e3):
    return signals.settled_waveform(TIME, wave, frequency, 60e-6, 4)


def test_settled_waveform_of_known_tone():
    wave = 1.5e-6 + 0.3e-6 * np.cos(2 * np.pi * 100e3 * TIME + 0.7)
    final = final_of(wave)
    assert final.dc == pytest.approx(1.5e-6, rel=1e-3)
    check = np.array([35e-6, 41.3e-6, 77.7e-6])
    assert final(check) == pytest.approx(1.5e-6 + 0.3e-6 * np.cos(2 * np.pi * 100e3 * check + 0.7), abs=2e-9)


@pytest.mark.parametrize("wave", [
    -(2e-6 + 0.4e-6 * np.sin(2 * np.pi * 100e3 * TIME)),   # current out of the pin
    2e-6 * TIME / TIME[-1],                                  # still ramping
])
def test_settled_waveform_rejects_wrong_sign_or_moving_output(wave):
    with pytest.raises(MeasurementError):
        final_of(wave)


@pytest.mark.parametrize("tau", [0.4e-6, 1e-6])
def test_turn_on_time_of_known_rise(tau):
    wave = output(TIME, READY, tau=tau, tone=0.0)
    # the deficit is dc exp(-t/tau), within 5 % after tau ln 20
    assert signals.turn_on_time(TIME, wave, final_of(wave), READY) == pytest.approx(tau * np.log(20), rel=0.01)


def test_turn_on_time_with_tone_counts_only_the_rise():
    wave = output(TIME, READY, tau=0.4e-6)
    assert signals.turn_on_time(TIME, wave, final_of(wave), READY) == pytest.approx(0.4e-6 * np.log(20), rel=0.05)


def test_output_that_never_settles_fails():
    wave = output(TIME, READY, tone=0.0)
    final = final_of(wave)
    wave = np.where(TIME > 99e-6, 0.5 * wave, wave)
    with pytest.raises(MeasurementError):
        signals.turn_on_time(TIME, wave, final, READY)


def test_glitch_of_known_overshoot():
    wave = output(TIME, READY, tau=0.1e-6) + bump(TIME, READY + 0.8e-6, 80e-9)
    assert signals.glitch(TIME, wave, final_of(wave), READY, 2e-6) == pytest.approx(80e-9, rel=0.05)


def test_glitch_of_reversed_current():
    wave = output(TIME, READY + 0.5e-6, tau=0.1e-6) - bump(TIME, READY + 0.2e-6, 70e-9)
    assert signals.glitch(TIME, wave, final_of(wave), READY, 2e-6) == pytest.approx(70e-9, rel=0.05)


@pytest.mark.parametrize("over, reverse", [(30e-9, 70e-9), (70e-9, 30e-9)])
def test_glitch_takes_the_worse_polarity_in_either_order(over, reverse):
    wave = (output(TIME, READY + 0.5e-6, tau=0.1e-6) - bump(TIME, READY + 0.2e-6, reverse)
            + bump(TIME, READY + 1.5e-6, over))
    assert signals.glitch(TIME, wave, final_of(wave), READY, 2e-6) == pytest.approx(70e-9, rel=0.05)


def test_glitch_outside_window_does_not_count():
    wave = output(TIME, READY, tau=0.1e-6) + bump(TIME, READY + 5e-6, 80e-9)
    assert signals.glitch(TIME, wave, final_of(wave), READY, 2e-6) < 5e-9


def test_glitch_ignores_a_spike_of_one_step():
    spike = READY + 3.2e-9
    time = np.unique(np.concatenate([TIME, spike + np.array([-0.1e-9, 0, 0.1e-9])]))
    wave = output(time, READY + 50e-9, tau=0.1e-6, tone=0.0)
    wave[np.searchsorted(time, spike)] = 500e-9
    final = signals.settled_waveform(time, wave, 100e3, 60e-6, 4)
    assert signals.glitch(time, wave, final, READY, 2e-6) < 30e-9
