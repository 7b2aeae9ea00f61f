#!/usr/bin/env python3
import json
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, column, envelope, frequency, read_wrdata  # noqa: E402
import frozen_noise  # noqa: E402
import leeson  # noqa: E402
import model_noise  # noqa: E402

# TABLE AXES
VTUNE_FIRST = 0.2
VTUNE_STEP = 0.15
VTUNE_POINTS = 9
BANDS = (0, 1, 2, 3)
# Drive amplitudes, differential peak, each at its own code
AMPLITUDES = {"lo": (0.55, 0), "hi": (1.1, 7)}

# DRIVEN RUNS
STEP = 10e-12                 # fixed transient step of every tank run
SETTLE = 2.5e-9
PERIODS = 8

# OSCILLATING RUNS
# Band, code and tuning voltage, none of them on the table's grid or at its own amplitude
CHECK_POINTS = ((0, 0, 0.425), (0, 7, 0.425), (3, 7, 1.025), (2, 3, 0.275), (1, 0, 1.325))
OSC_STOP = 30e-9
OSC_WINDOW = 14e-9
KICK_CHARGE = 1e-12

DETECTOR_AMPLITUDES = (0.3, 0.5, 0.7, 0.9, 1.1, 1.3)
VB = 1.0
VREF = 1.35
LOGIC_WIDTH = 0.05


class BenchError(Exception):
    pass


# NUMBERS AND FILES

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_coil(path):
    """Half inductance, coupling and half resistance of the tank coil subcircuit."""
    try:
        text = open(path).read()
    except OSError as error:
        raise BenchError(f"{path}: cannot read ({error.strerror})")
    block = re.search(r"^\.subckt\s+tankcoil\b.*?^\.ends", text, re.M | re.S | re.I)
    if not block:
        raise BenchError(f"{path}: no .subckt tankcoil")
    values = {}
    for line in block.group(0).splitlines()[1:-1]:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        name = tokens[0].lower()
        if name[0] in "lr" and len(tokens) == 4:
            values[name] = spice_number(tokens[3])
        elif name[0] == "k" and len(tokens) == 4:
            values[name] = float(tokens[3])
        else:
            raise BenchError(f"{path}: unexpected line in tankcoil: {line.strip()!r}")
    try:
        inductors = [values["l1"], values["l2"]]
        resistors = [values["r1"], values["r2"]]
        coupling = values["k1"]
    except KeyError as error:
        raise BenchError(f"{path}: tankcoil has no {error.args[0]}")
    if inductors[0] != inductors[1] or resistors[0] != resistors[1]:
        raise BenchError(f"{path}: the two halves of tankcoil differ")
    coil = {"l_half": inductors[0], "k_coil": coupling, "r_half": resistors[0]}
    coil["l_diff"] = 2 * coil["l_half"] * (1 + coupling)
    coil["r_diff"] = 2 * coil["r_half"]
    return coil


def read_log_figures(text, names):
    """Values of 'name = number' lines that ngspice printed, every name required."""
    figures = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.M)
        if not found:
            raise BenchError(f"no line '{name} = number' in the ngspice log")
        try:
            value = float(found[-1])
        except ValueError:
            raise BenchError(f"'{name} = {found[-1]}' is not a number")
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
        figures[name] = value
    return figures


def check_log(text, name):
    """Raise on any sign of a failed ngspice run."""
    for pattern in (r"^\s*Error\b", r"simulation\(s\) aborted", r"Timestep too small", r"no simulations run",
                    r"doAnalyses: .*failed", r"singular matrix", r"could not find a valid modelname"):
        match = re.search(pattern, text, re.M | re.I)
        if match:
            line = text[match.start():].splitlines()[0]
            raise BenchError(f"{name}: ngspice reported {line.strip()!r}")


# WAVEFORM ANALYSIS

def fundamental(t, x, f, start, stop, samples=256):
    """Complex amplitude of x at f over whole periods from start to stop."""
    periods = int(round((stop - start) * f))
    if periods < 1 or abs((stop - start) * f - periods) > 1e-6:
        raise MeasureError(f"window {start:g} to {stop:g} s is not a whole number of periods of {f:g} Hz")
    if start < t[0] - 1e-15 or stop > t[-1] + 1e-15:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the data ({t[0]:g} to {t[-1]:g} s)")
    grid = start + np.arange(periods * samples) / (samples * f)
    uniform = np.interp(grid, t, x)
    return 2 * np.fft.rfft(uniform)[periods] / (periods * samples)


def admittance(t, v, i, f, periods):
    """Fundamental admittance i/v over the last whole periods of the record."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    if not (t.shape == v.shape == i.shape) or t.size < 8:
        raise MeasureError("time, voltage and current must be equal arrays of 8 points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise MeasureError("data contains nan or inf")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    stop = t[-1]
    start = stop - periods / f
    voltage = fundamental(t, v, f, start, stop)
    if abs(voltage) < 1e-6:
        raise MeasureError("no drive voltage at the fundamental")
    return fundamental(t, i, f, start, stop) / voltage


def phase_waveform(t, tank, x, f, periods, count=32):
    """x at the tank's phases 2 pi k / count, averaged over the last whole periods.

    The phase is that of the tank's fundamental, taken as A cos(theta), as the frozen
    phases hold the tank.
    """
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if x.shape != t.shape or not np.all(np.isfinite(x)):
        raise MeasureError("the waveform must be finite and as long as its time")
    stop = t[-1]
    start = stop - periods / f
    phase = np.angle(fundamental(t, tank, f, start, stop))
    angles = 2 * math.pi * np.arange(count) / count
    offsets = np.mod(angles - phase, 2 * math.pi) / (2 * math.pi * f)
    times = start + offsets[:, None] + np.arange(periods)[None, :] / f
    return np.interp(np.minimum(times, stop), t, x).mean(axis=1)


def trap_factor(f, step):
    """Ratio of the trapezoidal rule's capacitive admittance to the exact one at a fixed step."""
    x = math.pi * f * step
    return math.tan(x) / x


