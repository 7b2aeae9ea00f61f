import math

import numpy as np

# JUDGED POINTS
PN_VTUNES = (0.2, 0.8, 1.4)
PN_CODES = (0, 7)
NEIGHBOUR = {0: 1, 7: 6}  # the code one step away, for df/dI
SCAN_STEP = 0.01

# DRIVES
AMPLITUDE_STEP = 0.05         # grid of the drives around each code's operating amplitude
AMPLITUDE_SPAN = (0.1, 2.5)   # no drive outside this
TUNING_STEP = 0.01            # driven Kv
TUNING_SPAN = (0.2, 1.4)


class NoiseBenchError(Exception):
    pass


# TANK TABLE

def row(table, band, level, key="c"):
    """C (or another figure) over the VTUNE grid for one band and amplitude level, in grid order."""
    points = sorted((point for point in table if point["band"] == band and point["level"] == level),
                    key=lambda point: point["index"])
    if len(points) < 3 or [point["index"] for point in points] != list(range(len(points))):
        raise NoiseBenchError(f"the table has no whole row for BAND {band}, level {level}")
    return [point[key] for point in points]


def capacitance(table, band, amplitude, vtune, axes, interpolate, key="c"):
    """C at a tuning voltage and amplitude, as the model blends its two amplitude rows."""
    first, step, a_low, a_high = axes
    weight = min(max((amplitude - a_low) / (a_high - a_low), -0.25), 1.25)
    low = interpolate(row(table, band, "lo", key), first, step, vtune)
    high = interpolate(row(table, band, "hi", key), first, step, vtune)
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


def predicted_amplitude(net, span=AMPLITUDE_SPAN, steps=240):
    """First amplitude at which a net conductance function of amplitude turns positive.

    Only a starting guess for the drives, so a function with no sign change gives the end
    of the span that is nearer to zero.
    """
    grid = np.linspace(span[0], span[1], steps + 1)
    values = np.array([net(amplitude) for amplitude in grid])
    if not np.all(np.isfinite(values)):
        raise NoiseBenchError("the predicted net conductance is not finite")
    rising = np.flatnonzero((values[:-1] < 0) & (values[1:] >= 0))
    if rising.size:
        index = int(rising[0])
        a1, a2, g1, g2 = grid[index], grid[index + 1], values[index], values[index + 1]
        return float(a1 - g1 * (a2 - a1) / (g2 - g1))
    return float(grid[-1] if values[-1] < 0 else grid[0])


# AMPLITUDE DRIVES

def grid_index(amplitude):
    return int(round(amplitude / AMPLITUDE_STEP))


def grid_amplitude(index):
    return round(index * AMPLITUDE_STEP, 6)


def first_drives(estimate, spread=1.0):
    """Grid drives to start from: around the estimate, or at it and at spread times it."""
    if spread == 1.0:
        return bracket(estimate)
    drives = sorted({grid_amplitude(grid_index(estimate)), grid_amplitude(grid_index(estimate * spread))})
    if len(drives) < 2 or drives[0] < AMPLITUDE_SPAN[0] or drives[-1] > AMPLITUDE_SPAN[1]:
        raise NoiseBenchError(f"no two drives from {estimate:.3f} V to {spread:g} times it within "
                              f"{AMPLITUDE_SPAN[0]} to {AMPLITUDE_SPAN[1]} V")
    return drives


def bracket(estimate):
    """The two grid drives on either side of an amplitude estimate."""
    if not math.isfinite(estimate):
        raise NoiseBenchError(f"amplitude estimate {estimate!r} is not finite")
    low = int(math.floor(estimate / AMPLITUDE_STEP + 1e-9))
    drives = [grid_amplitude(low), grid_amplitude(low + 1)]
    if drives[0] < AMPLITUDE_SPAN[0] or drives[1] > AMPLITUDE_SPAN[1]:
        raise NoiseBenchError(f"amplitude estimate {estimate:.3f} V lies outside {AMPLITUDE_SPAN[0]} to "
                              f"{AMPLITUDE_SPAN[1]} V")
    return drives


