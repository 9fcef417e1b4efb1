"""Figures of the Ammof benches from the files their decks write: python3 -m ammof_meas.post BENCH."""
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import signals
from .wrdata import MeasurementError, column, read

Q_CODES = ("0707", "1", "3")
READY_SLACK_S = 2e-6     # envelope within 5 % one pilot period and this much after READY
GLITCH_WINDOW_S = 2e-6
TURN_ON_S = 0.5e-6       # band-pass output settled this long after READY
OFF_AFTER_LOSS_S = 10e-6  # outputs off this long after a supply is lost


def logged(folder, name):
    """A 'name = number' line that the deck printed into run.log."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise MeasurementError(f"{log}: missing")
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log.read_text(), re.MULTILINE)
    if not values:
        raise MeasurementError(f"{log}: no line {name} = ...")
    try:
        value = float(values[-1])
    except ValueError:
        raise MeasurementError(f"{log}: {name} = {values[-1]} is not a number") from None
    if not np.isfinite(value):
        raise MeasurementError(f"{log}: {name} is not finite")
    return value


def ready_time(time, ready, threshold):
    above = np.nonzero(np.asarray(ready) > threshold)[0]
    if not len(above):
        raise MeasurementError("READY never rose")
    return float(time[above[0]])


F0_CODES = ("50", "100", "200")


def ac(folder, f0_codes=F0_CODES):
    """f0 and Q per code, f0 spread across the Q codes per f0 code, stop-band excess per code.

    The 100 kHz code keeps the plain names of the locked rows; the others carry their code in the name.
    """
    figures = []
    for f0_code in f0_codes:
        f0s = []
        tag = "" if f0_code == "100" else f"_{f0_code}"
        for code in Q_CODES:
            data = read(Path(folder) / f"ac_f{f0_code}_q{code}.txt")
            frequency, response = column(data, "frequency"), column(data, "i(vibp)")
            f0, quality = signals.bandpass_f0_q(frequency, response)
            f0s.append(f0)
            figures.append((f"f0{tag}_khz", f0 / 1e3))
            figures.append((f"q{tag}_{code}", quality))
            figures.append(("stopband_excess_db", signals.stopband_excess_db(frequency, response, f0, quality)))
        figures.append((f"f0_spread{tag}_pct", 100 * (max(f0s) - min(f0s)) / np.mean(f0s)))
    return figures


def thd(folder):
    data = read(Path(folder) / "thd.txt")
    pilot = logged(folder, "pilot_hz")
    start = logged(folder, "measure_from_s")
    value = signals.thd_percent(column(data, "time"), column(data, "i(vibp)"), pilot, start, periods=10)
    return [("thd_pct", value)]


def ringdown(folder):
    """Decay Q of the free response on every Q code, and the residual 60 us after the stop at Q = 3."""
    figures = []
    for code in Q_CODES:
        data = read(Path(folder) / f"ring_q{code}.txt")
        time, output = column(data, "time"), column(data, "i(vibp)")
        pilot = logged(folder, f"pilot_hz_q{code}")
        stop = logged(folder, f"stop_s_q{code}")
        figures.append((f"decay_q_{code}", signals.decay_q(time, output, pilot, stop)))
        if code == "3":
            figures.append(("residual_pct", signals.ringdown_percent(time, output, pilot, stop, 60e-6)))
    return figures


def wake(folder):
    data = read(Path(folder) / "wake.txt")
    time = column(data, "time")
    vddd = logged(folder, "vddd_v")
    ready = ready_time(time, column(data, "v(ready)"), vddd / 2)
    return wake_figures(data, logged(folder, "pilot_hz"), logged(folder, "release_s"), ready)


def rewake(folder):
    """Supply lost from an awake macro and restored: READY's fall, then a whole new wake-up.

    The outputs are read from OFF_AFTER_LOSS_S after the loss until the supply is back, and then, as in a
    wake-up, from its return until the new READY.
    """
    data = read(Path(folder) / "wake.txt")
    time = column(data, "time")
    vddd = logged(folder, "vddd_v")
    loss = logged(folder, "loss_s")
    release = logged(folder, "release_s")
    if not loss < release < time[-1]:
        raise MeasurementError(f"loss at {loss:g} s and return at {release:g} s do not fit the run")
    ready = np.asarray(column(data, "v(ready)"))
    if not np.any((time < loss) & (ready > vddd / 2)):
        raise MeasurementError("READY was not high before the supply was lost")
    low = np.nonzero((time >= loss) & (ready < vddd / 2))[0]
    if not len(low):
        raise MeasurementError("READY never fell after the supply was lost")
    fall = float(time[low[0]])

    # The new READY is looked for once the supply is back. Before that, READY on a returning VDDD is printed.
    later = time >= release
    new_ready = ready_time(time[later], ready[later], vddd / 2)
    returning = (time > fall) & (time < release)
    absent = (time >= loss + OFF_AFTER_LOSS_S) & (time <= release)
    if not np.any(absent):
        raise MeasurementError(f"the supply is back less than {OFF_AFTER_LOSS_S * 1e6:g} us after its loss")
    outputs = np.maximum(np.abs(column(data, "i(vibp)")[absent]), np.abs(column(data, "i(vilp)")[absent]))
    return ([("ready_fall_us", (fall - loss) * 1e6), ("ready_absent_max_v", float(np.max(ready[returning]))),
             ("iout_absent_na", float(np.max(outputs)) * 1e9)]
            + wake_figures(data, logged(folder, "pilot_hz"), release, new_ready))


def wake_figures(data, pilot, release, ready):
    time = column(data, "time")
    bp = column(data, "i(vibp)")
    lp = column(data, "i(vilp)")
    if ready <= release:
        raise MeasurementError("READY rose before the release")

    # envelope on a 0.5 us grid at every pilot frequency
    steps = max(10, int(round(2e6 / pilot)))
    settle, settled = signals.settle_time(time, bp, pilot, release, time[-1], steps_per_period=steps)
    early = (time >= release) & (time <= ready)
    if not np.any(early):
        raise MeasurementError("no samples between release and READY")
    early_current = np.maximum(np.abs(bp[early]), np.abs(lp[early]))
    margin = ready - release + 1 / pilot + READY_SLACK_S - settle

    # ringing left at READY
    _, amplitudes = signals.envelope(time, bp, pilot, ready + TURN_ON_S, time[-1], steps)
    ringing = 100 * float(np.max(np.abs(amplitudes / settled - 1)))

    # Filter settling read on node 1, because the pins are off until READY and so cannot show it. The band-pass
    # current is Gm1 times node 1 against VCM. Each window's amplitude is taken at its centre.
    node = column(data, "v(xdut.xanalog.n1)") - column(data, "v(xdut.xanalog.vcm)")
    filter_settle, _ = signals.settle_time(time, node, pilot, release, time[-1], steps_per_period=steps)
    filter_settle -= 0.5 / pilot

    figures = [("t_wake_us", settle * 1e6), ("t_ready_us", (ready - release) * 1e6),
               ("iout_early_na", float(np.max(early_current)) * 1e9), ("ready_margin_us", margin * 1e6),
               ("ring_pct", ringing), ("filter_settle_us", filter_settle * 1e6),
               ("settle_slack_us", (ready - release - filter_settle) * 1e6)]

    # outputs against their settled waveform over the last whole periods
    periods = min(4, int(np.floor((time[-1] - ready) * pilot)) - 2)
    if periods < 2:
        raise MeasurementError("fewer than four pilot periods after READY")
    start = time[-1] - periods / pilot
    for name, output in (("lp", lp), ("bp", bp)):
        final = signals.settled_waveform(time, output, pilot, start, periods)
        figures.append((f"{name}_on_us", signals.turn_on_time(time, output, final, ready) * 1e6))
        figures.append((f"{name}_glitch_na", signals.glitch(time, output, final, ready, GLITCH_WINDOW_S) * 1e9))
    return figures


def func(folder):
    data = read(Path(folder) / "func.txt")
    time = column(data, "time")
    vddd = logged(folder, "vddd_v")
    ready = ready_time(time, column(data, "v(ready)"), vddd / 2)

    # settle two periods past READY, then whole periods to the end
    return gains(folder, data, ready + 2 / logged(folder, "pilot_hz"))


def steady(folder):
    """The func figures of an analog-top run with its controls static, from the time the deck names."""
    return gains(folder, read(Path(folder) / "func.txt"), logged(folder, "start_s"))


def gains(folder, data, start):
    time = column(data, "time")
    pilot = logged(folder, "pilot_hz")
    pilot_amplitude = logged(folder, "pilot_a")
    photo_current = logged(folder, "ipd_a")
    lp_offset = logged(folder, "lp_offset_a")
    periods = int(np.floor((time[-1] - start) * pilot))
    if periods < 4:
        raise MeasurementError("fewer than four pilot periods to measure")
    bp_gain = abs(signals.tone(time, column(data, "i(vibp)"), pilot, start, periods)) / pilot_amplitude
    grid, lp = signals.uniform(time, column(data, "i(vilp)"), start, start + periods / pilot, 256 * pilot)
    lp_gain = (float(np.mean(lp)) - lp_offset) / photo_current
    error = signals.worst_relative_error([bp_gain, lp_gain], [0.2, 0.2])
    return [("bp_gain", bp_gain), ("lp_gain", lp_gain), ("gain_err", error)]


def acq(folder):
    """The 100 kHz code alone, for the mismatch runs."""
    return ac(folder, ("100",))


# DATASHEET BENCHES
# Run outside CI from their own configuration; the plots read the same files through these functions.
TRANSFER_CURRENTS_UA = (1, 2, 3, 5, 7, 10, 14, 20)
PILOT_SHARE = 0.2
PILOT_PERIODS = 4


def gain_at(frequency, response, at):
    """Magnitude of a response at one frequency, interpolated in log-frequency and log-magnitude."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"{at:g} Hz lies outside the sweep")
    if np.any(magnitude <= 0):
        raise MeasurementError("response has a zero")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(magnitude))))