def pair_conductance(amplitude, i_tail, gm, points=1024):
    """Fundamental conductance of the model's pair current -(I/2) tanh(gm v / I) at v = A sin."""
    if not (amplitude > 0 and i_tail > 0 and gm > 0):
        raise BenchError("amplitude, tail current and gm must be positive")
    phase = 2 * math.pi * (np.arange(points) + 0.5) / points
    current = -0.5 * i_tail * np.tanh(gm * amplitude * np.sin(phase) / i_tail)
    return 2 * np.mean(current * np.sin(phase)) / amplitude


def resonance(l_diff, r_diff, capacitance):
    """Frequency at which the coil with its series R resonates with the tank capacitance."""
    square = 1 / (l_diff * capacitance) - (r_diff / l_diff) ** 2
    if not square > 0:
        raise BenchError("no resonance")
    return math.sqrt(square) / (2 * math.pi)


# INTERPOLATION, AS IN THE MODEL

def kernel(x):
    s = abs(x)
    if s < 1:
        return (1.5 * s - 2.5) * s * s + 1
    if s < 2:
        return ((-0.5 * s + 2.5) * s - 4) * s + 2
    return 0.0


def interpolate_row(values, first, step, position):
    """Keys' cubic convolution on a uniform grid, with the model's ghost points."""
    values = [float(value) for value in values]
    if len(values) < 3:
        raise BenchError("a row needs 3 points or more")
    x = (position - first) / step
    points = [3 * values[0] - 3 * values[1] + values[2]] + values + [3 * values[-1] - 3 * values[-2] + values[-3]]
    return sum(value * kernel(x - number + 1) for number, value in enumerate(points))


def worst_error(transistor, model):
    """Largest |model - transistor| / transistor in percent, and its index."""
    if len(transistor) != len(model) or not transistor:
        raise BenchError("transistor and model frequencies must be equal, non-empty lists")
    errors = []
    for reference, value in zip(transistor, model):
        if not (math.isfinite(reference) and math.isfinite(value) and reference > 0):
            raise BenchError(f"frequency pair {reference}, {value} is not usable")
        errors.append(100 * abs(value - reference) / reference)
    index = int(np.argmax(errors))
    return errors[index], index


# DECKS

def bits(value, count):
    return [(value >> number) & 1 for number in range(count)]


def deck_head(title, header, netlist, root, core=None):
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {root}/spice/coils.spice",
        f".include {core or os.path.join(root, 'spice/core.spice')}",
        f".include {root}/spice/mbaro_tank.spice",
        "",
    ])


def macro_sources(vdd):
    return f"""
.param vtune_v=0.8 band0_v=0 band1_v=0 code0_v=0 code1_v=0 code2_v=0

* SUPPLY, BIAS AND LOGIC
vdd vdd 0 {vdd}
iiref vdd iref 25u
riref vdd iref 10meg
vtune vtune 0 {{vtune_v}}
vb vb 0 {VB}
vref vref 0 {VREF}
ven en_s 0 {vdd}
ren en_s en 1k
vband0 band0_s 0 {{band0_v}}
rband0 band0_s band0 1k
vband1 band1_s 0 {{band1_v}}
rband1 band1_s band1 1k
vcode0 code0_s 0 {{code0_v}}
rcode0 code0_s code0 1k
vcode1 code1_s 0 {{code1_v}}
rcode1 code1_s code1 1k
vcode2 code2_s 0 {{code2_v}}
rcode2 code2_s code2 1k
"""


OUTPUT_LOADS = """
* OUTPUT LOADS: BIAS TEES, PADS, 50 OHM
cpadp outp 0 0.3p
lteep vdd outp 100n
cdcp outp loadp 50p
rloadp loadp 0 50
cpadn outn 0 0.3p
lteen vdd outn 100n
cdcn outn loadn 50p
rloadn loadn 0 50
"""


def set_point(vdd, band, code, vtune):
    """Control lines that set a point and restart the circuit from its parsed state.

    Every operating point starts afresh, because one that starts from the last transient
    of an oscillating run can land on a false solution.
    """
    lines = [f"alterparam vtune_v = {vtune:.6g}"]
    for number, level in enumerate(bits(band, 2)):
        lines.append(f"alterparam band{number}_v = {level * vdd:.6g}")
    for number, level in enumerate(bits(code, 3)):
        lines.append(f"alterparam code{number}_v = {level * vdd:.6g}")
    return lines + ["reset"]


def table_points():
    points = []
    for band in BANDS:
        for level, (amplitude, code) in AMPLITUDES.items():
            for index in range(VTUNE_POINTS):
                points.append({"band": band, "level": level, "code": code, "amplitude": amplitude,
                               "index": index, "vtune": round(VTUNE_FIRST + index * VTUNE_STEP, 6)})
    return points


TABLE_VECTORS = "v(tankp) v(tankn) i(vp) i(vn) v(td) v(det) v(dref) v(cs)"


