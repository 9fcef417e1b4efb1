"""Model records too long for CI: python3 -m ammof_meas.records {thd,selectivity,lpstep} --run DIR --record FILE."""
import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import model, signals
from .wrdata import MeasurementError, column, read

PHOTO_CURRENT = 10e-6
PILOT_SHARES = (0.05, 0.1, 0.2, 0.3, 0.4)
SELECTIVITY_POINTS = (100.0, 1e3, 1e4, 1e6, 1e7, 1e8)
STEP_LOW, STEP_HIGH = 1e-6, 20e-6
STEP_UP_S, STEP_DOWN_S, STEP_END_S = 20e-6, 420e-6, 820e-6
TITLES = {"thd": "Band-pass THD against pilot amplitude",
          "selectivity": "Band-pass selectivity from 100 Hz to 100 MHz",
          "lpstep": "Low-pass step response from 1 to 20 uA"}


# FIGURES

def attenuation_db(frequency, response, points):
    """Gain at each point in dB below the peak, interpolated in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if frequency.ndim != 1 or frequency.size < 4 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency scale is not strictly increasing")
    if magnitude.shape != frequency.shape or not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0):
        raise MeasurementError("response does not match the frequency scale")
    if min(points) < frequency[0] or max(points) > frequency[-1]:
        raise MeasurementError("a point lies outside the sweep")
    decibel = 20 * np.log10(magnitude / np.max(magnitude))
    return [float(np.interp(np.log(point), np.log(frequency), decibel)) for point in points]


def step_metrics(time, signal, start, stop):
    """Initial and final level, overshoot in % of the step, and 5 % and 1 % settling times after start."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    before = (time < start) & (time >= start - 2e-6)
    after = (time > start) & (time <= stop)
    tail = (time > stop - 0.05 * (stop - start)) & (time <= stop)
    if np.count_nonzero(before) < 2 or np.count_nonzero(tail) < 2 or np.count_nonzero(after) < 10:
        raise MeasurementError("the run does not cover the step and its settled end")
    initial, final = float(np.mean(signal[before])), float(np.mean(signal[tail]))
    step = final - initial
    if abs(step) <= 1e-3 * max(abs(initial), abs(final)):
        raise MeasurementError("no step in the output")
    if np.ptp(signal[tail]) > 0.01 * abs(step):
        raise MeasurementError("the output is still moving at the end of the window")
    excursion = (signal[after] - final) / step
    overshoot = max(0.0, 100 * float(np.max(excursion)))
    times = time[after]
    settle = []
    for tolerance in (0.05, 0.01):
        outside = np.nonzero(np.abs(excursion) > tolerance)[0]
        settle.append(0.0 if not len(outside) else float(times[outside[-1] + 1] - start))
    return initial, final, overshoot, settle[0], settle[1]


def hertz(frequency):
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz"), (1, "Hz")):
        if frequency >= scale:
            return f"{frequency / scale:g} {unit}"
    return f"{frequency:g} Hz"


# RUNS

def record_deck(parameters, osdi, analysis, writes, sources, ipd_dc=PHOTO_CURRENT):
    """A model deck for records: the photodiode as in the benches, outputs into plain sources."""
    return model.model_deck(parameters, None, osdi, analysis, writes, ipd_dc, sources, loads=False)


def run_thd(codes, osdi, folder):
    parameters = {"t": codes["0110"]}
    model.run_ngspice(record_deck(parameters, osdi, "ac dec 200 30k 300k", ["wrdata ac_t.txt i(vibp_t)"], None),
                      folder, "thd_ac")
    data = read(folder / "ac_t.txt")
    f0, quality = signals.bandpass_f0_q(column(data, "frequency"), column(data, "i(vibp_t)"))

    period = 1 / f0
    start = 30 * period
    by_share = {f"s{index}": codes["0110"] for index in range(len(PILOT_SHARES))}
    sources = {f"s{index}": f"bpil_s{index} cath_s{index} pa_s{index} i = {share * PHOTO_CURRENT:g}*sin(2*pi*{f0:.9g}*time)"
               for index, share in enumerate(PILOT_SHARES)}
    writes = ["wrdata thd.txt " + " ".join(f"i(vibp_s{index})" for index in range(len(PILOT_SHARES)))]
    analysis = f"tran {period / 400:.6g} {start + 10 * period:.9g} 0 {period / 400:.6g}"
    model.run_ngspice(record_deck(by_share, osdi, analysis, writes, sources), folder, "thd")
    data = read(folder / "thd.txt")
    rows = []
    for index, share in enumerate(PILOT_SHARES):
        output = column(data, f"i(vibp_s{index})")
        rows.append((share, signals.thd_percent(column(data, "time"), output, f0, start, periods=10)))
    lines = [f"The pilot is at the model's own band-pass peak of the 100 kHz and Q = 3 codes ({f0 / 1e3:.2f} kHz, "
             f"Q = {quality:.2f}), on 10 uA, and THD is read over ten periods after thirty.", "",
             "| Pilot, % of 10 uA | THD, % |", "|---|---|"]
    lines += [f"| {100 * share:g} | {value:.3g} |" for share, value in rows]
    return lines


