import math

import numpy as np

# JUDGED POINTS
PN_VTUNES = (0.2, 0.8, 1.4)
PN_CODES = (0, 7)
NEIGHBOUR = {0: 1, 7: 6}  # the code one step away, for df/dI
# Drive amplitudes that bracket the oscillation amplitude of each code at every corner
DRIVES = {0: (0.45, 0.70), 1: (0.45, 0.70), 6: (0.90, 1.30), 7: (0.90, 1.30)}
SCAN_STEP = 0.01


class NoiseBenchError(Exception):
    pass


# TANK TABLE

def row(table, band, level):
    """C over the VTUNE grid for one band and amplitude level, in grid order."""
    points = sorted((point for point in table if point["band"] == band and point["level"] == level),
                    key=lambda point: point["index"])
    if len(points) < 3 or [point["index"] for point in points] != list(range(len(points))):
        raise NoiseBenchError(f"the table has no whole row for BAND {band}, level {level}")
    return [point["c"] for point in points]


def capacitance(table, band, amplitude, vtune, axes, interpolate):
    """C at a tuning voltage and amplitude, as the model blends its two amplitude rows."""
    first, step, a_low, a_high = axes
    weight = min(max((amplitude - a_low) / (a_high - a_low), -0.25), 1.25)
    low = interpolate(row(table, band, "lo"), first, step, vtune)
    high = interpolate(row(table, band, "hi"), first, step, vtune)
    return low + weight * (high - low)


def tuning_gain(table, band, amplitude, vtune, f0_hz, axes, interpolate, delta=0.005):
    """Local Kv in Hz/V from the table's capacitance slope: df/dV = -f/(2C) dC/dV."""
    upper = capacitance(table, band, amplitude, vtune + delta, axes, interpolate)
    lower = capacitance(table, band, amplitude, vtune - delta, axes, interpolate)
    middle = capacitance(table, band, amplitude, vtune, axes, interpolate)
    return -f0_hz / (2 * middle) * (upper - lower) / (2 * delta)


def steepest_vtune(table, band, amplitude, axes, interpolate, span=(0.2, 1.4)):
    """Tuning voltage of the largest capacitance slope in the band, on a 10 mV scan."""
    grid = np.arange(span[0], span[1] + SCAN_STEP / 2, SCAN_STEP)
    slopes = [abs(capacitance(table, band, amplitude, v + 0.005, axes, interpolate)
                  - capacitance(table, band, amplitude, v - 0.005, axes, interpolate)) for v in grid]
    return round(float(grid[int(np.argmax(slopes))]), 3)


def judged_points(table, axes, interpolate, bands=(0, 1, 2, 3)):
    """Band, code and VTUNE of every phase-noise point: 0.2, 0.8, 1.4 V and the steepest tuning."""
    first, step, a_low, a_high = axes
    points = []
    for band in bands:
        for code in PN_CODES:
            nominal = a_low if code == 0 else a_high
            steepest = steepest_vtune(table, band, nominal, axes, interpolate)
            for vtune in PN_VTUNES + (steepest,):
                points.append({"band": band, "code": code, "vtune": vtune, "steepest": vtune == steepest})
    return points


def drive_points(judged):
    """Driven runs for each judged point: its code and the next code, each at two amplitudes."""
    runs = []
    for number, point in enumerate(judged):
        for code in (point["code"], NEIGHBOUR[point["code"]]):
            for amplitude in DRIVES[code]:
                runs.append({"judged": number, "band": point["band"], "code": code, "vtune": point["vtune"],
                             "amplitude": amplitude, "level": "pn", "index": len(runs)})
    return runs


# OPERATING POINT FROM DRIVEN RUNS

def oscillation_amplitude(runs):
    """Amplitude at which the driven admittance with the coil's loss crosses zero.

    The pair's fundamental conductance falls as 1/A when it switches fully, so the net
    conductance is interpolated linearly in 1/A between the two drives.
    """
    if len(runs) != 2:
        raise NoiseBenchError("two driven amplitudes are needed")
    (a1, g1), (a2, g2) = sorted((run["amplitude"], run["g_meas"] + run["g_coil"]) for run in runs)
    if not (a1 < a2 and g2 > g1):
        raise NoiseBenchError(f"net conductance {g1:.3e} S at {a1} V and {g2:.3e} S at {a2} V does not rise "
                              "with amplitude")
    x1, x2 = 1 / a1, 1 / a2
    x0 = x1 - g1 * (x2 - x1) / (g2 - g1)
    if not x0 > 0:
        raise NoiseBenchError("the net conductance has no zero at a positive amplitude")
    amplitude = 1 / x0
    span = a2 - a1
    if not a1 - span / 2 <= amplitude <= a2 + span / 2:
        raise NoiseBenchError(f"oscillation amplitude {amplitude:.3f} V lies far outside the drives {a1} to {a2} V")
    return amplitude


def at_amplitude(runs, amplitude, key):
    """A figure of the two driven runs, linear in amplitude."""
    (a1, v1), (a2, v2) = sorted((run["amplitude"], run[key]) for run in runs)
    return v1 + (v2 - v1) * (amplitude - a1) / (a2 - a1)


def operating_point(runs, coil, i_tail, gm, pair_conductance, resonance):
    """Amplitude, f0, Rp and QL of one code from its two driven runs.

    At the oscillation amplitude the net conductance is zero, so the loaded tank's loss, the
    coil's included, is what the model's pair returns there.
    """
    amplitude = oscillation_amplitude(runs)
    c = at_amplitude(runs, amplitude, "c")
    f0 = resonance(coil["l_diff"], coil["r_diff"], c)
    g_loss = -pair_conductance(amplitude, i_tail, gm)
    if not g_loss > 0:
        raise NoiseBenchError(f"tank loss {g_loss:.3e} S is not positive")
    rp = 1 / g_loss
    return {"amplitude_v": amplitude, "c_f": c, "f0_hz": f0, "rp_ohm": rp, "ql": rp * 2 * math.pi * f0 * c}


def current_gain(f_code, f_neighbour, i_code, i_neighbour):
    """df/dI between two codes one step apart, Hz/A."""
    if i_code == i_neighbour:
        raise NoiseBenchError("the two codes carry the same tail current")
    gain = (f_code - f_neighbour) / (i_code - i_neighbour)
    if not math.isfinite(gain):
        raise NoiseBenchError("df/dI is not finite")
    return gain
