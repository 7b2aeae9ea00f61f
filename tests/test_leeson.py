import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import leeson  # noqa: E402

K = 1.380649e-23
T = 300.0
RP = 250.0
S_TANK = 4 * K * T / RP


def uniform(count):
    return 2 * math.pi * np.arange(count) / count


def crowded(count):
    """A grid that is denser near the zero crossings, at pi/2 and 3 pi/2."""
    u = (np.arange(count) + 0.5) / count
    return np.sort((2 * math.pi * u + 0.9 * np.sin(4 * math.pi * u) / 2) % (2 * math.pi))


# LEESON TERM

def test_hand_case():
    # 10 log10[(2 * 2 * 1.380649e-23 * 300 / 1e-3) * (2.4e9 / (2 * 10 * 1e6))^2] = -126.224
    closed_form = 10 * math.log10(2 * 2 * 1.380649e-23 * 300 / 1e-3 * (2.4e9 / (2 * 10 * 1e6)) ** 2)
    value = leeson.dbc(leeson.leeson_ratio(2.0, 1e-3, 2.4e9, 10.0, 1e6, 300.0))
    assert value == pytest.approx(-126.224, abs=0.1)
    assert value == pytest.approx(closed_form, abs=0.1)


def test_power_and_q_scaling():
    base = leeson.dbc(leeson.leeson_ratio(2.0, 1e-3, 2.4e9, 10.0, 1e6, T))
    assert leeson.dbc(leeson.leeson_ratio(2.0, 2e-3, 2.4e9, 10.0, 1e6, T)) - base == pytest.approx(-3.01, abs=0.01)
    assert leeson.dbc(leeson.leeson_ratio(2.0, 1e-3, 2.4e9, 5.0, 1e6, T)) - base == pytest.approx(6.02, abs=0.01)
    assert leeson.dbc(leeson.leeson_ratio(4.0, 1e-3, 2.4e9, 10.0, 1e6, T)) - base == pytest.approx(3.01, abs=0.01)
    assert leeson.dbc(leeson.leeson_ratio(2.0, 1e-3, 2.4e9, 10.0, 2e6, T)) - base == pytest.approx(-6.02, abs=0.01)


def test_signal_power_uses_peak_amplitude():
    assert leeson.signal_power_w(1.0, 250.0) == pytest.approx(2e-3)
    assert leeson.signal_power_w(2.0, 250.0) == pytest.approx(8e-3)


@pytest.mark.parametrize("arguments", [
    (2.0, 0.0, 2.4e9, 10.0, 1e6, T),
    (2.0, 1e-3, 2.4e9, -10.0, 1e6, T),
    (float("nan"), 1e-3, 2.4e9, 10.0, 1e6, T),
    (2.0, 1e-3, 2.4e9, 10.0, 1e6, None),
])
def test_bad_leeson_inputs_fail(arguments):
    with pytest.raises(leeson.LeesonError):
        leeson.leeson_ratio(*arguments)


# IMPULSE SENSITIVITY

@pytest.mark.parametrize("grid", [uniform(8), uniform(32), crowded(40)])
def test_constant_density_gives_its_ratio(grid):
    densities = np.full(grid.size, 3 * S_TANK)
    assert leeson.noise_factor(grid, densities, RP, T) == pytest.approx(3.0, rel=1e-9)


def test_noise_only_at_zero_crossings_weighs_fully():
    grid = uniform(32)
    at_crossings = np.where(np.isclose(np.cos(grid), 0, atol=1e-9), 5 * S_TANK, 0.0)
    assert np.count_nonzero(at_crossings) == 2
    # two of 32 samples at the full weight of 2
    assert leeson.noise_factor(grid, at_crossings, RP, T) == pytest.approx(5 * 2 * 2 / 32, rel=1e-9)


def test_noise_only_at_peaks_weighs_nothing():
    grid = uniform(32)
    at_peaks = np.where(np.isclose(np.abs(np.cos(grid)), 1), 5 * S_TANK, 0.0)
    assert np.count_nonzero(at_peaks) == 2
    assert leeson.noise_factor(grid, at_peaks, RP, T) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("grid, tolerance", [(uniform(32), 1e-9), (crowded(200), 1e-3)])
