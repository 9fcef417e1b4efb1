"""Figures from frequency responses and waveforms."""
import numpy as np
from scipy import optimize

from .wrdata import MeasurementError


def _check_scale(x, name):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size < 4:
        raise MeasurementError(f"{name}: too few points")
    if not np.all(np.isfinite(x)) or np.any(np.diff(x) <= 0):
        raise MeasurementError(f"{name}: not strictly increasing")
    return x


def _crossing(x, y, level, start, step):
    """Log-interpolated x where y crosses level, walking from index start by step."""
    index = start
    while 0 <= index + step < len(y):
        a, b = y[index], y[index + step]
        if (a - level) * (b - level) <= 0 and a != b:
            fraction = (a - level) / (a - b)
            return float(np.exp(np.log(x[index]) + fraction * (np.log(x[index + step]) - np.log(x[index]))))
        index += step
    raise MeasurementError("response never falls 3 dB on one side of the peak")


def bandpass_f0_q(frequency, response):
    """Peak frequency and Q (f0 over the -3 dB bandwidth) of a band-pass response."""
    frequency = _check_scale(frequency, "frequency")
    magnitude = np.abs(np.asarray(response))
    if magnitude.shape != frequency.shape or not np.all(np.isfinite(magnitude)):
        raise MeasurementError("response does not match the frequency scale")
    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == len(magnitude) - 1:
        raise MeasurementError("no peak inside the swept range")

    # parabola through the peak in log-frequency and dB
    logf = np.log(frequency[peak - 1:peak + 2])
    decibel = 20 * np.log10(magnitude[peak - 1:peak + 2])
    curvature, slope, _ = np.polyfit(logf, decibel, 2)
    if curvature >= 0:
        raise MeasurementError("peak is not a maximum")
    f0 = float(np.exp(-slope / (2 * curvature)))
    peak_db = float(np.polyval([curvature, slope, _], np.log(f0)))

    level = 10 ** ((peak_db - 3.0103) / 20)
    lower = _crossing(frequency, magnitude, level, peak, -1)
    upper = _crossing(frequency, magnitude, level, peak, +1)
    return f0, f0 / (upper - lower)


def stopband_excess_db(frequency, response, f0, quality, above=2.0):
    """Largest excess in dB of a band-pass response over the ideal biquad of the given f0 and Q, above above*f0.

    The ideal response is scaled to the measured gain at f0, so only the shape counts.
    """
    frequency = _check_scale(frequency, "frequency")
    magnitude = np.abs(np.asarray(response))
    if magnitude.shape != frequency.shape or not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0):
        raise MeasurementError("response does not match the frequency scale")
    if not (np.isfinite(f0) and f0 > 0 and np.isfinite(quality) and quality > 0):
        raise MeasurementError("f0 and Q must be positive")
    if not frequency[0] < f0 < frequency[-1]:
        raise MeasurementError("f0 lies outside the sweep")
    stop = frequency >= above * f0
    if np.count_nonzero(stop) < 4:
        raise MeasurementError(f"fewer than four points above {above:g} f0")

    ratio = frequency / f0
    ideal = np.abs(1j * ratio / quality / (1 - ratio ** 2 + 1j * ratio / quality))

    # gain fitted over the pass band, because a sharp peak falls between sweep points
    band = ideal >= 1 / np.sqrt(2)
    if np.count_nonzero(band) < 3:
        raise MeasurementError("fewer than three points in the pass band")
    gain = np.exp(np.mean(np.log(magnitude[band] / ideal[band])))
    return float(np.max(20 * np.log10(magnitude[stop] / (gain * ideal[stop]))))