def table_deck(head, vdd, coil, points, prefix="point", periods=PERIODS):
    lines = [head, macro_sources(vdd),
             "xdut vdd 0 vtune band0 band1 code0 code1 code2 en iref vb vref outp outn det dref flag",
             "+ tankp tankn cs td mbaro_active",
             OUTPUT_LOADS,
             "* TANK DRIVE",
             f"vp tankp 0 dc {vdd} ac 0.5 sin({vdd} 0.25 2.4e9)",
             f"vn tankn 0 dc {vdd} ac 0.5 180 sin({vdd} -0.25 2.4e9)",
             "",
             ".control",
             "set num_threads=1",
             f"save {TABLE_VECTORS}",
             ""]
    l_coil, r_coil = coil["l_diff"], coil["r_diff"]
    for number, point in enumerate(points):
        half = point["amplitude"] / 2
        lines.append(f"* POINT {number}: BAND {point['band']}, CODE {point['code']}, VTUNE {point['vtune']:g} V")
        lines += set_point(vdd, point["band"], point["code"], point["vtune"])
        # The drive frequency is the small-signal resonance with the coil, which is close
        # enough for the large-signal capacitance and loss measured at it.
        lines += [
            "ac lin 1 2.4e9 2.4e9",
            "let c_small = imag((i(vn) - i(vp)) / 2) / (2 * pi * 2.4e9)",
            f"let f_drive = sqrt(1 / ({l_coil:.6e} * c_small) - ({r_coil:.6e} / {l_coil:.6e})^2) / (2 * pi)",
            f"let t_stop = (ceil({SETTLE:g} * f_drive) + {periods}) / f_drive",
            f"let t_start = t_stop - {periods + 1} / f_drive",
            "set f_drive = $&f_drive",
            "set t_stop = $&t_stop",
            "set t_start = $&t_start",
            "destroy all",
            f"alter @vp[sin] = [ {vdd} {half:.6g} $f_drive ]",
            f"alter @vn[sin] = [ {vdd} {-half:.6g} $f_drive ]",
            f"tran {STEP:g} $t_stop $t_start {STEP:g}",
            f"echo drive_hz_{number} = $f_drive",
            f"wrdata {prefix}_{number}.txt {TABLE_VECTORS}",
            "destroy all",
            ""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def oscillator_sources(vdd, instance):
    return "\n".join([
        macro_sources(vdd),
        instance,
        OUTPUT_LOADS,
        "* START-UP KICK",
        "* EN is high from the operating point, so that the tail current has settled as in the",
        "* table, and a differential charge at 1 ns starts the oscillation.",
        f"ikick tankn tankp pulse(0 {KICK_CHARGE / 100e-12:g} 1n 1p 1p 100p 1)",
        ""])


def oscillator_control(vdd, points, prefix, osdi=None):
    lines = [".control"] + ([f"pre_osdi {osdi}"] if osdi else [])
    lines += ["set num_threads=1", "save v(tankp) v(tankn) v(det) v(dref) v(flag)", ""]
    for number, (band, code, vtune) in enumerate(points):
        lines.append(f"* CHECK {number}: BAND {band}, CODE {code}, VTUNE {vtune:g} V")
        lines += set_point(vdd, band, code, vtune)
        lines += [f"tran {STEP:g} {OSC_STOP:g} {OSC_STOP - OSC_WINDOW - 1e-9:g} {STEP:g}",
                  "let tank = v(tankp) - v(tankn)",
                  "let detector = v(det) - v(dref)",
                  f"wrdata {prefix}_{number}.txt tank detector v(flag)",
                  "destroy all", ""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def transistor_oscillator_deck(head, vdd):
    instance = ("xdut vdd 0 vtune band0 band1 code0 code1 code2 en iref vb vref outp outn det dref flag\n"
                "+ tankp tankn cs td mbaro_tank")
    return "\n".join([head, oscillator_sources(vdd, instance), oscillator_control(vdd, CHECK_POINTS, "transistor")])


def model_card(parameters):
    names = sorted(parameters)
    lines = [".model vco mbaro_vco"]
    for start in range(0, len(names), 4):
        lines.append("+ " + " ".join(f"{name}={parameters[name]:.9g}" for name in names[start:start + 4]))
    return "\n".join(lines)


def model_instance():
    return "nvco vdd 0 vtune band0 band1 code0 code1 code2 en vb vref det dref flag tankp tankn vco"


def model_oscillator_deck(osdi, vdd, parameters, points, prefix="model"):
    sources = oscillator_sources(vdd, model_instance()).replace(OUTPUT_LOADS, "")
    return "\n".join(["MBARO-tank model bench: Verilog-A oscillator at the check points",
                      sources, model_card(parameters), "",
                      oscillator_control(vdd, points, prefix, osdi)])


def model_speed_deck(osdi, vdd, parameters, stop):
    sources = oscillator_sources(vdd, model_instance()).replace(OUTPUT_LOADS, "")
    return "\n".join(["MBARO-tank model bench: transient speed of the Verilog-A oscillator",
                      sources, model_card(parameters), "",
                      ".control", f"pre_osdi {osdi}", "set num_threads=1", "save v(tankp) v(tankn)",
                      *set_point(vdd, 1, 3, 0.8),
                      f"tran {STEP:g} {stop:g} 0 {STEP:g}", "meas tran swing max v(tankp)",
                      ".endc", ".end", ""])


def dc_deck(head, vdd, td_levels):
    lines = [head, macro_sources(vdd),
             "xdut vdd 0 vtune band0 band1 code0 code1 code2 en iref vb vref outp outn det dref flag",
             "+ tankp tankn cs td mbaro_active",
             OUTPUT_LOADS,
             "* TANK NODES HELD AT DC",
             f"vp tankp 0 dc {vdd}",
             f"vn tankn 0 dc {vdd}",
             "",
             "* TAIL ALONE, TD HELD AT ITS OPERATING LEVEL",
             "iireft vdd ireft 25u",
             "rireft vdd ireft 10meg",
             "vtdt tdt 0 0.9",
             "xtail tdt nbiast ireft en code0 code1 code2 vdd 0 tail",
             "",
             ".control",
             "set num_threads=1"]
    step = 0.01
    for code in range(8):
        lines.append(f"* CODE {code}")
        lines += set_point(vdd, 0, code, 0.8)[3:]
        lines += [f"alter vtdt dc = {td_levels[code]:.6g}",
                  f"alter vp dc = {vdd + step / 2:.6g}", f"alter vn dc = {vdd - step / 2:.6g}", "op",
                  "let plus = (i(vn) - i(vp)) / 2",
                  "let itail = -i(vtdt)",
                  "set plus = $&plus",
                  f"echo itail_{code} = $&itail",
                  "destroy all",
                  f"alter vp dc = {vdd - step / 2:.6g}", f"alter vn dc = {vdd + step / 2:.6g}", "op",
                  "let minus = (i(vn) - i(vp)) / 2",
                  f"let gm = -2 * ($plus - minus) / {2 * step:g}",
                  f"echo gm_{code} = $&gm",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def detector_deck(header, netlist, vdd):
    lines = ["MBARO-tank model bench: detector transfer and comparator threshold",
             f".include {header}", f".include {netlist}", "",
             f"vdd vdd 0 {vdd}",
             "* Tester current into a diode like the tail's reference, for NBIAS",
             "iref vdd nbias 25u",
             "riref vdd nbias 10meg",
             "xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 "
             "nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0",
             f"vb vb 0 {VB}",
             f"vref vref 0 {VREF}",
             f"vp tankp 0 dc {vdd} sin({vdd} 0.25 2.4e9)",
             f"vn tankn 0 dc {vdd} sin({vdd} -0.25 2.4e9)",
             "xdet tankp tankn vb vref det dref dth nbias vdd 0 detector",
             "xcmp det dth flag nbias vdd 0 comparator",
             "cflag flag 0 10f",
             "",
             "* COMPARATOR ALONE, INPUTS FROM SOURCES",
             "vinp inp 0 0.9",
             "vinn inn 0 0.9",
             "xprobe inp inn flagp nbias vdd 0 comparator",
             "",
             ".control",
             "set num_threads=1",
             "save v(det) v(dref) v(dth) v(flagp) v(inp) v(inn)",
             "* DETECTOR LEVELS AT REST"]
    for number, span in enumerate((0.2, 0.35, 0.5)):
        lines += [f"alter vref dc = {VB + span:g}", "op",
                  f"let offset = v(dth) - v(dref) - {span:g}",
                  f"echo threshold_offset_{number} = $&offset",
                  f"let drop = {VB:g} - v(dref)",
                  f"echo dref_drop_{number} = $&drop",
                  "destroy all"]
    lines += [f"alter vref dc = {VREF:g}", "op", "let rest = v(dth)",
              "let low = rest - 0.03",
              "let high = rest + 0.03",
              "set rest = $&rest",
              "set low = $&low",
              "set high = $&high",
              "destroy all",
              "* COMPARATOR TRIP AROUND THE DTH LEVEL",
              "alter vinn dc = $rest",
              "dc vinp $low $high 0.1m",
              f"meas dc trip when v(flagp)={vdd / 2:g} rise=1",
              "let slope = deriv(v(flagp))",
              "meas dc gain max slope",
              "let comparator_offset = trip - $rest",
              "echo comparator_offset = $&comparator_offset",
              "echo comparator_gain = $&gain",
              "destroy all",
              "* DETECTOR TRANSFER"]
    for number, amplitude in enumerate(DETECTOR_AMPLITUDES):
        lines += [f"alter @vp[sin] = [ {vdd} {amplitude / 2:g} 2.4e9 ]",
                  f"alter @vn[sin] = [ {vdd} {-amplitude / 2:g} 2.4e9 ]",
                  f"tran {STEP:g} 80n 0 {STEP:g}",
                  "let transfer = v(det) - v(dref)",
                  "meas tran late avg transfer from=70n to=80n",
                  "meas tran early avg transfer from=60n to=70n",
                  f"echo detector_{number} = $&late",
                  "let drift = late - early",
                  f"echo detector_drift_{number} = $&drift",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# RUNS

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def start_ngspice(directory, name, deck):
    path = os.path.join(directory, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    log = open(os.path.join(directory, f"{name}.log"), "w")
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=directory, stdout=log, stderr=subprocess.STDOUT)
    return process, log, name


def finish_ngspice(directory, job):
    process, log, name = job
    status = process.wait()
    log.close()
    text = open(os.path.join(directory, f"{name}.log")).read()
    if status != 0:
        raise BenchError(f"{name}: ngspice exited with {status}")
    check_log(text, name)
    return text


def run_ngspice(directory, name, deck):
    return finish_ngspice(directory, start_ngspice(directory, name, deck))


# ANALYSIS OF THE RUNS

def analyse_table(directory, points, log, coil, prefix="point", waveforms=False, periods=PERIODS):
    drives = read_log_figures(log, [f"drive_hz_{number}" for number in range(len(points))])
    for number, point in enumerate(points):
        data = read_wrdata(os.path.join(directory, f"{prefix}_{number}.txt"))
        if data.shape[1] != 16:
            raise BenchError(f"{prefix}_{number}.txt: {data.shape[1]} columns, expected 16")
        t, tankp = column(data, 1)
        tankn = column(data, 2)[1]
        current = (column(data, 4)[1] - column(data, 3)[1]) / 2
        f = drives[f"drive_hz_{number}"]
        y = admittance(t, tankp - tankn, current, f, periods)
        window = t >= t[-1] - periods / f
        point["drive_hz"] = f
        point["g_meas"] = y.real
        point["c"] = y.imag / (2 * math.pi * f) / trap_factor(f, STEP)
        point["f0_hz"] = resonance(coil["l_diff"], coil["r_diff"], point["c"])
        point["td_v"] = float(np.mean(column(data, 5)[1][window]))
        point["det_minus_dref_v"] = float(np.mean(column(data, 6)[1][window] - column(data, 7)[1][window]))
        point["pair_dc_a"] = float(-np.mean(column(data, 3)[1][window] + column(data, 4)[1][window]))
        point["g_coil"] = coil_conductance(coil, point["f0_hz"])
        if waveforms:
            for name, index in (("td", 5), ("cs", 8)):
                point[f"{name}_wave"] = list(phase_waveform(t, tankp - tankn, column(data, index)[1], f, periods))


def coil_conductance(coil, f):
    """Parallel conductance of the coil's series resistance at f."""
    return coil["r_diff"] / (coil["r_diff"] ** 2 + (2 * math.pi * f * coil["l_diff"]) ** 2)


def analyse_oscillation(directory, prefix, count):
    results = []
    for number in range(count):
        data = read_wrdata(os.path.join(directory, f"{prefix}_{number}.txt"))
        t, tank = column(data, 1)
        detector = column(data, 2)[1]
        start = OSC_STOP - OSC_WINDOW
        middle = OSC_STOP - OSC_WINDOW / 2
        f = frequency(t, tank, start, OSC_STOP)
        drift = 100 * (frequency(t, tank, middle, OSC_STOP) - frequency(t, tank, start, middle)) / f
        times, peaks = envelope(t, tank)
        late = peaks[times >= start]
        if late.size < 10:
            raise BenchError(f"{prefix}_{number}: no settled envelope")
        results.append({"f_hz": f, "amplitude_v": float(late.mean()), "drift_pct": drift,
                        "detector_v": float(np.mean(detector[t >= start]))})
    return results


def block_parameters(directory, head, header, netlist, vdd, coil, points):
    """Model parameters from the analysed tank table and the tail, pair, detector and comparator runs."""
    # tail at its operating TD, pair gm, detector and comparator
    td = {code: float(np.mean([point["td_v"] for point in points if point["code"] == code])) for code in (0, 7)}
    td_levels = [td[0] + (td[7] - td[0]) * code / 7 for code in range(8)]
    dc_head = head.replace("driven admittance of the macro without its coil", "tail current and pair gm")
    dc_job = start_ngspice(directory, "dc", dc_deck(dc_head, vdd, td_levels))
    detector_job = start_ngspice(directory, "detector", detector_deck(header, netlist, vdd))
    dc_log = finish_ngspice(directory, dc_job)
    detector_log = finish_ngspice(directory, detector_job)

    dc = read_log_figures(dc_log, [f"gm_{code}" for code in range(8)] + [f"itail_{code}" for code in range(8)])
    i_tail = [dc[f"itail_{code}"] for code in range(8)]
    gm = [dc[f"gm_{code}"] for code in range(8)]
    if not all(value > 0 for value in i_tail + gm):
        raise BenchError(f"tail currents {i_tail} and gm {gm} must be positive")

    names = ([f"threshold_offset_{number}" for number in range(3)] + [f"dref_drop_{number}" for number in range(3)]
             + ["comparator_offset", "comparator_gain"]
             + [f"detector_{number}" for number in range(len(DETECTOR_AMPLITUDES))]
             + [f"detector_drift_{number}" for number in range(len(DETECTOR_AMPLITUDES))])
    blocks = read_log_figures(detector_log, names)

    # tank loss without the model's own pair
    for point in points:
        code = point["code"]
        point["g_pair_model"] = pair_conductance(point["amplitude"], i_tail[code], gm[code])
        point["g"] = point["g_meas"] - point["g_pair_model"]

    # detector transfer, quadratic through the measured points
    a_low, a_high = AMPLITUDES["lo"][0], AMPLITUDES["hi"][0]
    amplitudes = np.array(DETECTOR_AMPLITUDES)
    transfer = np.array([blocks[f"detector_{number}"] for number in range(len(DETECTOR_AMPLITUDES))])
    basis = np.column_stack([amplitudes / 2, np.ones_like(amplitudes), (amplitudes - a_low) * (amplitudes - a_high)])
    fit, *_ = np.linalg.lstsq(basis, transfer, rcond=None)
    residual = float(np.max(np.abs(basis @ fit - transfer)))
    drift = max(abs(blocks[f"detector_drift_{number}"]) for number in range(len(DETECTOR_AMPLITUDES)))

    threshold_offset = float(np.mean([blocks[f"threshold_offset_{number}"] for number in range(3)]))
    flag_offset = threshold_offset + blocks["comparator_offset"]
    # The comparator's gain is in the thousands; a tanh that steep would make the
    # model's FLAG chatter on the tank ripple of the amplitude, so its width is held at 0.5 mV or more.
    flag_width = max(vdd / (2 * blocks["comparator_gain"]), 0.5e-3)

    parameters = {"l_half": coil["l_half"], "k_coil": coil["k_coil"], "r_half": coil["r_half"],
                  "vtune_first": VTUNE_FIRST, "vtune_step": VTUNE_STEP, "a_low": a_low, "a_high": a_high,
                  "det_gain": fit[0], "det_offset": fit[1], "det_curve": fit[2],
                  "dref_drop": float(np.mean([blocks[f"dref_drop_{number}"] for number in range(3)])),
                  "flag_offset": flag_offset, "flag_width": flag_width, "logic_width": LOGIC_WIDTH}
    for code in range(8):
        parameters[f"i_tail_{code}"] = i_tail[code]
        parameters[f"gm_{code}"] = gm[code]
    for point in points:
        suffix = f"b{point['band']}_{point['level']}_{point['index']}"
        parameters[f"c_{suffix}"] = point["c"]
        parameters[f"g_{suffix}"] = point["g"]

    return parameters, {"i_tail": i_tail, "gm": gm, "td_levels": td_levels, "amplitudes": amplitudes,
                        "transfer": transfer, "residual": residual, "drift": drift, "flag_offset": flag_offset,
                        "threshold_offset": threshold_offset, "blocks": blocks}


# PHASE NOISE

CORES = ("filtered", "shorted")
PHASES = {"filtered": 32, "shorted": 16}
DRIVE_ROUNDS = 6              # rounds of drives before a code without a bracket stops the bench
PN_PERIODS = 4                # periods of each phase-noise drive after it settles
# The shorted core's first drives span its prediction to 1.3 times it, since the model holds only
# the filtered core and the shorted one swings about a quarter larger.
SPREAD = {"filtered": 1.0, "shorted": 1.3}
CONVERGED = 0.05              # largest relative change of F from 16 to 32 phases for the shorted core


def run_drives(directory, heads, vdd, coil, batches, prefix):
    """Each core's batch of driven runs, in sessions of at most half the round, longest first,
    so that neither of the two ngspice idles long."""
    total = sum(len(runs) for runs in batches.values())
    size = max(8, -(-total // 2))
    sessions = []
    for core, runs in batches.items():
        for number, first in enumerate(range(0, len(runs), size)):
            sessions.append((core, f"{prefix}_{core}{number}", runs[first:first + size]))
    sessions.sort(key=lambda session: -len(session[2]))

    def one(session):
        core, name, runs = session
        job = start_ngspice(directory, name, table_deck(heads[core], vdd, coil, runs, name, PN_PERIODS))
        analyse_table(directory, runs, finish_ngspice(directory, job), coil, name, True, PN_PERIODS)

    with ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(one, sessions))


def drive(point, number, code, amplitude, vtune=None):
    return {"judged": number, "band": point["band"], "code": code, "vtune": point["vtune"] if vtune is None else vtune,
            "amplitude": amplitude, "level": "pn"}


def driven_points(directory, heads, vdd, coil, judged, predict, i_tail, gm):
    """Each core's operating point for every judged point's code and its neighbour, and driven Kv.

    The filtered core's drives start on the grid around a prediction from the model's table,
    which holds that core, and the shorted core's at the prediction and well above it. Drives
    are added round by round until adjacent drives bracket each operating amplitude, and a
    judged point's two Kv runs follow at its own amplitude as soon as that is known.
    """
    keys = [(number, code) for number, point in enumerate(judged)
            for code in (point["code"], model_noise.NEIGHBOUR[point["code"]])]
    runs = {core: {key: [] for key in keys} for core in heads}
    tuning = {core: {} for core in heads}
    pending = {core: [drive(judged[number], number, code, amplitude) for number, code in keys
                      for amplitude in model_noise.first_drives(predict(judged[number], code), SPREAD[core])]
               for core in heads}
    for number in range(DRIVE_ROUNDS):
        if not any(pending.values()):
            break
        run_drives(directory, heads, vdd, coil, pending, f"pn{number}")
        for core, batch in pending.items():
            for run in batch:
                if run["level"] == "kv":
                    tuning[core].setdefault(run["judged"], []).append(run)
                else:
                    runs[core][run["judged"], run["code"]].append(run)

        pending = {}
        for core in heads:
            pending[core] = []
            for key, found in runs[core].items():
                more = model_noise.next_drives(found)
                pending[core] += [drive(judged[key[0]], key[0], key[1], amplitude) for amplitude in more]
                if not more and key[1] == judged[key[0]]["code"] and key[0] not in tuning[core]:
                    amplitude = round(model_noise.operating_amplitude(found)[0], 6)
                    tuning[core][key[0]] = []
                    pending[core] += [dict(drive(judged[key[0]], key[0], key[1], amplitude, vtune), level="kv")
                                      for vtune in model_noise.tuning_steps(judged[key[0]]["vtune"])]

    states = {}
    for core in heads:
        for key, found in runs[core].items():
            point = judged[key[0]]
            try:
                states[core, key] = model_noise.operating_point(found, coil, i_tail[key[1]], gm[key[1]],
                                                                pair_conductance, resonance)
                if key[1] == point["code"]:
                    pair = tuning[core].get(key[0], [])
                    states[core, key]["kv_hz_per_v"] = model_noise.driven_kv(pair, coil, resonance)
                    states[core, key]["kv_vtunes_v"] = [run["vtune"] for run in pair]
                    states[core, key]["hold"] = {name: list(np.mean([run[f"{name}_wave"] for run in pair], axis=0))
                                                 for name in ("cs", "td")}
            except model_noise.NoiseBenchError as error:
                raise BenchError(f"{core} core, BAND {point['band']}, CODE {key[1]}, VTUNE {point['vtune']:g} V: "
                                 f"{error}")
            states[core, key]["drives_v"] = sorted(run["amplitude"] for run in found)
    return states


def judged_states(core, judged, states, table, axes, i_tail):
    """Every judged point's tank, gains and held waveforms for one core."""
    found = []
    for number, point in enumerate(judged):
        code, neighbour = point["code"], model_noise.NEIGHBOUR[point["code"]]
        state = dict(point, **states[core, (number, code)])
        other = states[core, (number, neighbour)]
        state["neighbour"] = {"code": neighbour, "amplitude_v": other["amplitude_v"], "f0_hz": other["f0_hz"],
                              "drive_low_v": other["drive_low_v"], "drive_high_v": other["drive_high_v"]}
        state["dfdi_hz_per_a"] = model_noise.current_gain(state["f0_hz"], other["f0_hz"], i_tail[code],
                                                          i_tail[neighbour])
        state["kv_table_hz_per_v"] = model_noise.tuning_gain(table, point["band"], state["amplitude_v"],
                                                             point["vtune"], state["f0_hz"], axes, interpolate_row)
        found.append(state)
    return found


def noise_estimates(jobs, header, netlist, workdir, vdd, core_path):
    """Frozen-phase estimates of (core, point, phase count) jobs, two sessions at a time."""
    def one(job):
        core, point, count = job
        estimate = frozen_noise.estimate(
            frozen_noise.Point(point["band"], point["code"], point["vtune"], point["amplitude_v"], point["f0_hz"],
                               core, point["hold"]),
            frozen_noise.Tank(point["rp_ohm"], point["ql"], point["kv_hz_per_v"], point["dfdi_hz_per_a"]),
            header, netlist, workdir, count=count, vdd_v=vdd, core_path=core_path)
        return dict(estimate, point=point, phases=count)

    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(one, jobs))


TERMS = ("pn_pair_dbc", "pn_tail_dbc", "pn_varactor_fm_dbc", "pn_tail_fm_dbc")


def point_line(result):
    point, neighbour = result["point"], result["point"]["neighbour"]
    return (f"A {point['amplitude_v']:.3f} ({point['drive_low_v']:.2f} to {point['drive_high_v']:.2f}), "
            f"CODE {neighbour['code']} A {neighbour['amplitude_v']:.3f} ({neighbour['drive_low_v']:.2f} to "
            f"{neighbour['drive_high_v']:.2f}), Kv {point['kv_hz_per_v'] / 1e6:.0f} "
            f"({point['kv_table_hz_per_v'] / 1e6:.0f}), df/dI {point['dfdi_hz_per_a'] / 1e9:.2f}, "
            + ", ".join(f"{result[term]:.1f}" for term in TERMS) + f", total {result['pn_1mhz_dbc']:.2f}")


def place(point):
    return f"BAND {point['band']}, CODE {point['code']}, VTUNE {point['vtune']:g} V"


def record(result):
    """A phase-noise result for model_params.json, without its spectra and hold waveforms."""
    point = {key: value for key, value in result["point"].items() if key != "hold"}
    return dict({key: value for key, value in result.items() if key not in ("spectra", "point", "f_by_phases")},
                point=point, f_by_phases={str(count): value for count, value in result["f_by_phases"].items()})


def signoff_environment():
    """Run folder, header, netlist, supply and corner that signoff gives a command bench."""
    try:
        return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"])
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set")


def main():
    try:
        directory, header, netlist, vdd, corner = signoff_environment()
    except BenchError as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1
    root = os.getcwd()
    osdi = os.path.join(root, "build/model/mbaro_vco.osdi")

    try:
        if not os.path.isfile(osdi):
            raise BenchError(f"{osdi} is missing (make model)")
        with open(os.path.join(directory, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)
        coil = read_coil(os.path.join(root, "spice/coils.spice"))
        head = deck_head("MBARO-tank model bench: driven admittance of the macro without its coil",
                         header, netlist, root)
        points = table_points()

        # Transistor table in two parts beside the oscillating transistor runs, which take about
        # as long as a third of the table, so that the two ngspice end together
        oscillator_head = head.replace("driven admittance of the macro without its coil",
                                       "oscillating macro at the check points")
        split = 2 * len(points) // 3

        def table_part(part):
            name, chosen = part
            analyse_table(directory, chosen, run_ngspice(directory, name, table_deck(head, vdd, coil, chosen, name)),
                          coil, name)

        with ThreadPoolExecutor(max_workers=2) as pool:
            first = pool.submit(table_part, ("table", points[:split]))
            oscillator = pool.submit(run_ngspice, directory, "transistor",
                                     transistor_oscillator_deck(oscillator_head, vdd))
            second = pool.submit(table_part, ("table_rest", points[split:]))
            for job in (first, oscillator, second):
                job.result()

        parameters, blocks_fit = block_parameters(directory, head, header, netlist, vdd, coil, points)
        i_tail, gm = blocks_fit["i_tail"], blocks_fit["gm"]
        td_levels, amplitudes, transfer = blocks_fit["td_levels"], blocks_fit["amplitudes"], blocks_fit["transfer"]
        residual, drift, flag_offset = blocks_fit["residual"], blocks_fit["drift"], blocks_fit["flag_offset"]
        threshold_offset, blocks = blocks_fit["threshold_offset"], blocks_fit["blocks"]
        a_low, a_high = parameters["a_low"], parameters["a_high"]

        # model at the check points, and its speed
        run_ngspice(directory, "model", model_oscillator_deck(osdi, vdd, parameters, CHECK_POINTS))
        speed_stop = 2e-6
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        run_ngspice(directory, "speed", model_speed_deck(osdi, vdd, parameters, speed_stop))
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        speed = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / (speed_stop * 1e6)

        # PHASE NOISE
        # Each core gets its own operating points at the same judged points: the amplitude of
        # each code from drives around it, f0, Rp and QL there, df/dI against the next code,
        # and Kv and the source nodes' waveforms from two runs 10 mV apart at that amplitude.
        axes = (VTUNE_FIRST, VTUNE_STEP, a_low, a_high)
        judged = model_noise.judged_points(points, axes, interpolate_row)
        shorted_core = os.path.join(directory, "core_shorted.spice")
        core_path = os.path.join(root, "spice/core.spice")
        with open(core_path) as handle:
            core_text = handle.read()
        with open(shorted_core, "w") as handle:
            handle.write(frozen_noise.shorted_core(core_text))
        title = "driven admittance of the macro without its coil"
        heads = {"filtered": head.replace(title, "driven admittance at the phase-noise points"),
                 "shorted": deck_head("MBARO-tank model bench: driven admittance of the core with its filter shorted",
                                      header, netlist, root, shorted_core)}

        def predict(point, code):
            def net(amplitude):
                c = model_noise.capacitance(points, point["band"], amplitude, point["vtune"], axes, interpolate_row)
                g = model_noise.capacitance(points, point["band"], amplitude, point["vtune"], axes, interpolate_row,
                                            key="g")
                f = resonance(coil["l_diff"], coil["r_diff"], c)
                return g + coil_conductance(coil, f) + pair_conductance(amplitude, i_tail[code], gm[code])
            return model_noise.predicted_amplitude(net)

        states = driven_points(directory, heads, vdd, coil, judged, predict, i_tail, gm)
        cores = {core: judged_states(core, judged, states, points, axes, i_tail) for core in CORES}

        workdir = os.path.join(directory, "noise")
        jobs = [(core, cores[core][number], PHASES[core]) for number in range(len(judged)) for core in CORES]
        results = noise_estimates(jobs, header, netlist, workdir, vdd, core_path)
        noise = {core: results[index::len(CORES)] for index, core in enumerate(CORES)}

        # The shorted core's worst point once more at 32 phases, to show that 16 suffice there.
        # If they do not, every shorted point is run again at 32.
        worst_shorted = leeson.worst(noise["shorted"])
        number = noise["shorted"].index(worst_shorted)
        [check] = noise_estimates([("shorted", worst_shorted["point"], PHASES["filtered"])], header, netlist,
                                  workdir, vdd, core_path)
        f_shorted = {PHASES["shorted"]: worst_shorted["f_total"], PHASES["filtered"]: check["f_total"]}
        noise["shorted"][number] = check
        rerun = abs(f_shorted[PHASES["shorted"]] / f_shorted[PHASES["filtered"]] - 1) > CONVERGED
        if rerun:
            noise["shorted"] = noise_estimates([("shorted", point, PHASES["filtered"]) for point in cores["shorted"]],
                                               header, netlist, workdir, vdd, core_path)
        worst_noise = leeson.worst(noise["filtered"])
        worst_shorted = leeson.worst(noise["shorted"])
        benefit = frozen_noise.filter_benefit(noise["filtered"], noise["shorted"])

        transistor = analyse_oscillation(directory, "transistor", len(CHECK_POINTS))
        model = analyse_oscillation(directory, "model", len(CHECK_POINTS))
        error, worst = worst_error([result["f_hz"] for result in transistor], [result["f_hz"] for result in model])

        with open(os.path.join(directory, "model_params.json"), "w") as handle:
            json.dump({"corner": corner, "vdd": vdd, "coil": coil, "parameters": parameters,
                       "i_tail_a": i_tail, "gm_s": gm, "td_levels_v": td_levels,
                       "detector": {"amplitudes_v": list(amplitudes), "det_minus_dref_v": list(transfer),
                                    "fit_residual_v": residual, "drift_v": drift},
                       "comparator": {"threshold_offset_v": threshold_offset,
                                      "comparator_offset_v": blocks["comparator_offset"],
                                      "comparator_gain": blocks["comparator_gain"]},
                       "table": points,
                       "phase_noise": {core: [record(result) for result in noise[core]] for core in CORES},
                       "filter": dict(benefit, shorted_phases=PHASES["filtered"] if rerun else PHASES["shorted"],
                                      f_shorted_worst_by_phases={str(count): value
                                                                 for count, value in f_shorted.items()}),
                       "noise_spectra": dict(worst_noise["spectra"], point=record(worst_noise)["point"],
                                             offset_hz=frozen_noise.OFFSET_HZ,
                                             **{key: worst_noise[key] for key in TERMS + ("pn_1mhz_dbc",)}),
                       "check_points": [{"band": band, "code": code, "vtune": vtune, "transistor": t, "model": m}
                                        for (band, code, vtune), t, m in zip(CHECK_POINTS, transistor, model)]},
                      handle, indent=1)
    except (BenchError, MeasureError, OSError, model_noise.NoiseBenchError, frozen_noise.NoiseError,
            leeson.LeesonError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1

    # FIGURES
    for number, ((band, code, vtune), t, m) in enumerate(zip(CHECK_POINTS, transistor, model)):
        print(f"# check {number}: BAND {band}, CODE {code}, VTUNE {vtune:g} V")
        print(f"f_transistor_ghz_{number} = {t['f_hz'] / 1e9:.6f}")
        print(f"f_model_ghz_{number} = {m['f_hz'] / 1e9:.6f}")
        print(f"amp_transistor_v_{number} = {t['amplitude_v']:.4f}")
        print(f"amp_model_v_{number} = {m['amplitude_v']:.4f}")
    print(f"freq_error_pct = {error:.4f}")
    print(f"worst_check = {worst}")
    print(f"osc_drift_pct = {max(abs(result['drift_pct']) for result in transistor + model):.4f}")
    for code in (0, 7):
        print(f"itail_code{code}_ma = {i_tail[code] * 1e3:.4f}")
        print(f"gm_code{code}_ms = {gm[code] * 1e3:.3f}")
    print(f"detector_fit_residual_mv = {residual * 1e3:.2f}")
    print(f"flag_offset_mv = {flag_offset * 1e3:.2f}")
    print(f"model_cpu_s_per_us = {speed:.3f}")

    print("# Phase noise: a Leeson estimate from .noise at frozen phases of the cycle, because ngspice has")
    print("# no periodic noise analysis. Each core (filtered, and with its filter coil shorted) has its own")
    print("# operating points from its own driven runs. Amplitude A in V with the drives that bracket it,")
    print("# Kv in MHz/V from driven runs 10 mV apart with the table's value in brackets, df/dI in GHz/A,")
    print("# terms in dBc/Hz at 1 MHz: pair (Leeson), tail at 2f0, varactor FM, tail FM.")
    for number, (one, other) in enumerate(zip(noise["filtered"], noise["shorted"])):
        print(f"# pn point {number}: {place(one['point'])}" + (" (steepest tuning)" if one["point"]["steepest"] else ""))
        for core, result in (("filtered", one), ("shorted", other)):
            print(f"#   {core}: {point_line(result)}")
        print(f"pn_dbc_{number} = {one['pn_1mhz_dbc']:.2f}")
        print(f"pn_shorted_dbc_{number} = {other['pn_1mhz_dbc']:.2f}")

    point = worst_noise["point"]
    print(f"# worst point: {place(point)}")
    print(f"pn_amplitude_v = {point['amplitude_v']:.4f}")
    print(f"pn_drive_low_v = {point['drive_low_v']:.2f}")
    print(f"pn_drive_high_v = {point['drive_high_v']:.2f}")
    neighbour = point["neighbour"]
    print(f"# CODE {neighbour['code']}, for df/dI")
    print(f"pn_neighbour_amplitude_v = {neighbour['amplitude_v']:.4f}")
    print(f"pn_neighbour_drive_low_v = {neighbour['drive_low_v']:.2f}")
    print(f"pn_neighbour_drive_high_v = {neighbour['drive_high_v']:.2f}")
    print(f"pn_f0_ghz = {point['f0_hz'] / 1e9:.5f}")
    print(f"pn_rp_ohm = {point['rp_ohm']:.1f}")
    print(f"pn_ql = {point['ql']:.2f}")
    print(f"pn_kv_mhz_per_v = {point['kv_hz_per_v'] / 1e6:.1f}")
    print(f"pn_kv_table_mhz_per_v = {point['kv_table_hz_per_v'] / 1e6:.1f}")
    print(f"pn_dfdi_ghz_per_a = {point['dfdi_hz_per_a'] / 1e9:.3f}")
    print(f"pn_f_pair = {worst_noise['f_pair']:.4f}")
    print(f"pn_f_tail = {worst_noise['f_tail']:.4f}")
    print(f"pn_f_series_r = {worst_noise['f_series_r']:.4f}")
    for count, value in sorted(worst_noise["f_by_phases"].items()):
        print(f"pn_f_total_{count}_phases = {value:.4f}")
    print(f"pn_gate_ohm = {max(worst_noise['gate_p_ohm'], worst_noise['gate_n_ohm']):.1f}")
    print(f"pn_tail_pa_per_rthz = {worst_noise['tail_pa_per_rthz']:.1f}")
    for term in TERMS:
        print(f"{term} = {worst_noise[term]:.2f}")
    print(f"pn_1mhz_dbc = {worst_noise['pn_1mhz_dbc']:.2f}")

    point = worst_shorted["point"]
    print(f"# worst point of the shorted core: {place(point)}, at {worst_shorted['phases']} phases")
    print(f"pn_shorted_amplitude_v = {point['amplitude_v']:.4f}")
    print(f"pn_shorted_kv_mhz_per_v = {point['kv_hz_per_v'] / 1e6:.1f}")
    print(f"pn_shorted_dfdi_ghz_per_a = {point['dfdi_hz_per_a'] / 1e9:.3f}")
    print(f"pn_shorted_1mhz_dbc = {worst_shorted['pn_1mhz_dbc']:.2f}")
    print("# F of the shorted core's worst point at 16 and 32 phases; the shorted core runs at "
          + (f"32 phases, as 16 moved F by more than {100 * CONVERGED:g}%" if rerun else "16 phases elsewhere"))
    for count, value in sorted(f_shorted.items()):
        print(f"pn_f_shorted_{count}_phases = {value:.4f}")

    print("# Filter benefit: the shorted core's worst less the filtered core's worst, each core at its own")
    print(f"# operating points. Least benefit at pn point {benefit['least_index']}, "
          f"{place(noise['filtered'][benefit['least_index']]['point'])}.")
    print(f"filter_gain_db = {benefit['gain_db']:.2f}")
    print(f"filter_least_db = {benefit['least_db']:.2f}")
    print(f"filter_least_point = {benefit['least_index']}")
    for band, value in benefit["bands_db"].items():
        print(f"filter_band{band}_db = {value:.2f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
