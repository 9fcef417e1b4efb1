import numpy as np
import pytest

from ammof_meas import records
from ammof_meas.wrdata import MeasurementError


def test_attenuation_of_a_known_biquad():
    frequency = np.logspace(2, 8, 601)
    ratio = frequency / 1e5
    response = 1j * ratio / (1 - ratio ** 2 + 1j * ratio)
    values = records.attenuation_db(frequency, 3 * response, [1e3, 1e5, 1e7])
    assert values[0] == pytest.approx(-40, abs=0.01)
    assert values[1] == pytest.approx(0, abs=0.01)
    assert values[2] == pytest.approx(-40, abs=0.01)


def test_attenuation_outside_sweep_or_garbled_fails():
    frequency = np.logspace(2, 6, 41)
    with pytest.raises(MeasurementError):
        records.attenuation_db(frequency, np.ones(41), [1e7])
    with pytest.raises(MeasurementError):
        records.attenuation_db(frequency[::-1], np.ones(41), [1e3])
    with pytest.raises(MeasurementError):
        records.attenuation_db(frequency, np.ones(40), [1e3])


def second_order_step(time, start, low, high, zeta, omega):
    t = np.clip(time - start, 0, None)
    damped = omega * np.sqrt(1 - zeta ** 2)
    shape = 1 - np.exp(-zeta * omega * t) * (np.cos(damped * t) + zeta * omega / damped * np.sin(damped * t))
    return low + (high - low) * shape


@pytest.mark.parametrize("low, high", [(1e-6, 5e-6), (5e-6, 1e-6)])
def test_step_metrics_of_a_known_second_order_step(low, high):
    time = np.linspace(0, 400e-6, 40001)
    zeta, omega = 0.5, 2 * np.pi * 100e3
    output = second_order_step(time, 20e-6, low, high, zeta, omega)
    initial, final, overshoot, settle5, settle1 = records.step_metrics(time, output, 20e-6, 400e-6)
    assert initial == pytest.approx(low, rel=1e-6)
    assert final == pytest.approx(high, rel=1e-6)
    assert overshoot == pytest.approx(100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2)), rel=0.01)
    # the envelope exp(-zeta omega t) / sqrt(1 - zeta^2) bounds the last crossing of each band
    assert settle5 <= np.log(0.05 * np.sqrt(1 - zeta ** 2)) / (-zeta * omega)
    assert settle5 > 0.5 * np.log(0.05 * np.sqrt(1 - zeta ** 2)) / (-zeta * omega)
    assert settle1 > settle5


def test_step_metrics_without_a_step_or_unsettled_fails():
    time = np.linspace(0, 100e-6, 1001)
    with pytest.raises(MeasurementError):
        records.step_metrics(time, np.full_like(time, 1e-6), 20e-6, 100e-6)
    ramp = np.where(time > 20e-6, 1e-6 + (time - 20e-6) * 0.1, 1e-6)
    with pytest.raises(MeasurementError):
        records.step_metrics(time, ramp, 20e-6, 100e-6)
    with pytest.raises(MeasurementError):
        records.step_metrics(time, np.full_like(time, 1e-6), 0, 100e-6)


def test_sections_are_replaced_or_appended():
    text = "# Records\n\nIntro.\n\n## A\n\nold a\n\n## B\n\nold b\n"
    text = records.replace_section(text, "A", ["new a"])
    assert "old a" not in text and "new a" in text and "old b" in text
    assert text.index("## A") < text.index("## B")
    text = records.replace_section(text, "C", ["c"])
    assert text.rstrip().endswith("## C\n\nc")
    assert records.replace_section(text, "B", ["b2"]).count("## B") == 1
