import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from ammof_meas import post, wrdata
from ammof_meas.wrdata import MeasurementError

CASES = Path(__file__).parent / "cases"


def write_ac(path, f0, quality, gain=0.2):
    frequency = np.logspace(4, 6, 301)
    w0 = 2 * np.pi * f0
    _, response = signal.freqresp(signal.lti([gain * w0 / quality, 0], [1, w0 / quality, w0 ** 2]),
                                  2 * np.pi * frequency)
    rows = [" frequency i(vibp) i(vibp)"]
    rows += [f" {f:.9e} {r.real:.9e} {r.imag:.9e}" for f, r in zip(frequency, response)]
    path.write_text("\n".join(rows) + "\n")


def test_ac_figures(tmp_path):
    for code, f0, quality in [("0707", 99e3, 0.72), ("1", 101e3, 1.05), ("3", 100e3, 2.9)]:
        write_ac(tmp_path / f"ac_f100_q{code}.txt", f0, quality)
    figures = post.acq(tmp_path)
    f0s = [value for name, value in figures if name == "f0_khz"]
    assert f0s == pytest.approx([99, 101, 100], rel=0.005)
    named = dict(figures)
    assert named["q_0707"] == pytest.approx(0.72, rel=0.01)
    assert named["q_3"] == pytest.approx(2.9, rel=0.01)
    assert named["f0_spread_pct"] == pytest.approx(2.0, rel=0.02)


def test_ac_missing_code_fails(tmp_path):
    write_ac(tmp_path / "ac_f100_q0707.txt", 100e3, 0.7)
    with pytest.raises(MeasurementError):
        post.acq(tmp_path)


@pytest.mark.parametrize("case", ["garbled_ac.txt", "short_row_ac.txt"])
def test_garbled_file_fails(case):
    with pytest.raises(MeasurementError):
        wrdata.read(CASES / case)


def test_complex_columns_are_read(tmp_path):
    write_ac(tmp_path / "a.txt", 100e3, 1.0)
    data = wrdata.read(tmp_path / "a.txt")
    assert np.iscomplexobj(data["i(vibp)"])


@pytest.mark.parametrize("case", ["run_log_no_pilot.log", "run_log_bad_pilot.log"])
def test_missing_or_bad_logged_figure_fails(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "run.log")
    with pytest.raises(MeasurementError):
        post.logged(tmp_path, "pilot_hz")


def test_logged_figure_is_read(tmp_path):
    shutil.copy(CASES / "run_log_no_pilot.log", tmp_path / "run.log")
    assert post.logged(tmp_path, "stop_s") == pytest.approx(1.5e-4)


# RING-DOWN
# Burst, tail and step of each Q code as bench/ringdown.sp runs them.
RING_TIMING = {"0707": (40e-6, 25e-6, 100e-9), "1": (40e-6, 25e-6, 100e-9), "3": (100e-6, 70e-6, 20e-9)}


def write_ring(folder, qualities, pilot=99.5e3):
    """A clean band-pass biquad's burst and free response per Q code, with the deck's log lines."""
    w0 = 2 * np.pi * pilot
    log = []
    for code, quality in zip(post.Q_CODES, qualities):
        burst, tail, step = RING_TIMING[code]
        stop = (np.floor(burst * pilot) + 1) / pilot
        time = np.arange(0, stop + tail, step)
        drive = 0.4e-6 * np.sin(w0 * time) * (time < stop)
        _, output, _ = signal.lsim(signal.lti([w0 / quality, 0], [1, w0 / quality, w0 ** 2]), drive, time)
        rows = [" time i(vibp)"] + [f" {t:.9e} {2e-6 + y:.9e}" for t, y in zip(time, output)]
        (folder / f"ring_q{code}.txt").write_text("\n".join(rows) + "\n")
        log += [f"pilot_hz_q{code} = {pilot:.6g}", f"stop_s_q{code} = {stop:.6g}"]
    (folder / "run.log").write_text("\n".join(log) + "\n")


