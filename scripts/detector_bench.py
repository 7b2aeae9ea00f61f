#!/usr/bin/env python3
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, column, envelope, frequency, read_wrdata  # noqa: E402
from model_bench import OUTPUT_LOADS, BenchError, run_ngspice  # noqa: E402

VB = 1.0
STEP = 6e-12
HARMONICS = 5
SWEEP_AMPLITUDES = (0.4, 0.6, 0.8, 1.0, 1.2)
SWEEP_DWELL = 300e-9
SWEEP_READ = 30e-9
SWEEP_RAMP = 20e-9
# The 135 ohm sources and the detector's input capacitance lose some of the drive, so a short
# first run at 0.8 V measures that loss and the sweep's drive makes it up at the detector's pins.
SWEEP_CALIBRATION = 0.8
SWEEP_CALIBRATION_DWELL = 100e-9

# In-place points, in rising amplitude so that each hold settles from below: name, CODE, BAND,
# VTUNE, end of the segment and its reading window (s). bottom is the bottom of the amplitude
# range, top02 and top08 its top at both ends of the tuning range.
POINTS = (
    ("bottom", 0, 3, 0.2, 260e-9, 40e-9),
    ("top02", 7, 0, 0.2, 520e-9, 40e-9),
    ("top08", 7, 0, 0.8, 1030e-9, 40e-9),
)

# The flag's threshold is read at top02, after its reading: VREF ramps up and back down through
# the trip, centred on VB + (DET - DREF), and the two trips are averaged so that the comparator's
# delay cancels.
FLAG_START = POINTS[1][4]
FLAG_SPAN = 0.05
FLAG_RATE = 0.4e6
FLAG_END = FLAG_START + 2 * FLAG_SPAN / FLAG_RATE


# A reading that still moves by more than this between its last two windows is not settled.
DRIFT_LIMIT_MV = 3.0


def settled(name, drift_mv):
    if not abs(drift_mv) <= DRIFT_LIMIT_MV:
        raise BenchError(f"{name}: DET - DREF still moves by {drift_mv:.2f} mV between its last two windows")
    return drift_mv


# IN-PLACE DECK

def head(title, header, netlist, root):
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {root}/spice/coils.spice",
        f".include {root}/spice/core.spice",
        f".include {root}/spice/mbaro_tank.spice",
        "",
    ])


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def loads():
    return OUTPUT_LOADS + """
* TESTER LOADS ON THE DC OUTPUTS, FLAG INTO A KIT INVERTER
cdet det 0 1p
cdref dref 0 1p
xflagn flagb flag 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.169 as=0.169 pd=1.82 ps=1.82 nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0
xflagp flagb flag vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.26 as=0.26 pd=2.52 ps=2.52 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
"""


def logic_sources(vdd, code, band):
    lines = ["* LOGIC INPUTS THROUGH 1 KOHM", f"ven en_s 0 {vdd}", "ren en_s en 1k"]
    for index, bit in enumerate(bits(code, 3)):
        lines += [f"vcode{index} code{index}_s 0 {bit * vdd}", f"rcode{index} code{index}_s code{index} 1k"]
    for index, bit in enumerate(bits(band, 2)):
        lines += [f"vband{index} band{index}_s 0 {bit * vdd}", f"rband{index} band{index}_s band{index} 1k"]
    return "\n".join(lines) + "\n"