def net_conductances(runs):
    """(amplitude, net conductance with the coil's loss) of each drive, by amplitude, one per grid step."""
    pairs = sorted((run["amplitude"], run["g_meas"] + run["g_coil"]) for run in runs)
    if not pairs:
        raise NoiseBenchError("no driven amplitudes")
    for amplitude, g in pairs:
        if not (math.isfinite(amplitude) and math.isfinite(g)):
            raise NoiseBenchError(f"drive at {amplitude} V has net conductance {g}")
    indices = [grid_index(amplitude) for amplitude, _ in pairs]
    if len(set(indices)) != len(indices):
        raise NoiseBenchError("two drives at the same amplitude")
    return pairs


def zero_in_inverse(a1, g1, a2, g2):
    """Zero of a conductance taken as linear in 1/A through two drives.

    A fully switched pair's fundamental conductance falls as 1/A, so the net conductance
    is nearly linear in 1/A.
    """
    x1, x2 = 1 / a1, 1 / a2
    if g1 == g2:
        return math.nan
    x0 = x1 - g1 * (x2 - x1) / (g2 - g1)
    return 1 / x0 if x0 > 0 else math.nan


def crossing(pairs):
    """Index i where the net conductance turns from negative at drive i to positive at drive i + 1."""
    for index in range(len(pairs) - 1):
        if pairs[index][1] < 0 <= pairs[index + 1][1]:
            return index
    return None


def next_drives(runs):
    """Grid drives still needed to bracket the operating amplitude by adjacent drives, or []."""
    pairs = net_conductances(runs)
    done = {grid_index(amplitude) for amplitude, _ in pairs}
    index = crossing(pairs)
    if index is not None:
        (a1, g1), (a2, g2) = pairs[index], pairs[index + 1]
        if grid_index(a2) - grid_index(a1) == 1:
            return []
        estimate = zero_in_inverse(a1, g1, a2, g2)
        estimate = min(max(estimate, a1 + 1e-6), a2 - 1e-6) if math.isfinite(estimate) else 0.5 * (a1 + a2)
        return [drive for drive in bracket(estimate) if grid_index(drive) not in done]

    # all on one side: extrapolate from the two drives nearest the zero
    above = all(g < 0 for _, g in pairs)
    if not above and any(g < 0 for _, g in pairs):
        raise NoiseBenchError("the net conductance falls with amplitude between the drives "
                              + ", ".join(f"{a:.2f} V {g:.3e} S" for a, g in pairs))
    if len(pairs) < 2:
        raise NoiseBenchError("an amplitude outside a single drive cannot be placed")
    (a1, g1), (a2, g2) = pairs[-2:] if above else pairs[:2]
    estimate = zero_in_inverse(a1, g1, a2, g2)
    if not (g2 > g1 and math.isfinite(estimate)):
        raise NoiseBenchError(f"net conductance {g1:.3e} S at {a1} V and {g2:.3e} S at {a2} V does not rise "
                              "with amplitude")
    drives = [drive for drive in bracket(estimate) if grid_index(drive) not in done]
    if drives:
        return drives
    edge = grid_index(pairs[-1][0]) + 1 if above else grid_index(pairs[0][0]) - 1
    return [grid_amplitude(edge)]


