import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import detector_bench as bench  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
F0 = 2.4e9


def sine(amplitude, stop=40e-9, step=2e-12, offset=0.0):
    t = np.arange(0, stop, step)
    return t, offset + amplitude * np.sin(2 * math.pi * F0 * t)


# AMPLITUDE AND ERROR

def test_peak_amplitude_of_a_known_sine():
    t, diff = sine(0.8, offset=0.3)
    assert bench.peak_amplitude(t, diff, 10e-9, 40e-9) == pytest.approx(0.8, rel=1e-3)


def test_peak_amplitude_is_not_the_peak_to_peak():
    t, diff = sine(0.45)
    assert bench.peak_amplitude(t, diff, 10e-9, 40e-9) == pytest.approx(0.45, rel=1e-3)


def test_peak_amplitude_refuses_a_moving_amplitude():
    t = np.arange(0, 40e-9, 2e-12)
    diff = (0.8 + 2.5e6 * t) * np.sin(2 * math.pi * F0 * t)
    with pytest.raises(bench.BenchError, match="moves"):
        bench.peak_amplitude(t, diff, 10e-9, 40e-9)


def test_peak_amplitude_refuses_a_short_window():
    t, diff = sine(0.8)
    with pytest.raises(bench.BenchError):
        bench.peak_amplitude(t, diff, 10e-9, 11e-9)


def test_error_sign_and_size():
    assert bench.error_pct(0.24, 0.5) == pytest.approx(-4.0)
    assert bench.error_pct(0.26, 0.5) == pytest.approx(4.0)
    assert bench.error_pct(0.5, 0.5) == pytest.approx(100.0)


def test_error_refuses_no_amplitude():
    with pytest.raises(bench.BenchError):
        bench.error_pct(0.2, 0.0)


def test_a_reading_that_still_moves_fails():
    assert bench.settled("top08", -1.5) == -1.5
    with pytest.raises(bench.BenchError, match="still moves"):
        bench.settled("top08", 3.5)
    with pytest.raises(bench.BenchError, match="still moves"):
        bench.settled("top08", -3.5)
    with pytest.raises(bench.BenchError):
        bench.settled("top08", float("nan"))


# FOURIER TERMS

def test_fourier_terms_of_a_known_waveform():
    t = np.arange(0, 20e-9, 1e-12)
    w = 2 * math.pi * F0
    v = 1.8 + 0.3 * np.cos(w * t) + 0.05 * np.sin(2 * w * t) - 0.02 * np.cos(3 * w * t)
    mean, pairs = bench.fourier_terms(t, v, F0, 20e-9, 40)
    assert mean == pytest.approx(1.8, abs=1e-4)
    assert pairs[0] == pytest.approx((0.3, 0.0), abs=1e-4)
    assert pairs[1] == pytest.approx((0.0, 0.05), abs=1e-4)
    assert pairs[2] == pytest.approx((-0.02, 0.0), abs=1e-4)


def test_fourier_terms_refuse_too_many_periods():
    t, v = sine(0.5, stop=5e-9)
    with pytest.raises(bench.BenchError):
        bench.fourier_terms(t, v, F0, 5e-9, 40)


def test_frequency_of_a_known_sine():
    t, diff = sine(0.6)
    assert bench.frequency(t, diff, 5e-9, 39.9e-9) == pytest.approx(F0, rel=1e-4)


# FLAG TRIPS

def flag_case(threshold, vdd=1.8, start=100e-9, span=0.05, rate=0.4e6):
    """VREF rises and falls about VB + threshold / 2; FLAG is high while 2 (VREF - VB) < threshold."""
    t = np.arange(0, start + 2 * span / rate, 0.5e-9)
    ramp = rate * (np.maximum(t - start, 0) - 2 * np.maximum(t - start - span / rate, 0))
    vb = np.full_like(t, 1.0)
    vref = 1.0 + threshold / 2 - span / 2 + ramp
    flag = np.where(2 * (vref - vb) < threshold, vdd, 0.0)
    return t, flag, vref, vb, start, start + span / rate, start + 2 * span / rate


def test_flag_trips_at_the_threshold_on_both_legs():
    t, flag, vref, vb, start, middle, stop = flag_case(0.86)
    rising, falling = bench.flag_trips(t, flag, vref, vb, 1.8, start, middle, stop)
    assert rising == pytest.approx(0.86, abs=2e-4)
    assert falling == pytest.approx(0.86, abs=2e-4)


def test_flag_trips_refuse_a_flag_that_never_falls():
    t, flag, vref, vb, start, middle, stop = flag_case(0.86)
    with pytest.raises(bench.BenchError, match="0 times"):
        bench.flag_trips(t, np.full_like(t, 1.8), vref, vb, 1.8, start, middle, stop)


def test_flag_trips_refuse_a_chattering_flag():
    t, flag, vref, vb, start, middle, stop = flag_case(0.86)
    flag[(t > start + 20e-9) & (t < start + 22e-9)] = 0.0
    with pytest.raises(bench.BenchError, match="2 times"):
        bench.flag_trips(t, flag, vref, vb, 1.8, start, middle, stop)


# WORST AND FIGURES

def test_worst_keeps_the_sign_in_both_orders():
    assert bench.worst([-3.0, 5.0]) == 5.0
    assert bench.worst([5.0, -3.0]) == 5.0
    assert bench.worst([-6.0, 5.0]) == -6.0
    assert bench.worst([5.0, -6.0]) == -6.0


def test_worst_refuses_nothing():
    with pytest.raises(bench.BenchError):
        bench.worst([])


def results_with(errors):
    results = {}
    for (name, *_), error in zip(bench.POINTS, errors):
        results[name] = {"amplitude_v": 0.8, "transfer_v": 0.4, "error_pct": error, "drift_mv": 0.1, "cm_2f0_mv": 50.0,
                         "f0_hz": 2.4e9}
    results["flag"] = {"running_v": 0.86, "trip_rising_v": 0.85, "trip_falling_v": 0.84, "error_pct": 1.7}
    return results


def sweep_with(errors):
    return [{"amplitude_v": a, "transfer_v": a / 2, "error_pct": e, "drift_mv": 0.1} for a, e in zip(bench.SWEEP_AMPLITUDES, errors)]


def test_figures_judge_the_worst_of_place_and_sweep():
    lines = dict(bench.figures(results_with([-2.0, -7.5, 3.0]), sweep_with([4.0, 1.0, -1.0, -3.0, -4.0])))
    assert lines["error_pct"] == pytest.approx(7.5)
    assert lines["inplace_error_pct"] == pytest.approx(-7.5)
    lines = dict(bench.figures(results_with([-2.0, 1.0, 3.0]), sweep_with([8.5, 1.0, -1.0, -3.0, -4.0])))
    assert lines["error_pct"] == pytest.approx(8.5)
    assert lines["sweep_error_pct"] == pytest.approx(8.5)


def test_figures_refuse_a_short_sweep():
    with pytest.raises(bench.BenchError):
        bench.figures(results_with([1.0, 1.0, 1.0]), sweep_with([1.0, 1.0]))


# FILES

def test_a_missing_record_fails():
    with pytest.raises(MeasureError):
        bench.analyse_inplace(str(CASES / "no_such_file.txt"), 1.8)


def test_a_garbled_record_fails():
    with pytest.raises(MeasureError):
        bench.analyse_inplace(str(CASES / "garbled.txt"), 1.8)


def test_a_record_with_too_few_columns_fails():
    with pytest.raises((MeasureError, bench.BenchError)):
        bench.analyse_sweep(str(CASES / "short.txt"), 5)
