import math

import numpy as np

BOLTZMANN = 1.380649e-23  # J/K


class LeesonError(Exception):
    pass


def kelvin(temp_c):
    return temp_c + 273.15


def _positive(name, value):
    if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value > 0):
        raise LeesonError(f"{name} must be a positive finite number, got {value!r}")
    return float(value)


# TANK

def signal_power_w(amplitude_v, rp_ohm):
    """Power that the loaded tank dissipates at a differential peak amplitude A: A^2 / (2 Rp)."""
    return _positive("amplitude_v", amplitude_v) ** 2 / (2 * _positive("rp_ohm", rp_ohm))


def tank_noise_a2_per_hz(rp_ohm, temp_k):
    """One-sided current noise density of the loaded tank's parallel resistance, 4 k T / Rp."""
    return 4 * BOLTZMANN * _positive("temp_k", temp_k) / _positive("rp_ohm", rp_ohm)


# LEESON

def leeson_ratio(noise_factor, power_w, f0_hz, ql, offset_hz, temp_k):
    """L(df) = (2 F k T / Psig) (f0 / (2 QL df))^2, as a ratio per hertz (not in dB).

    The factor 2 k T / Psig is the tank's white noise against the carrier, split evenly
    into the amplitude and the phase, and f0 / (2 QL df) is the tank's voltage gain from a
    current at f0 + df back to the carrier's own phase.
    """
    if not (math.isfinite(noise_factor) and noise_factor >= 0):
        raise LeesonError(f"noise factor must be a finite number of 0 or more, got {noise_factor!r}")
    power_w = _positive("power_w", power_w)
    f0_hz = _positive("f0_hz", f0_hz)
    ql = _positive("ql", ql)
    offset_hz = _positive("offset_hz", offset_hz)
    temp_k = _positive("temp_k", temp_k)
    return 2 * noise_factor * BOLTZMANN * temp_k / power_w * (f0_hz / (2 * ql * offset_hz)) ** 2


def dbc(ratio):
    if not (math.isfinite(ratio) and ratio > 0):
        raise LeesonError(f"cannot express {ratio!r} in dBc/Hz")
    return 10 * math.log10(ratio)


# IMPULSE SENSITIVITY

def periodic_weights(angles_rad):
    """Trapezoid weights of a periodic grid over one cycle, summing to 1.

    The angles may be spaced unevenly (denser near the zero crossings, for example), must
    lie in [0, 2 pi) and must rise strictly.
    """
    angles = np.asarray(angles_rad, dtype=float)
    if angles.ndim != 1 or angles.size < 2:
        raise LeesonError("a phase grid needs two angles or more")
    if not np.all(np.isfinite(angles)) or angles[0] < 0 or angles[-1] >= 2 * math.pi:
        raise LeesonError("phase angles must lie in [0, 2 pi)")
    if np.any(np.diff(angles) <= 0):
        raise LeesonError("phase angles must rise strictly")
    after = np.roll(angles, -1)
    after[-1] += 2 * math.pi
    before = np.roll(angles, 1)
    before[0] -= 2 * math.pi
    return (after - before) / 2 / (2 * math.pi)


def isf_weight(angles_rad):
    """Gamma^2 / Gamma_rms^2 of a sinusoidal tank, v = A cos(theta) and Gamma ~ sin(theta).

    A charge injected at a zero crossing moves the phase most (weight 2), and one at a peak
    moves only the amplitude (weight 0). The mean over a cycle is 1, so a stationary noise
    keeps its density.
    """
    return 2 * np.sin(np.asarray(angles_rad, dtype=float)) ** 2


