import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import model_bench as bench  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def record(g, c, f=2.4e9, amplitude=0.8, periods=12, harmonic=0.0):
    """Drive v = A sin on an uneven time grid, current G v + C dv/dt plus a third harmonic."""
    rng = np.random.default_rng(7)
    steps = rng.uniform(2e-12, 8e-12, size=int(periods / f / 5e-12) + 50)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t <= periods / f]
    w = 2 * math.pi * f
    v = 1.8 + amplitude * np.sin(w * t) - 1.8
    i = g * v + c * amplitude * w * np.cos(w * t) + harmonic * np.sin(3 * w * t) + 2e-3
    return t, v, i


# FUNDAMENTAL ADMITTANCE

@pytest.mark.parametrize("g", [-2.5e-3, 3.0e-3])
def test_admittance_gives_known_loss_and_capacitance(g):
    c = 2.6e-12
    t, v, i = record(g, c, harmonic=1e-3)
    y = bench.admittance(t, v, i, 2.4e9, 8)
    assert y.real == pytest.approx(g, rel=2e-3)
    assert y.imag / (2 * math.pi * 2.4e9) == pytest.approx(c, rel=2e-3)


def test_admittance_needs_enough_periods():
    t, v, i = record(1e-3, 1e-12, periods=4)
    with pytest.raises(MeasureError):
        bench.admittance(t, v, i, 2.4e9, 8)


def test_admittance_rejects_nan_and_missing_drive():
    t, v, i = record(1e-3, 1e-12)
    broken = i.copy()
    broken[40] = np.nan
    with pytest.raises(MeasureError):
        bench.admittance(t, v, broken, 2.4e9, 8)
    with pytest.raises(MeasureError):
        bench.admittance(t, np.zeros_like(v), i, 2.4e9, 8)


@pytest.mark.parametrize("lag", [0.0, 0.6])
def test_waveform_at_the_tank_phases(lag):
    # Tank A cos(w t + 0.3), source node at 2f0 with a lag: the two halves of the cycle differ
    f = 2.4e9
    t = np.linspace(0, 10 / f, 4001)
    w = 2 * math.pi * f
    tank = 0.9 * np.cos(w * t + 0.3)
    cs = 0.45 + 0.1 * np.cos(2 * (w * t + 0.3) - lag)
    values = bench.phase_waveform(t, tank, cs, f, 8, count=16)
    angles = 2 * math.pi * np.arange(16) / 16
    assert values == pytest.approx(0.45 + 0.1 * np.cos(2 * angles - lag), abs=1e-4)
    if lag:
        assert values[2] != pytest.approx(values[14], abs=1e-3)


def test_waveform_of_a_garbled_record_fails():
    f = 2.4e9
    t = np.linspace(0, 10 / f, 4001)
    tank = np.cos(2 * math.pi * f * t)
    broken = tank.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        bench.phase_waveform(t, tank, broken, f, 8)
    with pytest.raises(MeasureError):
        bench.phase_waveform(t, tank, tank[:-1], f, 8)
    with pytest.raises(MeasureError):
        bench.phase_waveform(t, tank, tank, f, 12)


def test_trap_factor_is_small_and_above_one():
    assert bench.trap_factor(2.4e9, 10e-12) == pytest.approx(1 + (math.pi * 2.4e9 * 10e-12) ** 2 / 3, rel=1e-5)


# PAIR AND RESONANCE

def test_pair_conductance_limits():
    assert bench.pair_conductance(1e-4, 4e-3, 24e-3) == pytest.approx(-12e-3, rel=1e-3)
    assert bench.pair_conductance(20.0, 4e-3, 24e-3) == pytest.approx(-2 * 4e-3 / (math.pi * 20.0), rel=2e-3)


def test_resonance_of_two_nanohenry_coil():
    f = bench.resonance(2e-9, 0.0, 2.2e-12)
    assert f == pytest.approx(1 / (2 * math.pi * math.sqrt(2e-9 * 2.2e-12)), rel=1e-9)
    assert bench.resonance(2e-9, 2.5, 2.2e-12) < f


def test_project_coil_is_two_nanohenry():
    coil = bench.read_coil(os.path.join(ROOT, "spice", "coils.spice"))
    assert coil["l_diff"] == pytest.approx(2.0e-9, rel=1e-3)
    assert coil["r_diff"] == pytest.approx(2.5132, rel=1e-4)