def test_cos_squared_profile(grid, tolerance):
    # 2 <sin^2 cos^2> = 1/4, and sin^2 the other way gives 3/4
    assert leeson.noise_factor(grid, 4 * S_TANK * np.cos(grid) ** 2, RP, T) == pytest.approx(1.0, rel=tolerance)
    assert leeson.noise_factor(grid, 4 * S_TANK * np.sin(grid) ** 2, RP, T) == pytest.approx(3.0, rel=tolerance)


def test_weights_of_an_uneven_grid():
    weights = leeson.periodic_weights([0.0, 1.0, 4.0])
    assert weights.sum() == pytest.approx(1.0)
    assert weights == pytest.approx(np.array([(1.0 + 2 * math.pi - 4.0) / 2, 2.0, (3.0 + 2 * math.pi - 4.0) / 2])
                                    / (2 * math.pi))


@pytest.mark.parametrize("angles", [[0.0], [1.0, 0.5, 2.0], [0.0, 1.0, 2 * math.pi], [-0.1, 1.0]])
def test_bad_grids_fail(angles):
    with pytest.raises(leeson.LeesonError):
        leeson.periodic_weights(angles)


@pytest.mark.parametrize("densities", [np.full(7, S_TANK), np.full(8, -S_TANK), np.full(8, np.nan)])
def test_bad_densities_fail(densities):
    with pytest.raises(leeson.LeesonError):
        leeson.noise_factor(uniform(8), densities, RP, T)


# FM TERMS

def test_varactor_gates_give_the_plan_closed_form():
    kv, resistance, kelvin = 516e6, 1080.0, 300.15
    thermal = 4 * K * kelvin * resistance
    ratio = leeson.fm_voltage_ratio(kv, [thermal, thermal], 1e6)
    assert ratio == pytest.approx(kv ** 2 * K * kelvin * resistance / 1e12, rel=1e-9)
    assert leeson.dbc(ratio) == pytest.approx(-119.24, abs=0.01)
    assert leeson.dbc(leeson.fm_voltage_ratio(-kv, [thermal, thermal], 1e6)) == pytest.approx(-119.24, abs=0.01)
    # one gate quiet: half the frequency noise
    assert leeson.dbc(leeson.fm_voltage_ratio(kv, [thermal, 0.0], 1e6)) == pytest.approx(-122.25, abs=0.01)


def test_tail_current_term():
    # (1e9 Hz/A)^2 (100 pA)^2 / (2 (1 MHz)^2) = 5e-15
    assert leeson.fm_current_ratio(1e9, (100e-12) ** 2, 1e6) == pytest.approx(5e-15, rel=1e-9)
    assert leeson.dbc(leeson.fm_current_ratio(2e9, (100e-12) ** 2, 1e6)) == pytest.approx(-136.99, abs=0.01)


@pytest.mark.parametrize("call", [
    lambda: leeson.fm_voltage_ratio(5e8, [], 1e6),
    lambda: leeson.fm_voltage_ratio(5e8, [1e-17, float("nan")], 1e6),
    lambda: leeson.fm_voltage_ratio(float("inf"), [1e-17, 1e-17], 1e6),
    lambda: leeson.fm_current_ratio(1e9, -1e-20, 1e6),
    lambda: leeson.fm_current_ratio(1e9, 1e-20, 0.0),
])
def test_bad_fm_inputs_fail(call):
    with pytest.raises(leeson.LeesonError):
        call()


# TOTAL AND WORST

def test_total_adds_powers():
    one = 10 ** (-12.5)
    assert leeson.total_dbc(one, one) == pytest.approx(-125 + 3.01, abs=0.01)
    assert leeson.total_dbc(one, 0.0) == pytest.approx(-125, abs=1e-9)
    with pytest.raises(leeson.LeesonError):
        leeson.total_dbc(one, float("nan"))
    with pytest.raises(leeson.LeesonError):
        leeson.total_dbc()


def test_worst_in_both_orders():
    quiet = {"point": "BAND 3", "pn_1mhz_dbc": -121.0}
    loud = {"point": "BAND 0", "pn_1mhz_dbc": -112.5}
    assert leeson.worst([quiet, loud])["point"] == "BAND 0"
    assert leeson.worst([loud, quiet])["point"] == "BAND 0"


@pytest.mark.parametrize("results", [
    [],
    [{"pn_1mhz_dbc": -120.0}, {"pn_1mhz_dbc": float("nan")}],
    [{"pn_1mhz_dbc": -120.0}, {"other": -100.0}],
])
def test_worst_of_missing_figures_fails(results):
    with pytest.raises(leeson.LeesonError):
        leeson.worst(results)