def uniform(time, signal, start, stop, points_per_second):
    """Resample a transient waveform on an even grid between start and stop."""
    time = _check_scale(time, "time")
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack or stop <= start:
        raise MeasurementError(f"window {start:g}..{stop:g} s is outside the run {time[0]:g}..{time[-1]:g} s")
    count = int(round((stop - start) * points_per_second))
    if count < 16:
        raise MeasurementError("window too short")
    grid = start + np.arange(count) / points_per_second
    return grid, np.interp(grid, time, np.asarray(signal, dtype=float))


def tone(time, signal, frequency, start, periods):
    """Complex amplitude of one frequency over a whole number of periods from start."""
    stop = start + periods / frequency
    grid, values = uniform(time, signal, start, stop, 256 * frequency)
    phase = 2 * np.pi * frequency * (grid - start)
    return 2 * np.mean(values * np.exp(-1j * phase))


def thd_percent(time, signal, frequency, start, periods, harmonics=5):
    """Total harmonic distortion, harmonics 2..harmonics over the fundamental, in percent."""
    if periods < 2:
        raise MeasurementError("THD needs at least two periods")
    fundamental = abs(tone(time, signal, frequency, start, periods))
    if fundamental == 0:
        raise MeasurementError("no fundamental")
    power = sum(abs(tone(time, signal, k * frequency, start, k * periods)) ** 2 for k in range(2, harmonics + 1))
    return 100 * np.sqrt(power) / fundamental