def run_selectivity(codes, osdi, folder):
    chosen = {f"{f0}{q}": codes[f"{f0}{q}"] for f0 in ("00", "01", "10") for q in ("00", "01", "10")}
    writes = [f"wrdata sel_{code}.txt i(vibp_{code})" for code in chosen]
    model.run_ngspice(record_deck(chosen, osdi, "ac dec 50 100 100meg", writes, None), folder, "selectivity")
    header = " | ".join(hertz(point) for point in SELECTIVITY_POINTS)
    lines = ["Each figure is the band-pass gain in dB below its own peak. The excess is the largest of the model's "
             "response over the ideal biquad of its own f0 and Q above 2 f0.", "",
             f"| F0, Q code | f0, kHz | Q | {header} | excess above 2 f0, dB |",
             "|---" * (len(SELECTIVITY_POINTS) + 4) + "|"]
    for code in chosen:
        data = read(folder / f"sel_{code}.txt")
        frequency, response = column(data, "frequency"), column(data, f"i(vibp_{code})")
        f0, quality = signals.bandpass_f0_q(frequency, response)
        values = attenuation_db(frequency, response, SELECTIVITY_POINTS)
        excess = signals.stopband_excess_db(frequency, response, f0, quality)
        cells = " | ".join(f"{value:.1f}" for value in values)
        lines.append(f"| {code[:2]}, {code[2:]} | {f0 / 1e3:.2f} | {quality:.3f} | {cells} | {excess:.2f} |")
    return lines


def run_lpstep(codes, osdi, folder):
    chosen = {f"01{q}": codes[f"01{q}"] for q in ("00", "01", "10")}
    edge = 100e-9
    waveform = (f"pwl(0 {STEP_LOW:g} {STEP_UP_S:g} {STEP_LOW:g} {STEP_UP_S + edge:g} {STEP_HIGH:g} "
                f"{STEP_DOWN_S:g} {STEP_HIGH:g} {STEP_DOWN_S + edge:g} {STEP_LOW:g})")
    parameters = {}
    sources = {}
    for code, values in chosen.items():
        parameters[code] = values
        sources[code] = f"istep_{code} cath_{code} pa_{code} dc 0 {waveform}"
    writes = ["wrdata lpstep.txt " + " ".join(f"i(vilp_{code})" for code in chosen)]
    deck = record_deck(parameters, osdi, f"tran 50n {STEP_END_S:g} 0 50n", writes, sources, ipd_dc=0)
    model.run_ngspice(deck, folder, "lpstep")
    data = read(folder / "lpstep.txt")
    time = column(data, "time")
    lines = ["The photodiode current steps between 1 and 20 uA in 100 ns on the 100 kHz code. Levels are at the "
             "pin, overshoot is a share of the step, and settling runs from the edge.", "",
             "| Q code | Step | From, uA | To, uA | Overshoot, % | Within 5 %, us | Within 1 %, us |",
             "|---|---|---|---|---|---|---|"]
    for code in chosen:
        output = column(data, f"i(vilp_{code})")
        for name, start, stop in (("up", STEP_UP_S, STEP_DOWN_S), ("down", STEP_DOWN_S, STEP_END_S)):
            initial, final, overshoot, settle5, settle1 = step_metrics(time, output, start, stop)
            lines.append(f"| {code[2:]} | {name} | {initial * 1e6:.3f} | {final * 1e6:.3f} | {overshoot:.2f} | "
                         f"{settle5 * 1e6:.1f} | {settle1 * 1e6:.1f} |")
    return lines


RECORDS = {"thd": run_thd, "selectivity": run_selectivity, "lpstep": run_lpstep}


# RECORD FILE

def replace_section(text, title, body):
    """The record text with the section under '## title' replaced, or appended."""
    section = f"## {title}\n\n" + "\n".join(body).rstrip() + "\n"
    pattern = re.compile(rf"^## {re.escape(title)}\n.*?(?=^## |\Z)", re.MULTILINE | re.DOTALL)
    if pattern.search(text):
        return pattern.sub(lambda _: section + "\n", text).rstrip() + "\n"
    return text.rstrip() + "\n\n" + section


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    if head.returncode != 0:
        return "an unknown commit"
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m ammof_meas.records")
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("--run", required=True, help="folder of one model command run")
    parser.add_argument("--record-file", default="doc/model_records.md")
    parser.add_argument("--out", default="build/records")
    arguments = parser.parse_args(argv[1:])

    run = Path(arguments.run)
    folder = Path(arguments.out).resolve() / arguments.record
    source = f"Run at commit {commit()} with the parameters of the model command run in {run}"
    status = 0
    try:
        saved = json.loads((run / "model_parameters.json").read_text())
        codes = saved["codes"]
        source += f" (corner {saved['corner']})."
        if not model.OSDI.is_file():
            raise MeasurementError(f"{model.OSDI} is missing; run make model")
        body = [source, ""] + RECORDS[arguments.record](codes, model.OSDI, folder)
    except (MeasurementError, OSError, KeyError, ValueError) as error:
        body = [source + ".", "", f"The record failed: {error}"]
        status = 1
    path = Path(arguments.record_file)
    text = path.read_text() if path.is_file() else ""
    path.write_text(replace_section(text, TITLES[arguments.record], body))
    print("\n".join(body))
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
