import cmath
import math

import numpy as np
import pytest
from scipy import signal

from ammof_meas import model
from ammof_meas.wrdata import MeasurementError


def test_log_errors_find_failures_and_the_transient_fallback():
    text = "\n".join([
        "Note: Starting dynamic gmin stepping",
        "Warning: Dynamic gmin stepping failed",
        "k = 0.98",
        "Error: measure  f3  when(WHEN) : out of interval",
        " meas ac f3 when h=1e-09 failed!",
        "Note: Transient op started",
        "doAnalyses: TRAN:  Timestep too small; trouble with node x",
    ])
    found = model.log_errors(text)
    assert len(found) == 4
    assert model.log_errors("Warning: Dynamic gmin stepping failed\nk = 1\n") == []


def test_figures_follow_the_q_code_markers():
    text = "gm1_us = 4.5\nQ code 0707\nk = 1.01\nQ code 3\nk = 0.24\nc_n1_100k_pf = 5.4\nnote = text\n"
    figures = model.read_figures(text)
    assert model.figure(figures, "gm1_us") == 4.5
    assert model.figure(figures, "k", "0707") == 1.01
    assert model.figure(figures, "k", "3") == 0.24
    with pytest.raises(MeasurementError):
        model.figure(figures, "k", "1")
    with pytest.raises(MeasurementError):
        model.figure(figures, "note", "3")
    with pytest.raises(MeasurementError):
        model.figure(figures, "k")


def test_lag_time_is_the_pole_of_that_lag():
    tau = model.lag_time(100, 100e3)
    assert -cmath.phase(1 / (1 + 2j * math.pi * 100e3 * tau)) == pytest.approx(0.1, rel=1e-9)
    assert model.lag_time(-100, 100e3) == pytest.approx(-tau)
    assert model.pole_magnitude(tau, 100e3) == pytest.approx(math.cos(0.1))
    assert model.pole_magnitude(-tau, 100e3) == pytest.approx(1 / math.cos(0.1))


def test_pair_limits_of_a_tanh_pair():
    limit, gm = 0.5e-6, 5e-6
    swing = 0.02
    ratio = 1 - math.tanh(gm * swing / limit) ** 2
    assert model.pair_limit_from_swing(ratio, gm, swing) == pytest.approx(limit, rel=1e-9)
    current = 0.4e-6
    ratio = 1 - (current / 1.7e-6) ** 2
    assert model.pair_limit_from_current(ratio, current) == pytest.approx(1.7e-6, rel=1e-9)
    for bad in (0, 1, 1.2, -0.1):
        with pytest.raises(MeasurementError):
            model.pair_limit_from_swing(bad, gm, swing)
        with pytest.raises(MeasurementError):
            model.pair_limit_from_current(bad, current)


def admittance(shunt, capacitance, series, frequency):
    omega = 2 * math.pi * frequency
    return shunt + 1j * omega * capacitance / (1 + 1j * omega * series * capacitance)


def test_node_elements_give_back_a_known_node():
    y = admittance(0.2e-9, 10e-12, 6e3, 100e3)
    y0 = admittance(0.2e-9, 10e-12, 6e3, 10)
    c_pf = 1e12 * y.imag / (2 * math.pi * 100e3)
    shunt, capacitance, series = model.node_elements(c_pf, 1e9 * y.real, 1e9 * y0.real, 100e3)
    assert shunt == pytest.approx(0.2e-9, rel=1e-3)
    assert capacitance == pytest.approx(10e-12, rel=1e-6)
    assert series == pytest.approx(6e3, rel=1e-3)


def test_node_elements_keep_the_conductance_at_f0_where_it_falls():
    shunt, capacitance, series = model.node_elements(5.0, 4.0, 5.0, 100e3)
    assert (shunt, capacitance, series) == pytest.approx((4e-9, 5e-12, 1.0))
    with pytest.raises(MeasurementError):
        model.node_elements(0, 1, 1, 100e3)
    with pytest.raises(MeasurementError):
        model.node_elements(5, -1, 1, 100e3)


def bench_figures(k_scale=1.0, c1_scale=1.0):
    ota = {(None, "gm1_us"): 4.6, (None, "gm1x_us"): 4.6, (None, "gm1b_us"): 4.6, (None, "gm2_us"): 4.5,
           (None, "gm2l_us"): 4.5, (None, "gm1_18mv_ratio"): 0.97, (None, "gm2_480_ratio"): 0.92}
    for name in ("lag1_n2", "lag1_x", "lag1_bpo", "lag2_n1", "lag2_lpo"):
        ota[(None, f"{name}_mrad")] = 20
        ota[(None, f"{name}_50k_mrad")] = 10
        ota[(None, f"{name}_200k_mrad")] = 40
    mocca, loop, cnode = {}, {}, {}
    for code, k in (("0707", 1.0), ("1", 0.707), ("3", 0.236)):
        mocca[(code, "k")] = k * k_scale
        for f0, nominal in (("50", 10), ("100", 5), ("200", 2.5)):
            loop[(code, f"lone_ph_{f0}k_mrad")] = -88 * int(f0) / 100
            loop[(code, f"lone_mag_{f0}k_pct")] = -0.5
            cnode[(code, f"c_n1_{f0}k_pf")] = nominal * c1_scale
            cnode[(code, f"g_n1_{f0}k_ns")] = 3
            cnode[(code, f"g0_n1_{f0}k_ns")] = 3
            cnode[(code, f"c_n2_{f0}k_pf")] = 2 * nominal
            cnode[(code, f"g_n2_{f0}k_ns")] = 0.2
            cnode[(code, f"g0_n2_{f0}k_ns")] = 0.2
    front = {(None, "gain_inc"): 1.0, (None, "ratio_10"): 1.01}
    mirror = {(None, "ratio_03"): 10, (None, "bp_ratio_03"): 10, (None, "lp_offset_out_ua"): 1.0,
              (None, "bp_offset_out_ua"): 2.0, (None, "lp_pole_khz"): 200, (None, "bp_pole_khz"): 2000}
    return {"ota": ota, "mocca_k": mocca, "loop": loop, "cnode": cnode, "front": front, "outmirror": mirror}


