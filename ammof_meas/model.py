"""The model command: block benches, the Verilog-A model over the code grid, and the transistor ac bench."""
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import signals
from .wrdata import MeasurementError, column, read

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "ammof_filter.osdi"
BLOCK_BENCHES = ("cnode", "ota", "mocca_k", "loop", "front", "outmirror")

# Codes as the sequencer decodes them: F0 1x and Q 1x drive the same lines.
F0_OF_CODE = {"00": "50", "01": "100", "10": "200", "11": "200"}
Q_OF_CODE = {"00": "0707", "01": "1", "10": "3", "11": "3"}
CODES = [(f0, q) for f0 in F0_OF_CODE for q in Q_OF_CODE]
FREQUENCY = {"50": 50e3, "100": 100e3, "200": 200e3}
MIRROR_TEST_CURRENT = 0.3e-6    # outmirror bench input at its poles
OTA1_SWING = 0.018              # ota bench input for gm1_18mv_ratio
OTA2_CURRENT = 480e-9           # ota bench output for gm2_480_ratio
FRONT_TEST_CURRENT = 10e-6      # front bench point of ratio_10

_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|failed!|"
                    r"unable to open|cannot open|no such vector|undefined parameter|transient op started",
                    re.IGNORECASE | re.MULTILINE)
_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
_MARKER = re.compile(r"^\s*Q code (\w+)\s*$")


class SimulationError(MeasurementError):
    """An ngspice run that failed or printed an error."""


# LOGS

def log_errors(text):
    """Lines of an ngspice log that void its results, the transient fallback of an operating point among them."""
    return [match.group(0).strip() for match in re.finditer(r"^.*$", text, re.MULTILINE)
            if _ERROR.search(match.group(0))]


def read_figures(text):
    """{(code, name): value} from 'name = number' lines; code is the last 'Q code X' line above, or None."""
    figures, code = {}, None
    for line in text.splitlines():
        marker = _MARKER.match(line)
        if marker:
            code = marker.group(1)
            continue
        match = _FIGURE.match(line)
        if match:
            try:
                figures[(code, match.group(1))] = float(match.group(2))
            except ValueError:
                figures[(code, match.group(1))] = math.nan
    return figures


def figure(figures, name, code=None):
    if (code, name) not in figures:
        where = f" at Q code {code}" if code else ""
        raise MeasurementError(f"no figure {name}{where}")
    value = figures[(code, name)]
    if not math.isfinite(value):
        raise MeasurementError(f"figure {name} is not a finite number")
    return value


# EXTRACTION

def lag_time(lag_mrad, frequency):
    """Time constant of the first-order pole with this lag at this frequency; negative for a lead."""
    return math.tan(lag_mrad / 1000) / (2 * math.pi * frequency)


def pole_magnitude(tau, frequency):
    """Magnitude of the model's pole (tau > 0) or zero (tau < 0) at this frequency."""
    factor = math.hypot(1, 2 * math.pi * frequency * tau)
    return 1 / factor if tau > 0 else factor


def pair_limit_from_swing(ratio, gm, swing):
    """tanh limit current of a pair whose slope at this input swing is ratio times its slope at zero."""
    if not 0 < ratio < 1:
        raise MeasurementError(f"slope ratio {ratio} at {swing} V is not between 0 and 1")
    return gm * swing / math.atanh(math.sqrt(1 - ratio))


def pair_limit_from_current(ratio, current):
    """tanh limit current of a pair whose slope at this output current is ratio times its slope at zero."""
    if not 0 < ratio < 1:
        raise MeasurementError(f"slope ratio {ratio} at {current} A is not between 0 and 1")
    return current / math.sqrt(1 - ratio)


def node_elements(c_pf, g_ns, g0_ns, frequency):
    """(shunt conductance, capacitance, series resistance) that give a node's admittance at DC and at frequency.

    The conductance that the node gains between DC and frequency is taken as a resistance in series with its
    capacitance. Where it loses conductance instead, the shunt takes the value at frequency.
    """
    omega = 2 * math.pi * frequency
    if c_pf <= 0:
        raise MeasurementError(f"node capacitance {c_pf} pF is not positive")
    susceptance, conductance, conductance0 = omega * c_pf * 1e-12, g_ns * 1e-9, g0_ns * 1e-9
    if conductance0 < 0 or conductance < 0:
        raise MeasurementError("node conductance is negative")
    if conductance < conductance0:
        return conductance, c_pf * 1e-12, 1.0
    series = complex(conductance - conductance0, susceptance)
    impedance = 1 / series
    return conductance0, -1 / (omega * impedance.imag), max(impedance.real, 1.0)