@pytest.mark.parametrize("qualities", [(0.72, 1.05, 2.9), (0.5656, 0.8, 2.4), (0.8484, 1.2, 3.6)])
def test_ringdown_figures(tmp_path, qualities):
    write_ring(tmp_path, qualities)
    named = dict(post.ringdown(tmp_path))
    for code, quality in zip(post.Q_CODES, qualities):
        assert named[f"decay_q_{code}"] == pytest.approx(quality, rel=0.01)
    tau = 2 * qualities[2] / (2 * np.pi * 99.5e3)
    assert named["residual_pct"] == pytest.approx(100 * np.exp(-(60e-6 - 0.5 / 99.5e3) / tau), rel=0.1)


def test_ringdown_missing_code_fails(tmp_path):
    write_ring(tmp_path, (0.72, 1.05, 2.9))
    (tmp_path / "ring_q1.txt").unlink()
    with pytest.raises(MeasurementError):
        post.ringdown(tmp_path)


def test_ringdown_truncated_row_fails(tmp_path):
    write_ring(tmp_path, (0.72, 1.05, 2.9))
    path = tmp_path / "ring_q3.txt"
    lines = path.read_text().splitlines()
    half = len(lines) // 2
    path.write_text("\n".join(lines[:half] + [lines[half].split()[0]]) + "\n")
    with pytest.raises(MeasurementError):
        post.ringdown(tmp_path)


def test_ringdown_run_cut_short_fails(tmp_path):
    write_ring(tmp_path, (0.72, 1.05, 2.9))
    path = tmp_path / "ring_q3.txt"
    lines = path.read_text().splitlines()
    stop = post.logged(tmp_path, "stop_s_q3")
    kept = [line for line in lines[1:] if float(line.split()[0]) < stop + 10e-6]
    path.write_text("\n".join([lines[0]] + kept) + "\n")
    with pytest.raises(MeasurementError):
        post.ringdown(tmp_path)


def test_ringdown_garbled_line_fails(tmp_path):
    write_ring(tmp_path, (0.72, 1.05, 2.9))
    shutil.copy(CASES / "garbled_ring.txt", tmp_path / "ring_q0707.txt")
    with pytest.raises(MeasurementError):
        post.ringdown(tmp_path)


@pytest.mark.parametrize("first, second", [("0707", "3"), ("3", "0707"), ("1", "3")])
def test_ringdown_swapped_stop_times_fail(tmp_path, first, second):
    write_ring(tmp_path, (0.72, 1.05, 2.9))
    log = (tmp_path / "run.log").read_text()
    log = log.replace(f"stop_s_q{first} =", "swap =").replace(f"stop_s_q{second} =", f"stop_s_q{first} =")
    (tmp_path / "run.log").write_text(log.replace("swap =", f"stop_s_q{second} ="))
    with pytest.raises(MeasurementError):
        post.ringdown(tmp_path)


def test_ringdown_without_stop_time_fails(tmp_path):
    write_ring(tmp_path, (0.72, 1.05, 2.9))
    log = (tmp_path / "run.log").read_text()
    (tmp_path / "run.log").write_text("\n".join(line for line in log.splitlines() if "stop_s_q1" not in line))
    with pytest.raises(MeasurementError):
        post.ringdown(tmp_path)


def test_func_gains(tmp_path):
    pilot, ready_at = 100e3, 40e-6
    time = np.linspace(0, 120e-6, 24001)
    ready = np.where(time > ready_at, 1.2, 0.0)
    bp = np.where(time > ready_at, 2e-6 + 0.22 * 1e-6 * np.sin(2 * np.pi * pilot * time), 0.0)
    lp = np.where(time > ready_at, 1e-6 + 0.19 * 10e-6, 0.0)
    rows = [" time i(vibp) i(vilp) v(ready)"]
    rows += [f" {t:.9e} {b:.9e} {l:.9e} {r:.9e}" for t, b, l, r in zip(time, bp, lp, ready)]
    (tmp_path / "func.txt").write_text("\n".join(rows) + "\n")
    (tmp_path / "run.log").write_text("pilot_hz = 1e5\npilot_a = 1e-6\nipd_a = 1e-5\nlp_offset_a = 1e-6\nvddd_v = 1.2\n")
    named = dict(post.func(tmp_path))
    assert named["bp_gain"] == pytest.approx(0.22, rel=0.01)
    assert named["lp_gain"] == pytest.approx(0.19, rel=0.01)
    assert named["gain_err"] == pytest.approx(0.1, rel=0.02)