def _detrended_amplitude(time, signal, frequency, start):
    """Tone amplitude over one period from start, fitted together with an offset and a straight-line trend.

    The second harmonic is fitted too, because over one period it is not orthogonal to the trend and would
    otherwise leak into the tone with the window's phase.
    """
    grid, values = uniform(time, signal, start, start + 1 / frequency, 256 * frequency)
    phase = 2 * np.pi * frequency * (grid - start)
    basis = np.column_stack([np.ones_like(grid), phase, np.cos(phase), np.sin(phase),
                             np.cos(2 * phase), np.sin(2 * phase)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(np.hypot(coefficients[2], coefficients[3]))


def envelope(time, signal, frequency, start, stop, steps_per_period=10):
    """Tone amplitude in a one-period window that slides from start to stop: (window ends, amplitudes).

    A straight-line trend in each window is removed first, so that a DC step (an output turning on) is not
    read as tone.
    """
    period = 1 / frequency
    count = int(np.floor((stop - start - period) / period * steps_per_period + 1e-9)) + 1
    if stop - start < period - 1e-15:
        raise MeasurementError("envelope window shorter than one period")
    ends = start + period + (period / steps_per_period) * np.arange(count)
    amplitudes = np.array([_detrended_amplitude(time, signal, frequency, end - period) for end in ends])
    return ends, amplitudes


def settle_time(time, signal, frequency, start, stop, tolerance=0.05, final_periods=3, steps_per_period=10):
    """Time from start until the envelope stays within tolerance of its value over the last periods."""
    ends, amplitudes = envelope(time, signal, frequency, start, stop, steps_per_period)
    final_points = final_periods * steps_per_period
    if len(amplitudes) <= final_points:
        raise MeasurementError("run too short to know the settled envelope")
    final = amplitudes[-final_points:]
    settled = float(np.mean(final))
    if settled <= 1e-6 * float(np.max(np.abs(signal))):
        raise MeasurementError("no tone at the end of the run")
    if (np.max(final) - np.min(final)) / settled > tolerance / 2:
        raise MeasurementError("envelope still moving over the last periods of the run")
    outside = np.nonzero(np.abs(amplitudes / settled - 1) > tolerance)[0]
    if len(outside) and outside[-1] >= len(amplitudes) - final_points:
        raise MeasurementError("envelope has not settled by the end of the run")
    if not len(outside):
        return ends[0] - start, settled
    return ends[outside[-1] + 1] - start, settled


def settled_waveform(time, signal, frequency, start, periods, max_residual=0.02):
    """DC and tone fitted over whole periods from start, as a function of time.

    The fit must leave an rms residual below max_residual of the DC, or the output was still moving.
    """
    grid, values = uniform(time, signal, start, start + periods / frequency, 256 * frequency)
    phase = 2 * np.pi * frequency * (grid - start)
    dc = float(np.mean(values))
    amplitude = 2 * np.mean(values * np.exp(-1j * phase))
    if dc <= 0:
        raise MeasurementError("output carries no current into the pin at the end of the run")
    residual = values - dc - np.real(amplitude * np.exp(1j * phase))
    if np.sqrt(np.mean(residual ** 2)) > max_residual * dc:
        raise MeasurementError("output still moving at the end of the run")

    def final(at):
        return dc + np.real(amplitude * np.exp(2j * np.pi * frequency * (np.asarray(at) - start)))

    final.dc = dc
    return final


def turn_on_time(time, signal, final, ready, tolerance=0.05):
    """Time from ready until the output stays within tolerance of its final DC around the final waveform."""
    time = _check_scale(time, "time")
    after = time >= ready
    if np.count_nonzero(after) < 2:
        raise MeasurementError("no samples after READY")
    times = time[after]
    deviation = np.abs(np.asarray(signal)[after] - final(times))
    outside = np.nonzero(deviation > tolerance * final.dc)[0]
    if not len(outside):
        return 0.0
    if outside[-1] == len(times) - 1:
        raise MeasurementError("output is not within tolerance at the end of the run")
    return float(times[outside[-1] + 1] - ready)


def glitch(time, signal, final, ready, window, average=20e-9):
    """Largest excursion above the final waveform, or of reversed current, from ready over the window.

    The output is first averaged over a sliding window of average seconds, so that a spike of one or two
    simulator steps at a logic edge, which carries almost no charge, does not count.
    """
    points = int(round(average / 1e-9))
    if points < 1:
        raise MeasurementError("glitch average shorter than the 1 ns grid")
    grid, values = uniform(time, signal, ready - average, ready + window, 1e9)
    smooth = np.convolve(values, np.ones(points) / points, mode="valid")
    centres = grid[points - 1:] - (points - 1) * 0.5e-9
    keep = centres >= ready
    excess = float(np.max(smooth[keep] - final(centres[keep])))
    reverse = float(np.max(-smooth[keep]))
    return max(excess, reverse, 0.0)


def ringdown_percent(time, signal, frequency, stop_time, delay):
    """Tone amplitude one period ending delay after stop_time, as a share of the last period before it."""
    before = abs(tone(time, signal, frequency, stop_time - 1 / frequency, 1))
    if before <= 1e-6 * float(np.max(np.abs(signal))):
        raise MeasurementError("no tone before the stop")
    after = abs(tone(time, signal, frequency, stop_time + delay - 1 / frequency, 1))
    return 100 * after / before


def _damped_basis(phase, decay, turn):
    envelope = np.exp(-decay * phase)
    return np.column_stack([envelope * np.cos(turn * phase), envelope * np.sin(turn * phase), np.ones_like(phase)])


def _damped_fit(phase, values, decay, turn):
    """Damped sinusoid and offset, linear terms solved for each decay and turn: (residual, coefficients)."""
    basis = _damped_basis(phase, decay, turn)
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return basis @ coefficients - values, coefficients


def _prony_estimate(phase, values):
    """Decay and turn per radian of the pilot from a two-pole linear prediction with an offset."""
    step = phase[1] - phase[0]
    basis = np.column_stack([values[1:-1], values[:-2], np.ones(len(values) - 2)])
    (first, second, _), *_ = np.linalg.lstsq(basis, values[2:], rcond=None)
    discriminant = first ** 2 + 4 * second
    if discriminant >= 0:
        raise MeasurementError("free response does not oscillate")
    radius = np.sqrt(-second)
    angle = np.arctan2(np.sqrt(-discriminant), first)
    return -np.log(radius) / step, angle / step


def fit_free_response(time, signal, frequency, stop_time, skip_periods=0.1, time_constants=5.0,
                      max_residual=0.02, steady_tolerance=0.05):
    """Damped sinusoid A exp(-alpha t) cos(omega t + phi) + c fitted to the response after a burst at frequency.

    The fit starts skip_periods after stop_time, so that the fast parasitic poles have died away, and spans
    time_constants of the fitted envelope. The tone must be steady over the two periods before the stop, so
    that a late stop time cannot pass. Returns a dict with quality, alpha and omega (1/s), the window
    (start, end), the linear coefficients on the window's time from start and the rms residual.
    """
    time = _check_scale(time, "time")
    signal = np.asarray(signal, dtype=float)
    if signal.shape != time.shape:
        raise MeasurementError("signal does not match the time scale")
    period = 1 / frequency
    radians = 2 * np.pi * frequency

    # steady tone before the stop
    last = abs(tone(time, signal, frequency, stop_time - period, 1))
    earlier = abs(tone(time, signal, frequency, stop_time - 2 * period, 1))
    if last <= 1e-6 * float(np.max(np.abs(signal))):
        raise MeasurementError("no tone before the stop")
    if abs(earlier / last - 1) > steady_tolerance:
        raise MeasurementError(f"tone not steady before the stop ({earlier:.4g} then {last:.4g})")

    # first estimate over one period
    start = stop_time + skip_periods * period
    grid, values = uniform(time, signal, start, start + period, 32 * frequency)
    decay, turn = _prony_estimate(radians * (grid - start), values)

    # The window follows the fitted decay, so the fit runs twice.
    for _ in range(2):
        if not (np.isfinite(decay) and decay > 0):
            raise MeasurementError("free response does not decay")
        length = time_constants / (radians * decay)
        if start + 2 * length / time_constants > time[-1]:
            raise MeasurementError("run ends within two time constants of the free response")
        end = min(start + length, time[-1])
        samples = np.count_nonzero((time >= start) & (time <= end))
        if samples < 32:
            raise MeasurementError(f"only {samples} samples in the fit window")
        grid, values = uniform(time, signal, start, end, 64 * frequency)
        phase = radians * (grid - start)
        result = optimize.least_squares(lambda p: _damped_fit(phase, values, *p)[0], [decay, turn],
                                        x_scale=[max(decay, 1e-3), turn], method="lm")
        if not result.success or not np.all(np.isfinite(result.x)):
            raise MeasurementError(f"damped sinusoid fit did not converge ({result.message})")
        decay, turn = result.x[0], abs(result.x[1])

    if not decay > 0:
        raise MeasurementError("free response does not decay")
    residual, coefficients = _damped_fit(phase, values, decay, turn)
    amplitude = float(np.hypot(coefficients[0], coefficients[1]))
    rms = float(np.sqrt(np.mean(residual ** 2)))
    if not amplitude > 0 or rms > max_residual * amplitude:
        raise MeasurementError(f"damped sinusoid leaves an rms residual of {rms:.3g} on an amplitude of "
                               f"{amplitude:.3g}")
    return {"quality": float(np.hypot(decay, turn) / (2 * decay)), "alpha": decay * radians,
            "omega": turn * radians, "start": start, "end": end, "coefficients": coefficients, "rms": rms}


def decay_q(time, signal, frequency, stop_time):
    """Q of the free response after a burst that stops at stop_time: sqrt(alpha^2 + omega^2) / (2 alpha)."""
    return fit_free_response(time, signal, frequency, stop_time)["quality"]


def worst_relative_error(measured, expected):
    """Largest |measured/expected - 1| over pairs."""
    if len(measured) != len(expected) or not len(measured):
        raise MeasurementError("measured and expected lists differ")
    errors = []
    for value, target in zip(measured, expected):
        if target == 0 or not np.isfinite(value):
            raise MeasurementError("undefined relative error")
        errors.append(abs(value / target - 1))
    return max(errors)