@pytest.mark.parametrize("name", ["model_coil_garbled.spice", "model_coil_uneven.spice", "no_such_file.spice"])
def test_bad_coil_fails(name):
    with pytest.raises(bench.BenchError):
        bench.read_coil(os.path.join(CASES, name))


# INTERPOLATION

def test_row_hits_grid_points():
    values = [1.0, 1.3, 2.0, 2.2, 2.25, 2.3, 2.4, 2.45, 2.5]
    for number, value in enumerate(values):
        assert bench.interpolate_row(values, 0.2, 0.15, 0.2 + 0.15 * number) == pytest.approx(value, abs=1e-12)


def test_row_is_exact_for_a_quadratic_between_points():
    def curve(x):
        return 3.0 - 2.0 * x + 1.5 * x * x
    grid = [0.2 + 0.15 * number for number in range(9)]
    values = [curve(x) for x in grid]
    for x in (0.21, 0.425, 0.8, 1.325, 1.39):
        assert bench.interpolate_row(values, 0.2, 0.15, x) == pytest.approx(curve(x), abs=1e-12)


def test_row_midpoint_lies_between_neighbours_of_a_step():
    values = [1.0] * 4 + [2.0] * 5
    middle = bench.interpolate_row(values, 0.2, 0.15, 0.2 + 0.15 * 3.5)
    assert 1.0 < middle < 2.0
    assert middle == pytest.approx(1.5, abs=1e-12)


# WORST ERROR

def test_worst_error_in_both_orders():
    error, index = bench.worst_error([2.40e9, 2.50e9], [2.41e9, 2.45e9])
    assert index == 1 and error == pytest.approx(2.0)
    error, index = bench.worst_error([2.50e9, 2.40e9], [2.45e9, 2.41e9])
    assert index == 0 and error == pytest.approx(2.0)


def test_worst_error_is_relative_to_the_transistor():
    error, _ = bench.worst_error([2.0e9], [2.2e9])
    assert error == pytest.approx(10.0)
    error, _ = bench.worst_error([2.2e9], [2.0e9])
    assert error == pytest.approx(100 * 0.2 / 2.2)


def test_worst_error_rejects_missing_values():
    with pytest.raises(bench.BenchError):
        bench.worst_error([], [])
    with pytest.raises(bench.BenchError):
        bench.worst_error([2.4e9, 2.5e9], [2.4e9])
    with pytest.raises(bench.BenchError):
        bench.worst_error([2.4e9], [float("nan")])


# NGSPICE OUTPUT

def test_log_figures_are_read():
    text = "Doing analysis\ndrive_hz_0 = 2.4e9\ngm_0 = 0.0203\n"
    assert bench.read_log_figures(text, ["drive_hz_0", "gm_0"]) == {"drive_hz_0": 2.4e9, "gm_0": 0.0203}


@pytest.mark.parametrize("text", ["gm_1 = 0.02\n", "gm_0 = abc\n", "gm_0 = nan\n", ""])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(bench.BenchError):
        bench.read_log_figures(text, ["gm_0"])


def test_failed_run_in_log_fails():
    text = open(os.path.join(CASES, "model_failed.log")).read()
    with pytest.raises(bench.BenchError):
        bench.check_log(text, "table")
    bench.check_log("Doing analysis at TEMP = 27\nNo. of Data Rows : 600\n", "table")


@pytest.mark.parametrize("name", ["model_point_garbled.txt", "empty.txt", "no_such_point.txt"])
def test_garbled_or_missing_point_fails(tmp_path, name):
    source = os.path.join(CASES, name)
    if os.path.exists(source):
        (tmp_path / "point_0.txt").write_text(open(source).read())
    points = [{"band": 0, "code": 0, "amplitude": 0.55}]
    with pytest.raises((bench.BenchError, MeasureError)):
        bench.analyse_table(str(tmp_path), points, "drive_hz_0 = 2.4e9\n", {"l_diff": 2e-9, "r_diff": 2.5})


def test_spice_numbers():
    assert bench.spice_number("0.6667n") == pytest.approx(0.6667e-9)
    assert bench.spice_number("10meg") == pytest.approx(1e7)
    assert bench.spice_number("1.2566") == pytest.approx(1.2566)
    with pytest.raises(bench.BenchError):
        bench.spice_number("n0.5")