def inplace_deck(text_head, vdd):
    name, code, band, vtune, _, _ = POINTS[0]
    return text_head + f"""
* SUPPLY AND TESTER SOURCES
vdd vdd 0 {vdd}
iiref vdd iref 25u
riref vdd iref 10meg
vtune_src vtune_src 0 {vtune}
rtune vtune_src vtune 100
vb_src vb_src 0 {VB}
rvb vb_src vb 1k
cvb vb 0 2p

* VREF sits high (FLAG low) until the flag reading sets its ramp.
vref_base vref_base 0 {VB + 0.8}
vref_start vref_start 0 1
bvref vref_src 0 v = v(vref_base) + {FLAG_RATE:g} * (max(time - v(vref_start), 0)
+ - 2 * max(time - v(vref_start) - {FLAG_SPAN / FLAG_RATE:g}, 0))
rvref vref_src vref 1k
cvref vref 0 2p

{logic_sources(vdd, code, band)}
xdut vdd 0 vtune band0 band1 code0 code1 code2 en iref vb vref
+ outp outn det dref flag tankp tankn cs td mbaro_tank
{loads()}
* IMBALANCE: a 40 fC differential kick, about 10 mV on the BAND 3 tank
ikick tankn tankp pulse(0 400u 2n 20p 20p 100p 1)

.control
set num_threads=1
save v(tankp) v(tankn) v(det) v(dref) v(flag) v(vref) v(vb)
stop when time = {POINTS[0][4]:g}
stop when time = {POINTS[1][4]:g}
stop when time = {FLAG_END:g}
tran {STEP:g} {POINTS[2][4]:g} 0 {STEP:g}

* top02: CODE 7, BAND 0
{chr(10).join(f"alter vcode{index} dc = {bit * vdd}" for index, bit in enumerate(bits(POINTS[1][1], 3)))}
{chr(10).join(f"alter vband{index} dc = {bit * vdd}" for index, bit in enumerate(bits(POINTS[1][2], 2)))}
alter vtune_src dc = {POINTS[1][3]}
resume

* flag: ramp centred on the detector's own reading
let transfer = v(det) - v(dref)
meas tran flag_centre avg transfer from={POINTS[1][4] - POINTS[1][5]:g} to={POINTS[1][4]:g}
let base = {VB} + flag_centre - {FLAG_SPAN / 2:g}
alter vref_base dc = $&base
alter vref_start dc = {FLAG_START:g}
resume

* top08: VTUNE to 0.8 V, VREF back above the threshold
alter vref_start dc = 1
alter vref_base dc = {VB + 0.8}
alter vtune_src dc = {POINTS[2][3]}
resume

wrdata inplace.txt v(tankp) v(tankn) v(det) v(dref) v(flag) v(vref) v(vb)
.endc
.end
"""


# SWEEP DECK

def sweep_deck(text_head, vdd, f0, terms_p, terms_n, scales, dwell=SWEEP_DWELL, name="sweep"):
    """Detector and comparator driven by the tank's own node waveforms, scaled in steps."""
    # The scale ramps over many cycles, because a step would leave a DC step on the coupling MIMs
    # that decays only with the gate bias's time constant.
    pwl = ["0 0"]
    for index, scale in enumerate(scales):
        start = index * dwell
        pwl += [f"{start + SWEEP_RAMP:.6g} {scale:.6g}", f"{start + dwell:.6g} {scale:.6g}"]

    def node(terms):
        mean, pairs = terms
        parts = [f"{mean:.6g}"]
        ac = []
        for k, (a, b) in enumerate(pairs, start=1):
            ac.append(f"{a:.6g} * cos({2 * math.pi * k * f0:.9g} * time) + {b:.6g} * sin({2 * math.pi * k * f0:.9g} * time)")
        parts.append("v(scale) * (" + " + ".join(ac) + ")")
        return " + ".join(parts)

    stop = len(scales) * dwell
    lines = [text_head,
             "* SUPPLY AND BIAS",
             f"vdd vdd 0 {vdd}",
             "iref vdd nbias 25u",
             "riref vdd nbias 10meg",
             "xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 "
             "nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0",
             f"vvb vb_force 0 {VB}",
             "rvb vb_force vb 1k",
             "cvb vb 0 2p",
             f"vvref vref_force 0 {VB + 0.8}",
             "rvref vref_force vref 1k",
             "cvref vref 0 2p",
             "",
             "* TANK NODES: the running tank's harmonics and common mode, scaled",
             "vscale scale 0 pwl(" + " ".join(pwl) + ")",
             f"bsrcp srcp 0 v = {node(terms_p)}",
             f"bsrcn srcn 0 v = {node(terms_n)}",
             "* 135 ohm a side is half the loaded tank's parallel resistance at 2.4 GHz.",
             "rsrcp srcp tankp 135",
             "rsrcn srcn tankn 135",
             "",
             "xdet tankp tankn vb vref det dref dth nbias vdd 0 detector",
             "xcmp det dth flag nbias vdd 0 comparator",
             "cflag flag 0 10f",
             "cdet det 0 1p",
             "cdref dref 0 1p",
             "",
             ".control",
             "set num_threads=1",
             "save v(tankp) v(tankn) v(det) v(dref)",
             f"tran {STEP:g} {stop:g} 0 {STEP:g}",
             f"wrdata {name}.txt v(tankp) v(tankn) v(det) v(dref)",
             ".endc",
             ".end",
             ""]
    return "\n".join(lines)


# ANALYSIS

def window(t, values, start, stop):
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 16:
        raise BenchError(f"only {inside.sum()} points between {start:g} and {stop:g} s")
    return t[inside], values[inside]


