import numpy as np
import pytest
from scipy import signal

from ammof_meas import post
from ammof_meas.wrdata import MeasurementError


def biquad(frequency, f0, quality, gain):
    w0 = 2 * np.pi * f0
    _, response = signal.freqresp(signal.lti([gain * w0 / quality, 0], [1, w0 / quality, w0 ** 2]),
                                  2 * np.pi * np.asarray(frequency))
    return response


def write_ac(path, f0, quality, gain, start=15e3, stop=700e3):
    frequency = np.logspace(np.log10(start), np.log10(stop), 400)
    response = biquad(frequency, f0, quality, gain)
    rows = [" frequency i(vibp) i(vibp)"]
    rows += [f" {f:.9e} {r.real:.9e} {r.imag:.9e}" for f, r in zip(frequency, response)]
    path.write_text("\n".join(rows) + "\n")


def write_lp(path, gain, offset):
    sweep = np.arange(41) * 0.5e-6
    rows = [" i-sweep i(vilp)"] + [f" {i:.9e} {offset + gain * i:.9e}" for i in sweep]
    path.write_text("\n".join(rows) + "\n")


def write_tone(path, frequency, amplitude, stop, dc=2e-6):
    time = np.linspace(0, stop, 20001)
    current = dc + amplitude * np.sin(2 * np.pi * frequency * time)
    rows = [" time i(vibp)"] + [f" {t:.9e} {c:.9e}" for t, c in zip(time, current)]
    path.write_text("\n".join(rows) + "\n")


def transfer_folder(folder, lp_gains=(0.2, 0.1414, 0.0471), bp_gain=0.2, low_gain=0.15):
    (folder / "run.log").write_text("lp_pedestal_a = 3e-6\n")
    for code, lp_gain in zip(post.Q_CODES, lp_gains):
        write_lp(folder / f"lp_q{code}.txt", lp_gain, 3e-6 + 5e-9)
        for current in post.TRANSFER_CURRENTS_UA:
            write_ac(folder / f"bp_q{code}_i{current}.txt", 100e3, 1.0, low_gain if current == 1 else bp_gain)


def test_transfer_known_answer(tmp_path):
    transfer_folder(tmp_path)
    figures = dict(post.transfer(tmp_path))
    assert figures["lp_gain_0707"] == pytest.approx(0.2, rel=1e-3)
    assert figures["lp_gain_3"] == pytest.approx(0.0471, rel=1e-3)
    assert figures["lp_ua_1"] == pytest.approx(3.005 + 10 * 0.1414, rel=1e-3)
    assert figures["lp_offset_na_0707"] == pytest.approx(5, abs=0.01)
    assert figures["f0_khz_1"] == pytest.approx(100, rel=2e-3)
    assert figures["bp_gain_10ua_3"] == pytest.approx(0.2, rel=2e-3)
    assert figures["bp_gain_1ua_3"] == pytest.approx(0.15, rel=2e-3)


def test_transfer_negative_offset_keeps_its_sign(tmp_path):
    transfer_folder(tmp_path)
    write_lp(tmp_path / "lp_q1.txt", 0.1414, 3e-6 - 12e-9)
    assert dict(post.transfer(tmp_path))["lp_offset_na_1"] == pytest.approx(-12, abs=0.01)


def test_transfer_without_its_pedestal_fails(tmp_path):
    transfer_folder(tmp_path)
    (tmp_path / "run.log").write_text("lp_pedestal_a = three\n")
    with pytest.raises(MeasurementError):
        post.transfer(tmp_path)
    (tmp_path / "run.log").unlink()
    with pytest.raises(MeasurementError):
        post.transfer(tmp_path)


def test_transfer_missing_current_fails(tmp_path):
    transfer_folder(tmp_path)
    (tmp_path / "bp_q3_i14.txt").unlink()
    with pytest.raises(MeasurementError):
        post.transfer(tmp_path)