def operating_amplitude(runs):
    """Amplitude where the net conductance is zero, from the two adjacent grid drives around it.

    Raises when no adjacent pair of drives brackets the zero, so that an amplitude is never
    taken from outside its drives.
    """
    pairs = net_conductances(runs)
    index = crossing(pairs)
    lowest, highest = pairs[0][0], pairs[-1][0]
    if index is None:
        side = "above" if pairs[-1][1] < 0 else "below"
        raise NoiseBenchError(f"the operating amplitude lies {side} the drives {lowest:.2f} to {highest:.2f} V")
    (a1, g1), (a2, g2) = pairs[index], pairs[index + 1]
    if grid_index(a2) - grid_index(a1) != 1:
        raise NoiseBenchError(f"the operating amplitude lies between drives {a1:.2f} and {a2:.2f} V, more than "
                              f"{AMPLITUDE_STEP} V apart")
    amplitude = zero_in_inverse(a1, g1, a2, g2)
    if not a1 - 1e-9 <= amplitude <= a2 + 1e-9:
        raise NoiseBenchError(f"operating amplitude {amplitude:.4f} V falls outside its drives {a1:.2f} to {a2:.2f} V")
    return min(max(amplitude, a1), a2), (a1, a2)


def at_amplitude(runs, amplitude, key, drives):
    """A figure of the two bracketing drives, linear in amplitude."""
    (a1, v1), (a2, v2) = [(run["amplitude"], run[key]) for run in sorted(runs, key=lambda run: run["amplitude"])
                          if grid_index(run["amplitude"]) in (grid_index(drives[0]), grid_index(drives[1]))]
    return v1 + (v2 - v1) * (amplitude - a1) / (a2 - a1)


def operating_point(runs, coil, i_tail, gm, pair_conductance, resonance):
    """Amplitude, f0, Rp and QL of one code from its driven runs.

    At the operating amplitude the net conductance is zero, so the loaded tank's loss, the
    coil's included, is what the model's pair returns there.
    """
    amplitude, drives = operating_amplitude(runs)
    c = at_amplitude(runs, amplitude, "c", drives)
    f0 = resonance(coil["l_diff"], coil["r_diff"], c)
    g_loss = -pair_conductance(amplitude, i_tail, gm)
    if not g_loss > 0:
        raise NoiseBenchError(f"tank loss {g_loss:.3e} S is not positive")
    rp = 1 / g_loss
    return {"amplitude_v": amplitude, "drive_low_v": drives[0], "drive_high_v": drives[1], "c_f": c, "f0_hz": f0,
            "rp_ohm": rp, "ql": rp * 2 * math.pi * f0 * c}


def current_gain(f_code, f_neighbour, i_code, i_neighbour):
    """df/dI between two codes one step apart, Hz/A."""
    if i_code == i_neighbour:
        raise NoiseBenchError("the two codes carry the same tail current")
    gain = (f_code - f_neighbour) / (i_code - i_neighbour)
    if not math.isfinite(gain):
        raise NoiseBenchError("df/dI is not finite")
    return gain


# DRIVEN KV

def tuning_steps(vtune):
    """Two tuning voltages one step apart about a point, kept inside the tuning range."""
    low, high = vtune - TUNING_STEP / 2, vtune + TUNING_STEP / 2
    if low < TUNING_SPAN[0]:
        low, high = TUNING_SPAN[0], TUNING_SPAN[0] + TUNING_STEP
    elif high > TUNING_SPAN[1]:
        low, high = TUNING_SPAN[1] - TUNING_STEP, TUNING_SPAN[1]
    return round(low, 6), round(high, 6)


def driven_kv(runs, coil, resonance):
    """Kv in Hz/V from two driven runs at one amplitude and two tuning voltages."""
    if len(runs) != 2:
        raise NoiseBenchError(f"driven Kv needs two runs, got {len(runs)}")
    low, high = sorted(runs, key=lambda run: run["vtune"])
    step = high["vtune"] - low["vtune"]
    if not step > 0:
        raise NoiseBenchError("the two Kv runs are at the same tuning voltage")
    if abs(high["amplitude"] - low["amplitude"]) > 1e-9:
        raise NoiseBenchError("the two Kv runs are at different amplitudes")
    f_low = resonance(coil["l_diff"], coil["r_diff"], low["c"])
    f_high = resonance(coil["l_diff"], coil["r_diff"], high["c"])
    return (f_high - f_low) / step