def peak_amplitude(t, diff, start, stop):
    """Mean cycle peak of a differential signal: the mean of its half-cycle peaks of |diff|."""
    times, values = window(t, diff, start, stop)
    try:
        _, peaks = envelope(times, values - np.mean(values))
    except MeasureError as error:
        raise BenchError(str(error))
    if peaks.size < 8:
        raise BenchError(f"{peaks.size} half cycles between {start:g} and {stop:g} s, at least 8 needed")
    spread = (peaks.max() - peaks.min()) / peaks.mean()
    if spread > 0.02:
        raise BenchError(f"the amplitude moves by {100 * spread:.1f}% between {start:g} and {stop:g} s")
    return float(np.mean(peaks))


def mean_level(t, values, start, stop):
    times, data = window(t, values, start, stop)
    return float(np.trapezoid(data, times) / (times[-1] - times[0]))


def fourier_terms(t, v, f0, stop, periods, harmonics=HARMONICS, samples=64):
    """Mean and (cos, sin) amplitudes of harmonics 1..N over the last whole periods before stop."""
    begin = stop - periods / f0
    if begin < t[0]:
        raise BenchError(f"{periods} periods of {f0:g} Hz do not fit before {stop:g} s")
    count = periods * samples
    grid = begin + np.arange(count) * (periods / f0) / count
    uniform = np.interp(grid, t, v)
    bins = np.fft.rfft(uniform) / count
    pairs = [(2 * bins[k * periods].real, -2 * bins[k * periods].imag) for k in range(1, harmonics + 1)]
    return float(bins[0].real), pairs


def error_pct(transfer, amplitude):
    """Signed error of DET - DREF against half the differential peak amplitude, in percent."""
    if not amplitude > 0:
        raise BenchError(f"amplitude {amplitude:g} V")
    return 100 * (2 * transfer / amplitude - 1)


def flag_trips(t, flag, vref, vb, vdd, start, middle, stop):
    """Threshold amplitude 2 (VREF - VB) where FLAG falls on the rising ramp and rises on the falling one."""
    half = vdd / 2
    trips = []
    for first, last, falling in ((start, middle, True), (middle, stop, False)):
        times, level = window(t, flag, first, last)
        above = level > half
        if falling:
            index = np.nonzero(above[:-1] & ~above[1:])[0]
        else:
            index = np.nonzero(~above[:-1] & above[1:])[0]
        if index.size != 1:
            raise BenchError(f"FLAG crosses {half:g} V {index.size} times between {first:g} and {last:g} s, "
                             "once expected")
        k = index[0]
        moment = times[k] + (half - level[k]) * (times[k + 1] - times[k]) / (level[k + 1] - level[k])
        trips.append(2 * (float(np.interp(moment, t, vref)) - float(np.interp(moment, t, vb))))
    return trips


def analyse_inplace(path, vdd):
    data = read_wrdata(path)
    t, tankp = column(data, 1)
    tankn = column(data, 2)[1]
    det, dref = column(data, 3)[1], column(data, 4)[1]
    flag, vref, vb = column(data, 5)[1], column(data, 6)[1], column(data, 7)[1]
    diff = tankp - tankn
    common = (tankp + tankn) / 2
    results = {}
    for name, code, band, vtune, end, length in POINTS:
        amplitude = peak_amplitude(t, diff, end - length, end)
        transfer = mean_level(t, det - dref, end - length, end)
        early = mean_level(t, det - dref, end - 2 * length, end - length)
        f0 = frequency(t, diff, end - length, end)
        periods = int(length * f0 * 0.9)
        cm = fourier_terms(t, common, f0, end, periods)[1][1]
        results[name] = {"amplitude_v": amplitude, "transfer_v": transfer, "error_pct": error_pct(transfer, amplitude),
                         "drift_mv": settled(name, 1000 * (transfer - early)), "f0_hz": f0,
                         "cm_2f0_mv": 1000 * math.hypot(*cm)}
        if name == POINTS[2][0]:
            results["terms"] = (f0, fourier_terms(t, tankp, f0, end, periods),
                                fourier_terms(t, tankn, f0, end, periods), amplitude)

    middle = FLAG_START + FLAG_SPAN / FLAG_RATE
    rising, falling = flag_trips(t, flag, vref, vb, vdd, FLAG_START, middle, FLAG_END)
    running = peak_amplitude(t, diff, FLAG_START, FLAG_END)
    threshold = (rising + falling) / 2
    results["flag"] = {"running_v": running, "trip_rising_v": rising, "trip_falling_v": falling,
                       "error_pct": 100 * abs(running - threshold) / threshold}
    return results