def block_parameters(benches):
    """Model parameters per (f0 code, Q code) of the lines, from each block bench's figures."""
    ota, mocca, loop, cnode = benches["ota"], benches["mocca_k"], benches["loop"], benches["cnode"]
    front, mirror = benches["front"], benches["outmirror"]

    def lag(name, f0):
        suffix = "" if f0 == "100" else f"_{f0}k"
        return figure(ota, f"{name}{suffix}_mrad")

    gm1 = figure(ota, "gm1_us") * 1e-6
    gm2 = figure(ota, "gm2_us") * 1e-6
    gain_inc, ratio_10 = figure(front, "gain_inc"), figure(front, "ratio_10")
    common = {
        "front_gain": gain_inc / 50,
        "front_offset": (ratio_10 - gain_inc) * FRONT_TEST_CURRENT / 50,
        "gm1": gm1,
        "gm1x": figure(ota, "gm1x_us") * 1e-6,
        "gm1b": figure(ota, "gm1b_us") * 1e-6,
        "ilim1": pair_limit_from_swing(figure(ota, "gm1_18mv_ratio"), gm1, OTA1_SWING),
        "gm2": gm2,
        "gm2l": figure(ota, "gm2l_us") * 1e-6,
        "ilim2": pair_limit_from_current(figure(ota, "gm2_480_ratio"), OTA2_CURRENT),
        "lp_gain": figure(mirror, "ratio_03"),
        "lp_offset": figure(mirror, "lp_offset_out_ua") * 1e-6,
        "lp_charge": MIRROR_TEST_CURRENT / (2 * math.pi * figure(mirror, "lp_pole_khz") * 1e3),
        "bp_gain": figure(mirror, "bp_ratio_03"),
        "bp_offset": figure(mirror, "bp_offset_out_ua") * 1e-6,
        "bp_charge": MIRROR_TEST_CURRENT / (2 * math.pi * figure(mirror, "bp_pole_khz") * 1e3),
    }
    if common["lp_offset"] <= 0 or common["bp_offset"] <= 0:
        raise MeasurementError("an output offset is not positive")

    parameters = {}
    for f0 in FREQUENCY:
        frequency = FREQUENCY[f0]
        taus = {"tau1": lag_time(lag("lag1_n2", f0), frequency),
                "tau1x": lag_time(lag("lag1_x", f0), frequency),
                "tau1b": lag_time(lag("lag1_bpo", f0), frequency),
                "tau2": lag_time(lag("lag2_n1", f0), frequency),
                "tau2l": lag_time(lag("lag2_lpo", f0), frequency)}
        for q in ("0707", "1", "3"):
            # MO-CCCA alone: the loop without OTA1's X copy, which the model carries apart
            phase = figure(loop, f"lone_ph_{f0}k_mrad", q) / 1000 + lag("lag1_x", f0) / 1000
            tauk = -math.tan(phase) / (2 * math.pi * frequency)
            magnitude = 1 + figure(loop, f"lone_mag_{f0}k_pct", q) / 100
            k = figure(mocca, "k", q) * magnitude / (pole_magnitude(taus["tau1x"], frequency)
                                                    * pole_magnitude(tauk, frequency))
            g1, c1, r1 = node_elements(figure(cnode, f"c_n1_{f0}k_pf", q), figure(cnode, f"g_n1_{f0}k_ns", q),
                                       figure(cnode, f"g0_n1_{f0}k_ns", q), frequency)
            g2, c2, r2 = node_elements(figure(cnode, f"c_n2_{f0}k_pf", q), figure(cnode, f"g_n2_{f0}k_ns", q),
                                       figure(cnode, f"g0_n2_{f0}k_ns", q), frequency)
            parameters[(f0, q)] = dict(common, **taus, k=k, tauk=tauk, g1=g1, c1=c1, r1=r1, g2=g2, c2=c2, r2=r2)
    return parameters


def f0_errors(transistor_folder, model_folder):
    """Per code: (transistor f0, Q, model f0, Q, f0 error in %), from the two sets of ac files."""
    results = {}
    for f0_code, q_code in CODES:
        tr = read(Path(transistor_folder) / f"ac_f{F0_OF_CODE[f0_code]}_q{Q_OF_CODE[q_code]}.txt")
        mo = read(Path(model_folder) / f"model_f{f0_code}_q{q_code}.txt")
        f0_tr, q_tr = signals.bandpass_f0_q(column(tr, "frequency"), column(tr, "i(vibp)"))
        name = f"i(vibp_{f0_code}{q_code})"
        f0_mo, q_mo = signals.bandpass_f0_q(column(mo, "frequency"), column(mo, name))
        results[(f0_code, q_code)] = (f0_tr, q_tr, f0_mo, q_mo, 100 * (f0_mo / f0_tr - 1))
    return results


# DECKS

def bench_deck(path, header, netlist):
    """A block bench deck with the corner's header and the cells of this run, as signoff would give it."""
    lines = Path(path).read_text().replace("$ROOT", str(ROOT)).splitlines()
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *lines[1:]]) + "\n"