def test_block_parameters_of_known_benches():
    parameters = model.block_parameters(bench_figures())
    assert len(parameters) == 9
    one = parameters[("100", "1")]
    assert one["gm1"] == pytest.approx(4.6e-6)
    assert one["c1"] == pytest.approx(5e-12)
    assert one["c2"] == pytest.approx(10e-12)
    assert one["front_gain"] == pytest.approx(0.02)
    assert one["front_offset"] == pytest.approx(0.01 * 10e-6 / 50)
    assert one["lp_charge"] == pytest.approx(0.3e-6 / (2 * math.pi * 200e3))

    # the loop lags 88 mrad at 100 kHz, of which OTA1's X copy takes 20
    assert one["tauk"] == pytest.approx(math.tan(0.068) / (2 * math.pi * 100e3), rel=1e-9)
    assert one["tau1x"] == pytest.approx(math.tan(0.020) / (2 * math.pi * 100e3), rel=1e-9)
    omega = 2 * math.pi * 100e3
    loop = one["gm1x"] * one["k"] / ((1 + 1j * omega * one["tau1x"]) * (1 + 1j * omega * one["tauk"]))
    assert abs(loop) / (4.6e-6 * 0.707) == pytest.approx(0.995, rel=1e-9)
    assert cmath.phase(loop) == pytest.approx(-0.088, rel=1e-9)
    assert parameters[("200", "3")]["tau1"] == pytest.approx(math.tan(0.040) / (4 * math.pi * 100e3))


def test_block_parameters_follow_k_and_c1():
    base = model.block_parameters(bench_figures())
    doubled = model.block_parameters(bench_figures(k_scale=2, c1_scale=2))
    for code in base:
        assert doubled[code]["k"] == pytest.approx(2 * base[code]["k"])
        assert doubled[code]["c1"] == pytest.approx(2 * base[code]["c1"])


def test_block_parameters_missing_figure_fails():
    benches = bench_figures()
    del benches["cnode"][("3", "c_n2_200k_pf")]
    with pytest.raises(MeasurementError):
        model.block_parameters(benches)
    benches = bench_figures()
    benches["outmirror"][(None, "bp_offset_out_ua")] = -2.0
    with pytest.raises(MeasurementError):
        model.block_parameters(benches)


def write_bandpass(path, name, f0, quality):
    frequency = np.logspace(np.log10(3e3), np.log10(3e6), 481)
    w0 = 2 * np.pi * f0
    _, response = signal.freqresp(signal.lti([0.2 * w0 / quality, 0], [1, w0 / quality, w0 ** 2]), 2 * np.pi * frequency)
    rows = [f" frequency {name} {name}"] + [f" {f:.9e} {r.real:.9e} {r.imag:.9e}" for f, r in zip(frequency, response)]
    path.write_text("\n".join(rows) + "\n")


def test_f0_errors_over_the_grid(tmp_path):
    transistor, models = tmp_path / "ac", tmp_path / "model"
    transistor.mkdir()
    models.mkdir()
    for f0 in ("50", "100", "200"):
        for q, quality in (("0707", 0.707), ("1", 1.0), ("3", 3.0)):
            write_bandpass(transistor / f"ac_f{f0}_q{q}.txt", "i(vibp)", float(f0) * 1e3, quality)
    for f0_code, q_code in model.CODES:
        nominal = float(model.F0_OF_CODE[f0_code]) * 1e3
        shift = 1.04 if (f0_code, q_code) == ("11", "01") else 1.0
        write_bandpass(models / f"model_f{f0_code}_q{q_code}.txt", f"i(vibp_{f0_code}{q_code})", nominal * shift, 1.0)
    errors = model.f0_errors(transistor, models)
    assert len(errors) == 16
    assert errors[("11", "01")][4] == pytest.approx(4.0, abs=0.05)
    assert errors[("10", "01")][4] == pytest.approx(0.0, abs=0.05)
    assert errors[("00", "10")][0] == pytest.approx(50e3, rel=0.002)
    assert errors[("00", "10")][1] == pytest.approx(3.0, rel=0.01)
    (models / "model_f01_q00.txt").write_text(" frequency i(vibp_0100)\n 1 nan\n")
    with pytest.raises(MeasurementError):
        model.f0_errors(transistor, models)
    (models / "model_f01_q00.txt").unlink()
    with pytest.raises(MeasurementError):
        model.f0_errors(transistor, models)