def dc_point(sweep, output, at):
    """Output of a DC sweep at one swept value, which must be a point of the sweep."""
    index = int(np.argmin(np.abs(sweep - at)))
    if abs(sweep[index] - at) > 1e-3 * max(abs(at), 1e-9):
        raise MeasurementError(f"the sweep has no point at {at:g}")
    return float(output[index])


def lp_transfer(folder, code):
    """Photodiode current and low-pass output of one Q code's DC sweep."""
    data = read(Path(folder) / f"lp_q{code}.txt")
    return column(data, "i-sweep"), column(data, "i(vilp)")


def bp_response(folder, code, current_ua):
    data = read(Path(folder) / f"bp_q{code}_i{current_ua}.txt")
    return column(data, "frequency"), column(data, "i(vibp)")


def transfer(folder):
    """Per Q code at the 100 kHz code: low-pass gain, setpoint and offset, and band-pass gain at f0 against IPD.

    f0 is taken at 10 uA and held, as the pilot's frequency is, while the average moves.
    """
    pedestal = logged(folder, "lp_pedestal_a")
    figures = []
    for code in Q_CODES:
        sweep, lp = lp_transfer(folder, code)
        gain = (dc_point(sweep, lp, 12e-6) - dc_point(sweep, lp, 8e-6)) / 4e-6
        figures += [(f"lp_gain_{code}", gain),
                    (f"lp_ua_{code}", dc_point(sweep, lp, 10e-6) * 1e6),
                    (f"lp_offset_na_{code}", (dc_point(sweep, lp, 0.0) - pedestal) * 1e9)]
        f0, _ = signals.bandpass_f0_q(*bp_response(folder, code, 10))
        figures.append((f"f0_khz_{code}", f0 / 1e3))
        for current in TRANSFER_CURRENTS_UA:
            figures.append((f"bp_gain_{current}ua_{code}", gain_at(*bp_response(folder, code, current), f0)))
    return figures