def test_func_without_ready_fails(tmp_path):
    time = np.linspace(0, 120e-6, 1001)
    rows = [" time i(vibp) i(vilp) v(ready)"] + [f" {t:.9e} 0 0 0" for t in time]
    (tmp_path / "func.txt").write_text("\n".join(rows) + "\n")
    (tmp_path / "run.log").write_text("pilot_hz = 1e5\npilot_a = 1e-6\nipd_a = 1e-5\nlp_offset_a = 1e-6\nvddd_v = 1.2\n")
    with pytest.raises(MeasurementError):
        post.func(tmp_path)


def steady_folder(folder, start="30e-6"):
    pilot = 100e3
    time = np.linspace(0, 80e-6, 16001)
    # a start-up transient that the measurement must skip
    kick = np.where(time < 20e-6, 3e-6, 0.0)
    bp = 2e-6 + kick + 0.8 * 4e-6 * 0.2 * np.sin(2 * np.pi * pilot * time)
    lp = 2.4e-6 + kick + 0.23 * 20e-6
    rows = [" time i(vibp) i(vilp)"]
    rows += [f" {t:.9e} {b:.9e} {l:.9e}" for t, b, l in zip(time, bp, np.broadcast_to(lp, time.shape))]
    (folder / "func.txt").write_text("\n".join(rows) + "\n")
    log = f"pilot_hz = 1e5\npilot_a = 4e-6\nipd_a = 2e-5\nlp_offset_a = 2.4e-6\n"
    (folder / "run.log").write_text(log + (f"start_s = {start}\n" if start else ""))


def test_steady_gains_from_the_start_time(tmp_path):
    steady_folder(tmp_path)
    named = dict(post.steady(tmp_path))
    assert named["bp_gain"] == pytest.approx(0.16, rel=0.01)
    assert named["lp_gain"] == pytest.approx(0.23, rel=0.01)
    assert named["gain_err"] == pytest.approx(0.2, rel=0.02)


def test_steady_start_inside_the_kick_reads_it(tmp_path):
    steady_folder(tmp_path, start="5e-6")
    assert dict(post.steady(tmp_path))["lp_gain"] > 0.25


@pytest.mark.parametrize("start", [None, "late", "75e-6"])
def test_steady_without_a_usable_start_fails(tmp_path, start):
    steady_folder(tmp_path, start=start)
    with pytest.raises(MeasurementError):
        post.steady(tmp_path)


def write_columns(folder, time, bp, lp, ready, node, vcm):
    rows = [" time i(vibp) i(vilp) v(ready) v(xdut.xanalog.n1) v(xdut.xanalog.vcm)"]
    rows += [" ".join(f"{value:.9e}" for value in row) for row in zip(time, bp, lp, ready, node, vcm)]
    (folder / "wake.txt").write_text("\n".join(rows) + "\n")


def write_wake(folder, ready_at=36.5e-6, bp_bump=0.0, bp_leak=0.0, invert_ready=False, node_tau=2e-6, end=110e-6):
    pilot = 100e3
    time = np.arange(0, end + 1e-9, 20e-9)
    on = time >= ready_at + 30e-9
    since = np.where(on, time - ready_at - 30e-9, 0.0)
    bp = np.where(on, (2e-6 + 0.4e-6 * np.sin(2 * np.pi * pilot * time)) * (1 - np.exp(-since / 0.1e-6)), bp_leak)
    lp = np.where(on, (2.4e-6 + 0.2e-6 * np.cos(2 * np.pi * pilot * time)) * (1 - np.exp(-since / 0.4e-6)), 0.0)
    bp = bp + bp_bump * np.exp(-0.5 * ((time - ready_at - 1e-6) / 0.1e-6) ** 2)
    ready = np.where(time >= ready_at, 1.2, 0.0)
    if invert_ready:
        ready = 1.2 - ready

    # node 1 held at VCM in reset for 8 us after release, then its tone grows with time constant node_tau
    vcm = 1.5 + 0.01 * np.exp(-time / 2e-6)
    node = vcm + 5e-3 * (1 - np.exp(-np.clip(time - 13e-6, 0, None) / node_tau)) * np.sin(2 * np.pi * pilot * time)
    write_columns(folder, time, bp, lp, ready, node, vcm)
    (folder / "run.log").write_text("pilot_hz = 100000\nrelease_s = 5e-6\nvddd_v = 1.2\n")