def analyse_sweep(path, count, dwell=SWEEP_DWELL, judged=True):
    data = read_wrdata(path)
    t, tankp = column(data, 1)
    tankn, det, dref = column(data, 2)[1], column(data, 3)[1], column(data, 4)[1]
    rows = []
    for index in range(count):
        stop = (index + 1) * dwell
        start = stop - SWEEP_READ
        amplitude = peak_amplitude(t, tankp - tankn, start, stop)
        transfer = mean_level(t, det - dref, start, stop)
        early = mean_level(t, det - dref, start - SWEEP_READ, start)
        rows.append({"amplitude_v": amplitude, "transfer_v": transfer, "error_pct": error_pct(transfer, amplitude),
                     "drift_mv": 1000 * (transfer - early)})
        if judged:
            settled(f"sweep step {index + 1}", rows[-1]["drift_mv"])
    return rows


def sweep_name(target):
    """Prefix of a sweep step's figures: sweep04 for 0.4 V."""
    return f"sweep{round(10 * target):02d}"


def worst(errors):
    """The error of largest magnitude, with its sign."""
    errors = list(errors)
    if not errors:
        raise BenchError("no errors to judge")
    return max(errors, key=abs)


def figures(results, sweep):
    """Every printed figure, in order; error_pct is the largest magnitude in place or swept."""
    lines = []
    for name, *_ in POINTS:
        point = results[name]
        lines += [(f"{name}_amplitude_v", point["amplitude_v"]), (f"{name}_transfer_v", point["transfer_v"]),
                  (f"{name}_error_pct", point["error_pct"]),
                  (f"{name}_drift_mv", point["drift_mv"]), (f"{name}_cm_2f0_mv", point["cm_2f0_mv"]),
                  (f"{name}_f0_ghz", point["f0_hz"] / 1e9)]
    if len(sweep) != len(SWEEP_AMPLITUDES):
        raise BenchError(f"{len(sweep)} sweep steps, {len(SWEEP_AMPLITUDES)} expected")
    for target, row in zip(SWEEP_AMPLITUDES, sweep):
        tag = sweep_name(target)
        lines += [(f"{tag}_amplitude_v", row["amplitude_v"]), (f"{tag}_transfer_v", row["transfer_v"]),
                  (f"{tag}_error_pct", row["error_pct"]),
                  (f"{tag}_drift_mv", row["drift_mv"])]
    flag = results["flag"]
    lines += [("flag_running_v", flag["running_v"]), ("flag_trip_rising_v", flag["trip_rising_v"]),
              ("flag_trip_falling_v", flag["trip_falling_v"]), ("flag_error_pct", flag["error_pct"])]
    inplace = worst(results[name]["error_pct"] for name, *_ in POINTS)
    swept = worst(row["error_pct"] for row in sweep)
    lines += [("inplace_error_pct", inplace), ("sweep_error_pct", swept),
              ("error_pct", max(abs(inplace), abs(swept)))]
    return lines


def main():
    try:
        directory, header, netlist = (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                                      os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"detector_bench.py: signoff environment lacks {error}", file=sys.stderr)
        return 1
    root = os.getcwd()
    text_head = head("MBARO-tank detector read in place", header, netlist, root)

    try:
        run_ngspice(directory, "inplace", inplace_deck(text_head, vdd))
        results = analyse_inplace(os.path.join(directory, "inplace.txt"), vdd)
        f0, terms_p, terms_n, amplitude = results.pop("terms")
        sweep_head = head("MBARO-tank detector driven by the tank's own waveform", header, netlist, root)
        trial = SWEEP_CALIBRATION / amplitude
        run_ngspice(directory, "calibration", sweep_deck(sweep_head, vdd, f0, terms_p, terms_n, [trial],
                                                         SWEEP_CALIBRATION_DWELL, "calibration"))
        reached = analyse_sweep(os.path.join(directory, "calibration.txt"), 1, SWEEP_CALIBRATION_DWELL,
                                judged=False)[0]
        gain = reached["amplitude_v"] / SWEEP_CALIBRATION
        if not 0.5 < gain < 1.5:
            raise BenchError(f"the detector's pins reach {reached['amplitude_v']:.3g} V of a "
                             f"{SWEEP_CALIBRATION} V drive")
        scales = [target / (amplitude * gain) for target in SWEEP_AMPLITUDES]
        run_ngspice(directory, "sweep", sweep_deck(sweep_head, vdd, f0, terms_p, terms_n, scales))
        sweep = analyse_sweep(os.path.join(directory, "sweep.txt"), len(scales))
    except (BenchError, MeasureError) as error:
        print(f"detector_bench.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures(results, sweep):
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