def pilot_ipd(folder):
    """Q = 3 on every f0 code: band-pass gain at the f0 found at 10 uA, at each average, over its 10 uA value."""
    figures = []
    for f0_code in F0_CODES:
        def response(current):
            data = read(Path(folder) / f"bp_f{f0_code}_i{current}.txt")
            return column(data, "frequency"), column(data, "i(vibp)")

        f0, _ = signals.bandpass_f0_q(*response(10))
        reference = gain_at(*response(10), f0)
        figures.append((f"f0_khz_{f0_code}", f0 / 1e3))
        for current in TRANSFER_CURRENTS_UA:
            figures.append((f"gain_ratio_{current}ua_{f0_code}", gain_at(*response(current), f0) / reference))
    return figures


def pilot(folder):
    """Band-pass pilot gain at 1 uA on every code, by transient and small signal, against 10 uA.

    The deck finds f0 at 10 uA and drives the pilot there; the same f0 is found again here from the file
    and must agree, so that a stale measure in the deck cannot pass unseen.
    """
    figures = []
    for f0_code in F0_CODES:
        for code in Q_CODES:
            tag = f"{f0_code}_{code}"
            data = read(Path(folder) / f"ac10_f{f0_code}_q{code}.txt")
            frequency, response = column(data, "frequency"), column(data, "i(vibp)")
            f0, _ = signals.bandpass_f0_q(frequency, response)
            driven = logged(folder, f"pilot_hz_f{f0_code}_q{code}")
            if abs(driven / f0 - 1) > 0.005:
                raise MeasurementError(f"code {tag}: pilot driven at {driven:g} Hz, f0 is {f0:g} Hz")
            start = logged(folder, f"start_s_f{f0_code}_q{code}")

            low = read(Path(folder) / f"ac1_f{f0_code}_q{code}.txt")
            ac_1ua = gain_at(column(low, "frequency"), column(low, "i(vibp)"), driven)
            ac_10ua = gain_at(frequency, response, driven)

            wave = read(Path(folder) / f"pilot_f{f0_code}_q{code}.txt")
            amplitude = abs(signals.tone(column(wave, "time"), column(wave, "i(vibp)"), driven, start,
                                         PILOT_PERIODS))
            transient = amplitude / (PILOT_SHARE * 1e-6)
            figures += [(f"f0_khz_{tag}", f0 / 1e3), (f"pilot_gain_{tag}", transient),
                        (f"ac_gain_1ua_{tag}", ac_1ua), (f"ac_gain_10ua_{tag}", ac_10ua),
                        (f"pilot_ratio_{tag}", transient / ac_10ua)]
    return figures


BENCHES = {"ac": ac, "acq": acq, "thd": thd, "ringdown": ringdown, "wake": wake, "rewake": rewake, "func": func, "steady": steady, "transfer": transfer, "pilot": pilot,
           "pilot_ipd": pilot_ipd}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m ammof_meas.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasurementError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