def test_wake_figures(tmp_path):
    write_wake(tmp_path, bp_bump=80e-9, bp_leak=3e-9)
    named = dict(post.wake(tmp_path))
    assert named["t_ready_us"] == pytest.approx(31.5, abs=0.03)
    assert named["iout_early_na"] == pytest.approx(3, rel=0.01)
    # the first clean envelope window ends one period after READY, on a 0.5 us grid
    assert 10 - 1e-6 <= named["t_wake_us"] - named["t_ready_us"] <= 10.5 + 1e-6
    assert named["ready_margin_us"] == pytest.approx(named["t_ready_us"] + 12 - named["t_wake_us"])
    assert 0 < named["ready_margin_us"] <= 2
    assert named["ring_pct"] < 1
    assert named["lp_on_us"] == pytest.approx(0.03 + 0.4 * np.log(20), rel=0.05)
    assert named["bp_on_us"] == pytest.approx(0.03 + 0.1 * np.log(20), rel=0.1)
    assert named["bp_glitch_na"] == pytest.approx(80, rel=0.1)
    assert named["lp_glitch_na"] < 1


def test_wake_late_envelope_gives_negative_margin(tmp_path):
    write_wake(tmp_path)
    data = wrdata.read(tmp_path / "wake.txt")
    time = data["time"]
    ringing = 1 + np.exp(-np.clip(time - 36.5e-6, 0, None) / 5e-6)
    bp = 2e-6 + (data["i(vibp)"] - 2e-6) * np.where(time > 36.6e-6, ringing, 1.0)
    write_columns(tmp_path, time, bp, data["i(vilp)"], data["v(ready)"], data["v(xdut.xanalog.n1)"],
                  data["v(xdut.xanalog.vcm)"])
    named = dict(post.wake(tmp_path))
    # an envelope 100 % high at READY with a 5 us time constant, about 39 % over the first window
    assert named["ready_margin_us"] < -5
    assert named["ring_pct"] == pytest.approx(39, abs=5)


def test_wake_with_inverted_ready_fails(tmp_path):
    write_wake(tmp_path, invert_ready=True)
    with pytest.raises(MeasurementError):
        post.wake(tmp_path)


def test_wake_without_release_time_fails(tmp_path):
    write_wake(tmp_path)
    (tmp_path / "run.log").write_text("pilot_hz = 100000\nvddd_v = 1.2\n")
    with pytest.raises(MeasurementError):
        post.wake(tmp_path)


def test_wake_without_band_pass_tone_fails(tmp_path):
    write_wake(tmp_path)
    data = wrdata.read(tmp_path / "wake.txt")
    bp = np.where(data["v(ready)"] > 0.6, 2e-6, 0.0)
    write_columns(tmp_path, data["time"], bp, data["i(vilp)"], data["v(ready)"], data["v(xdut.xanalog.n1)"],
                  data["v(xdut.xanalog.vcm)"])
    with pytest.raises(MeasurementError):
        post.wake(tmp_path)


def window_settle_us(tau_us, reset_us=8, period_us=10):
    """Centre of the first one-period window whose mean of 1 - exp(-t/tau) is within 5 % of 1, from release."""
    half = period_us / (2 * tau_us)
    return reset_us + tau_us * np.log(20 * np.sinh(half) / half)


def test_wake_filter_settle(tmp_path):
    write_wake(tmp_path, node_tau=5e-6)
    named = dict(post.wake(tmp_path))
    assert named["filter_settle_us"] == pytest.approx(window_settle_us(5), abs=1)
    assert named["settle_slack_us"] == pytest.approx(named["t_ready_us"] - named["filter_settle_us"])
    assert named["settle_slack_us"] == pytest.approx(31.5 - window_settle_us(5), abs=1)


def test_wake_late_filter_gives_negative_slack(tmp_path):
    write_wake(tmp_path, node_tau=10e-6)
    named = dict(post.wake(tmp_path))
    assert named["settle_slack_us"] == pytest.approx(31.5 - window_settle_us(10), abs=1.5)
    assert named["settle_slack_us"] < 0