def test_transfer_short_sweep_fails(tmp_path):
    transfer_folder(tmp_path)
    rows = [" i-sweep i(vilp)"] + [f" {i * 1e-6:.9e} {1e-6 + 0.2e-6 * i:.9e}" for i in range(9)]
    (tmp_path / "lp_q0707.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasurementError):
        post.transfer(tmp_path)


def pilot_folder(folder, transient_gain=0.18, shift=1.0):
    log = []
    for f0_code in post.F0_CODES:
        f0 = float(f0_code) * 1e3
        for code, quality in zip(post.Q_CODES, (0.707, 1.0, 3.0)):
            write_ac(folder / f"ac10_f{f0_code}_q{code}.txt", f0, quality, 0.2)
            write_ac(folder / f"ac1_f{f0_code}_q{code}.txt", f0, quality, 0.19)
            start = 2 / f0
            write_tone(folder / f"pilot_f{f0_code}_q{code}.txt", f0, transient_gain * 0.2e-6, start + 5 / f0)
            log += [f"pilot_hz_f{f0_code}_q{code} = {f0 * shift:.6g}", f"start_s_f{f0_code}_q{code} = {start:.6g}"]
    (folder / "run.log").write_text("\n".join(log) + "\n")


def test_pilot_known_answer(tmp_path):
    pilot_folder(tmp_path)
    figures = dict(post.pilot(tmp_path))
    assert figures["f0_khz_200_3"] == pytest.approx(200, rel=2e-3)
    assert figures["pilot_gain_50_0707"] == pytest.approx(0.18, rel=2e-3)
    assert figures["ac_gain_1ua_100_1"] == pytest.approx(0.19, rel=2e-3)
    assert figures["ac_gain_10ua_200_3"] == pytest.approx(0.2, rel=2e-3)
    assert figures["pilot_ratio_100_3"] == pytest.approx(0.9, rel=3e-3)


def test_pilot_off_f0_fails(tmp_path):
    pilot_folder(tmp_path, shift=1.02)
    with pytest.raises(MeasurementError):
        post.pilot(tmp_path)


def test_pilot_missing_log_line_fails(tmp_path):
    pilot_folder(tmp_path)
    log = tmp_path / "run.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if "start_s_f200_q3" not in line))
    with pytest.raises(MeasurementError):
        post.pilot(tmp_path)


def test_pilot_garbled_wave_fails(tmp_path):
    pilot_folder(tmp_path)
    (tmp_path / "pilot_f100_q1.txt").write_text(" time i(vibp)\n 0 1e-6\n 1e-6 nonsense\n 2e-6 1e-6\n")
    with pytest.raises(MeasurementError):
        post.pilot(tmp_path)


def test_gain_outside_sweep_fails():
    frequency = np.logspace(4, 6, 50)
    with pytest.raises(MeasurementError):
        post.gain_at(frequency, biquad(frequency, 1e5, 1, 0.2), 2e6)


def pilot_ipd_folder(folder, low_gain=0.2):
    for f0_code, f0 in (("50", 50e3), ("100", 100e3), ("200", 200e3)):
        for current in post.TRANSFER_CURRENTS_UA:
            gain = low_gain if current == 1 else 0.2
            write_ac(folder / f"bp_f{f0_code}_i{current}.txt", f0, 3.0, gain)


def test_pilot_ipd_known_answer(tmp_path):
    pilot_ipd_folder(tmp_path, low_gain=0.1)
    figures = dict(post.pilot_ipd(tmp_path))
    assert figures["f0_khz_200"] == pytest.approx(200, rel=2e-3)
    assert figures["gain_ratio_1ua_200"] == pytest.approx(0.5, rel=2e-3)
    assert figures["gain_ratio_20ua_50"] == pytest.approx(1.0, rel=2e-3)


def test_pilot_ipd_missing_current_fails(tmp_path):
    pilot_ipd_folder(tmp_path)
    (tmp_path / "bp_f100_i7.txt").unlink()
    with pytest.raises(MeasurementError):
        post.pilot_ipd(tmp_path)