def instance_line(name, nodes, parameters):
    words = [f"{key}={value:.9g}" for key, value in sorted(parameters.items())]
    rows = [f"{name} {nodes} ammof_filter_model"]
    rows += ["+ " + " ".join(words[start:start + 6]) for start in range(0, len(words), 6)]
    return "\n".join(rows)


def fixture_lines(suffix, model_line, loads=True):
    """The ac bench's photodiode and next-stage loads around one model instance; without loads, plain sources."""
    s = suffix
    lines = f"""vcath{s} cath{s} 0 3.3
ipdc{s} cath{s} pa{s} dc {{ipd_dc}} ac 1
cpj{s} pa{s} cath{s} 5p
rpsh{s} pa{s} cath{s} 100meg
rps{s} pa{s} ipd{s} 50
{model_line}
"""
    if loads:
        return lines + f"""xplp{s} lpl{s} lpl{s} host host sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vilp{s} lpl{s} ilp{s} 0
xpbp{s} bpl{s} bpl{s} host host sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vibp{s} bpl{s} ibp{s} 0
"""
    return lines + f"vilp{s} host ilp{s} 0\nvibp{s} host ibp{s} 0\n"


def model_deck(parameters, header, osdi, analysis, writes, ipd_dc=10e-6, sources=None, loads=True):
    """One deck with a model instance for each entry of parameters {suffix: {name: value}}."""
    parts = ["Ammof filter model", ".control", f"pre_osdi {osdi}", ".endc"]
    parts += [f'.include "{header}"'] if header else []
    parts += [f".param ipd_dc={ipd_dc:g}", ".model ammof_filter_model ammof_filter", "vhost host 0 3.3"]
    for suffix, values in parameters.items():
        parts.append(f"* INSTANCE {suffix}")
        parts.append(fixture_lines(f"_{suffix}", instance_line(f"nfilter_{suffix}", f"ipd_{suffix} ilp_{suffix} "
                                                                f"ibp_{suffix} 0", values), loads))
        if sources and suffix in sources:
            parts.append(sources[suffix])
    parts += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              analysis, *writes, ".endc", ".end"]
    return "\n".join(parts) + "\n"


def run_ngspice(deck, folder, name):
    """Run one deck in its own folder; the log's text, or SimulationError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    # ngspice's notes go to stderr and can land inside a printed figure's line, so the two streams are
    # kept apart: figures come from stdout, and both are searched for errors.
    with open(folder / f"{name}.log", "w") as log, open(folder / f"{name}.err", "w") as err:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=err,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
    text = (folder / f"{name}.log").read_text(errors="replace")
    errors = log_errors(text + "\n" + (folder / f"{name}.err").read_text(errors="replace"))
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit code {done.returncode}"
        raise SimulationError(f"{folder / name}.log and .err: {reason}")
    return text


# COMMAND

def main():
    started = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"model: {missing} is not set", file=sys.stderr)
        return 2
    if not OSDI.is_file():
        print(f"model: {OSDI} is missing; run make model", file=sys.stderr)
        return 1

    try:
        # block benches and the transistor ac bench, two ngspice runs at a time
        jobs = {name: ROOT / "bench" / f"{name}.sp" for name in ("ac", *BLOCK_BENCHES)}
        with ThreadPoolExecutor(max_workers=2) as pool:
            futures = {name: pool.submit(run_ngspice, bench_deck(path, header, netlist), folder / name, "run")
                       for name, path in jobs.items()}
            logs = {name: future.result() for name, future in futures.items()}
        benches = {name: read_figures(logs[name]) for name in BLOCK_BENCHES}
        parameters = block_parameters(benches)

        by_code = {f"{f0}{q}": parameters[(F0_OF_CODE[f0], Q_OF_CODE[q])] for f0, q in CODES}
        (folder / "model_parameters.json").write_text(json.dumps(
            {"corner": os.environ.get("SIGNOFF_CORNER", ""), "codes": by_code}, indent=1, sort_keys=True))
        writes = [f"wrdata model_f{f0}_q{q}.txt i(vibp_{f0}{q})" for f0, q in CODES]
        run_ngspice(model_deck(by_code, header, OSDI, "ac dec 40 3k 3meg", writes), folder / "model", "model")
        errors = f0_errors(folder / "ac", folder / "model")
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    worst = max(abs(result[4]) for result in errors.values())
    print(f"f0_err_pct = {worst:.6g}")
    for (f0, q), (f0_tr, q_tr, f0_mo, q_mo, error) in errors.items():
        print(f"f0_err_f{f0}_q{q}_pct = {error:.6g}")
        print(f"f0_tr_f{f0}_q{q}_khz = {f0_tr / 1e3:.6g}")
        print(f"f0_model_f{f0}_q{q}_khz = {f0_mo / 1e3:.6g}")
        print(f"q_tr_f{f0}_q{q} = {q_tr:.6g}")
        print(f"q_model_f{f0}_q{q} = {q_mo:.6g}")
    print(f"model_run_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