def test_wake_without_node_fails(tmp_path):
    write_wake(tmp_path)
    data = wrdata.read(tmp_path / "wake.txt")
    rows = [" time i(vibp) i(vilp) v(ready)"]
    rows += [" ".join(f"{value:.9e}" for value in row)
             for row in zip(data["time"], data["i(vibp)"], data["i(vilp)"], data["v(ready)"])]
    (tmp_path / "wake.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasurementError):
        post.wake(tmp_path)


# SUPPLY LOSS AND RETURN
def write_rewake(folder, fall_at=41e-6, ready_at=90e-6, leak_at=None, leak=0.0):
    """Awake until 40 us, supply back at 62 us, a new READY at ready_at with outputs as in write_wake."""
    write_wake(folder, ready_at=ready_at, end=170e-6)
    data = wrdata.read(folder / "wake.txt")
    time = data["time"]
    awake = time < fall_at
    bp = np.where(awake, 2e-6, data["i(vibp)"])
    lp = np.where(awake, 2.4e-6, data["i(vilp)"])
    ready = np.where(awake & (time > 34e-6), 1.2, data["v(ready)"])
    if leak_at is not None:
        bp = bp + leak * np.exp(-0.5 * ((time - leak_at) / 0.2e-6) ** 2)
    node = data["v(xdut.xanalog.n1)"]
    write_columns(folder, time, bp, lp, ready, node, data["v(xdut.xanalog.vcm)"])
    (folder / "run.log").write_text("pilot_hz = 100000\nloss_s = 40e-6\nrelease_s = 62e-6\nvddd_v = 1.2\n")


def test_rewake_figures(tmp_path):
    write_rewake(tmp_path)
    named = dict(post.rewake(tmp_path))
    assert named["ready_fall_us"] == pytest.approx(1.0, abs=0.03)
    assert named["t_ready_us"] == pytest.approx(28.0, abs=0.03)
    assert named["iout_absent_na"] < 1e-3
    assert named["ready_absent_max_v"] < 1e-3
    assert named["ready_margin_us"] > 0


def test_rewake_with_ready_high_at_the_return_fails(tmp_path):
    write_rewake(tmp_path)
    data = wrdata.read(tmp_path / "wake.txt")
    time = data["time"]
    ready = np.where((time > 61e-6) & (time < 63e-6), 1.2, data["v(ready)"])
    write_columns(tmp_path, time, data["i(vibp)"], data["i(vilp)"], ready, data["v(xdut.xanalog.n1)"],
                  data["v(xdut.xanalog.vcm)"])
    with pytest.raises(MeasurementError):
        post.rewake(tmp_path)


def test_rewake_reads_outputs_while_the_supply_is_away(tmp_path):
    write_rewake(tmp_path, leak_at=55e-6, leak=7e-9)
    named = dict(post.rewake(tmp_path))
    assert named["iout_absent_na"] == pytest.approx(7, rel=0.02)
    assert named["iout_early_na"] < 1e-3


def test_rewake_reads_outputs_before_the_new_ready(tmp_path):
    write_rewake(tmp_path, leak_at=75e-6, leak=4e-9)
    named = dict(post.rewake(tmp_path))
    assert named["iout_early_na"] == pytest.approx(4, rel=0.02)
    assert named["iout_absent_na"] < 1e-3


def test_rewake_without_a_fall_of_ready_fails(tmp_path):
    write_rewake(tmp_path, fall_at=95e-6, ready_at=90e-6)
    with pytest.raises(MeasurementError):
        post.rewake(tmp_path)


def test_rewake_with_ready_back_before_the_supply_fails(tmp_path):
    write_rewake(tmp_path, ready_at=55e-6)
    with pytest.raises(MeasurementError):
        post.rewake(tmp_path)


def test_rewake_with_swapped_loss_and_return_fails(tmp_path):
    write_rewake(tmp_path)
    (tmp_path / "run.log").write_text("pilot_hz = 100000\nloss_s = 62e-6\nrelease_s = 40e-6\nvddd_v = 1.2\n")
    with pytest.raises(MeasurementError):
        post.rewake(tmp_path)