def effective_density(angles_rad, densities):
    """Stationary density with the same phase noise as a cyclostationary one, <S Gamma^2> / <Gamma^2>.

    Gamma_rms^2 is taken on the same grid, so that a constant density keeps its value on an
    uneven grid too.
    """
    densities = np.asarray(densities, dtype=float)
    weights = periodic_weights(angles_rad)
    if densities.shape != weights.shape:
        raise LeesonError(f"{densities.size} densities for {weights.size} phases")
    if not np.all(np.isfinite(densities)) or np.any(densities < 0):
        raise LeesonError("noise densities must be finite and not negative")
    sensitivity = weights * isf_weight(angles_rad)
    if not np.sum(sensitivity) > 0:
        raise LeesonError("the phase grid holds only peaks, where the sensitivity is zero")
    return float(np.sum(sensitivity * densities) / np.sum(sensitivity))


def noise_factor(angles_rad, densities_a2_per_hz, rp_ohm, temp_k):
    """F of the frozen-phase current noise into the tank, against the loaded tank's own 4 k T / Rp.

    The densities must hold every source once: the coil's loss, and the active circuit's
    noise with the thermal noise of its own losses. The tank's loss is then counted once,
    because Rp only scales the reference.
    """
    return effective_density(angles_rad, densities_a2_per_hz) / tank_noise_a2_per_hz(rp_ohm, temp_k)


# FM TERMS

def fm_voltage_ratio(kv_hz_per_v, gate_densities_v2_per_hz, offset_hz):
    """Phase noise of independent noise voltages on the varactor gates, through the local Kv.

    Kv is the gain from VTUNE, which moves every gate together. Each gate moves only its own
    half of the differential varactor, so its own gain is Kv / 2 for two gates, and its
    frequency noise is (Kv / 2)^2 S_v (Hz^2/Hz, one-sided). Narrow-band FM gives
    L = S_f / (2 df^2). Summed over the two gates this is Kv^2 (S_vp + S_vn) / (8 df^2),
    which is Kv^2 k T R / df^2 when each gate sees the thermal noise 4 k T R of its resistor.
    """
    kv = abs(float(kv_hz_per_v))
    if not math.isfinite(kv):
        raise LeesonError(f"Kv must be finite, got {kv_hz_per_v!r}")
    densities = np.asarray(gate_densities_v2_per_hz, dtype=float)
    if densities.ndim != 1 or densities.size < 1:
        raise LeesonError("need the noise density of at least one varactor gate")
    if not np.all(np.isfinite(densities)) or np.any(densities < 0):
        raise LeesonError("gate noise densities must be finite and not negative")
    offset_hz = _positive("offset_hz", offset_hz)
    gate_gain = kv / densities.size
    return float(np.sum(gate_gain ** 2 * densities) / (2 * offset_hz ** 2))


def fm_current_ratio(dfdi_hz_per_a, density_a2_per_hz, offset_hz):
    """Phase noise of the tail's output noise current through df/dI: (df/dI)^2 S_I / (2 df^2)."""
    slope = abs(float(dfdi_hz_per_a))
    if not math.isfinite(slope):
        raise LeesonError(f"df/dI must be finite, got {dfdi_hz_per_a!r}")
    if not (math.isfinite(density_a2_per_hz) and density_a2_per_hz >= 0):
        raise LeesonError(f"tail noise density must be finite and not negative, got {density_a2_per_hz!r}")
    return slope ** 2 * density_a2_per_hz / (2 * _positive("offset_hz", offset_hz) ** 2)


# TOTAL AND WORST

def total_dbc(*ratios):
    """Sum of uncorrelated terms, each a ratio per hertz, in dBc/Hz."""
    if not ratios:
        raise LeesonError("no terms to add")
    for ratio in ratios:
        if not (math.isfinite(ratio) and ratio >= 0):
            raise LeesonError(f"a phase-noise term must be finite and not negative, got {ratio!r}")
    return dbc(sum(ratios))


def worst(results, key="pn_1mhz_dbc"):
    """The result with the highest phase noise. Every result must hold a finite figure."""
    results = list(results)
    if not results:
        raise LeesonError("no operating points to pick the worst from")
    for result in results:
        value = result.get(key) if isinstance(result, dict) else None
        if value is None or not math.isfinite(value):
            raise LeesonError(f"an operating point has no finite {key}: {result!r}")
    return max(results, key=lambda result: result[key])
