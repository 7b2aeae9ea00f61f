import json
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_bench  # noqa: E402
import model_noise  # noqa: E402
from model_noise import NoiseBenchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
AXES = (0.2, 0.15, 0.55, 1.1)
COIL = {"l_diff": 2e-9, "r_diff": 2.5}


def net_runs(g_loss, k, amplitudes=(0.55, 0.60), reverse=False):
    # Net conductance g_loss - k / A, exact in 1/A, with the coil's share held apart
    runs = [{"amplitude": a, "g_meas": g_loss - k / a - 1e-4, "g_coil": 1e-4, "c": 2e-12 + 1e-13 * a}
            for a in amplitudes]
    return runs[::-1] if reverse else runs


@pytest.mark.parametrize("reverse", [False, True])
def test_amplitude_is_the_zero_of_the_net_conductance(reverse):
    amplitude, drives = model_noise.operating_amplitude(net_runs(5e-3, 2.9e-3, reverse=reverse))
    assert amplitude == pytest.approx(0.58, rel=1e-9)
    assert drives == (0.55, 0.60)


def test_twice_the_pair_current_gives_twice_the_amplitude():
    low, _ = model_noise.operating_amplitude(net_runs(5e-3, 2.6e-3, (0.50, 0.55)))
    high, _ = model_noise.operating_amplitude(net_runs(5e-3, 5.2e-3, (1.00, 1.05, 1.10)))
    assert high == pytest.approx(2 * low, rel=1e-9)


@pytest.mark.parametrize("amplitudes", [(0.45, 0.50), (0.65, 0.70), (0.45, 0.70), (0.55,)])
def test_amplitude_outside_its_drives_stops(amplitudes):
    with pytest.raises(NoiseBenchError):
        model_noise.operating_amplitude(net_runs(5e-3, 2.9e-3, amplitudes))


def test_amplitude_outside_the_drives_of_a_recorded_case():
    # CODE 6 at 0.888 V against drives from 0.90 V, as the first estimate had it at BAND 0, 0.2 V
    case = json.loads((CASES / "pn_drives_outside.json").read_text())
    with pytest.raises(NoiseBenchError, match="below the drives 0.90 to 0.95 V"):
        model_noise.operating_amplitude(case["runs"])
    assert model_noise.next_drives(case["runs"]) == [0.85]


def test_amplitude_refuses_a_falling_conductance():
    runs = net_runs(5e-3, 2.9e-3)
    runs[0]["g_meas"], runs[1]["g_meas"] = runs[1]["g_meas"], runs[0]["g_meas"]
    with pytest.raises(NoiseBenchError):
        model_noise.operating_amplitude(runs)
    with pytest.raises(NoiseBenchError):
        model_noise.next_drives(runs)
    with pytest.raises(NoiseBenchError):
        model_noise.operating_amplitude([])
    broken = net_runs(5e-3, 2.9e-3)
    broken[1]["g_meas"] = float("nan")
    with pytest.raises(NoiseBenchError):
        model_noise.operating_amplitude(broken)


@pytest.mark.parametrize("start, k", [(0.70, 4.75e-3), (1.30, 4.75e-3), (0.30, 6.2e-3), (1.00, 2.1e-3)])
def test_drives_close_in_on_the_amplitude(start, k):
    runs = []
    drives = model_noise.bracket(start)
    for _ in range(5):
        runs += net_runs(5e-3, k, drives)
        drives = model_noise.next_drives(runs)
        if not drives:
            break
    assert drives == []
    amplitude, (low, high) = model_noise.operating_amplitude(runs)
    assert amplitude == pytest.approx(k / 5e-3, rel=1e-9)
    assert high - low == pytest.approx(0.05) and low <= amplitude <= high
    assert len(runs) <= 6


def test_bracket_of_an_estimate():
    assert model_noise.bracket(0.93) == [0.9, 0.95]
    assert model_noise.bracket(0.9) == [0.9, 0.95]
    with pytest.raises(NoiseBenchError):
        model_noise.bracket(3.0)
    with pytest.raises(NoiseBenchError):
        model_noise.bracket(float("nan"))


def test_first_drives_around_or_spread_above_an_estimate():
    assert model_noise.first_drives(0.93) == [0.9, 0.95]
    assert model_noise.first_drives(0.93, 1.3) == [0.95, 1.2]
    with pytest.raises(NoiseBenchError):
        model_noise.first_drives(0.1, 1.1)
    with pytest.raises(NoiseBenchError):
        model_noise.first_drives(2.2, 1.3)


def test_predicted_amplitude_is_the_first_rise():
    assert model_noise.predicted_amplitude(lambda a: 5e-3 - 4e-3 / a) == pytest.approx(0.8, abs=1e-3)
    assert model_noise.predicted_amplitude(lambda a: -1.0) == model_noise.AMPLITUDE_SPAN[1]
    assert model_noise.predicted_amplitude(lambda a: 1.0) == model_noise.AMPLITUDE_SPAN[0]


def hard_pair(amplitude, i_tail, gm):
    # A fully switched pair returns 4/pi of I/2 at the fundamental, as a negative conductance
    return -2 * i_tail / (math.pi * amplitude)


def test_operating_point_gives_the_loaded_tank():
    runs = net_runs(5e-3, 2.9e-3, (0.50, 0.55, 0.60, 0.65))
    state = model_noise.operating_point(runs, COIL, 4e-3, 30e-3, hard_pair, model_bench.resonance)
    amplitude = 0.58
    assert state["amplitude_v"] == pytest.approx(amplitude)
    assert (state["drive_low_v"], state["drive_high_v"]) == (0.55, 0.60)
    assert state["c_f"] == pytest.approx(2e-12 + 1e-13 * amplitude)
    # The net conductance is zero at the amplitude, so the loss is what the pair returns
    assert state["rp_ohm"] == pytest.approx(math.pi * amplitude / (2 * 4e-3), rel=1e-9)
    assert state["ql"] == pytest.approx(state["rp_ohm"] * 2 * math.pi * state["f0_hz"] * state["c_f"])


def test_local_capacitance_ignores_far_drives():
    # C bends away beyond the bracket; only the two drives around the amplitude count
    runs = net_runs(5e-3, 2.9e-3, (0.45, 0.55, 0.60, 0.75))
    runs[0]["c"] += 1e-13
    runs[3]["c"] += 1e-13
    state = model_noise.operating_point(runs, COIL, 4e-3, 30e-3, hard_pair, model_bench.resonance)
    assert state["c_f"] == pytest.approx(2e-12 + 1e-13 * 0.58, rel=1e-12)


def linear_table(slope, c0=3e-12):
    table = []
    for band in (0, 1):
        for level in ("lo", "hi"):
            for index in range(9):
                vtune = AXES[0] + index * AXES[1]
                table.append({"band": band, "level": level, "index": index, "c": c0 - slope * vtune})
    return table


def test_tuning_gain_follows_the_capacitance_slope():
    f0 = 2.4e9
    kv = model_noise.tuning_gain(linear_table(0.5e-12), 0, 0.8, 0.8, f0, AXES, model_bench.interpolate_row)
    c = 3e-12 - 0.5e-12 * 0.8
    assert kv == pytest.approx(f0 / (2 * c) * 0.5e-12, rel=1e-6)
    steeper = model_noise.tuning_gain(linear_table(1e-12), 0, 0.8, 0.8, f0, AXES, model_bench.interpolate_row)
    assert steeper > 1.9 * kv
    rising = model_noise.tuning_gain(linear_table(-0.5e-12), 0, 0.8, 0.8, f0, AXES, model_bench.interpolate_row)
    assert rising < 0


def test_steepest_tuning_is_found_where_the_capacitance_turns():
    table = []
    for level in ("lo", "hi"):
        for index in range(9):
            vtune = AXES[0] + index * AXES[1]
            table.append({"band": 0, "level": level, "index": index, "c": 2e-12 - 0.5e-12 * math.tanh((vtune - 0.5) / 0.2)})
    steepest = model_noise.steepest_vtune(table, 0, 0.8, AXES, model_bench.interpolate_row)
    assert steepest == pytest.approx(0.5, abs=0.06)
    judged = model_noise.judged_points(table, AXES, model_bench.interpolate_row, bands=(0,))
    assert [(point["code"], point["vtune"]) for point in judged if point["steepest"]] == [(0, steepest), (7, steepest)]


def test_table_row_with_a_gap_fails():
    table = [point for point in linear_table(0.5e-12) if not (point["band"] == 1 and point["index"] == 4)]
    with pytest.raises(NoiseBenchError):
        model_noise.row(table, 1, "lo")


def test_current_gain_sign_and_equal_currents():
    assert model_noise.current_gain(2.40e9, 2.41e9, 6e-3, 5.6e-3) == pytest.approx(-0.01e9 / 0.4e-3)
    assert model_noise.current_gain(2.41e9, 2.40e9, 6e-3, 5.6e-3) == pytest.approx(0.01e9 / 0.4e-3)
    with pytest.raises(NoiseBenchError):
        model_noise.current_gain(2.4e9, 2.41e9, 6e-3, 6e-3)


# DRIVEN KV

def test_tuning_steps_stay_in_the_range():
    assert model_noise.tuning_steps(0.2) == (0.2, 0.21)
    assert model_noise.tuning_steps(1.4) == (1.39, 1.4)
    assert model_noise.tuning_steps(0.57) == (0.565, 0.575)


@pytest.mark.parametrize("reverse", [False, True])
def test_driven_kv_of_a_known_slope(reverse):
    # C falls 2 fF over 10 mV: Kv = -f/(2C) dC/dV for a lossless coil
    runs = [{"vtune": 0.2, "amplitude": 0.9, "c": 2.000e-12}, {"vtune": 0.21, "amplitude": 0.9, "c": 1.998e-12}]
    kv = model_noise.driven_kv(runs[::-1] if reverse else runs, {"l_diff": 2e-9, "r_diff": 0.0},
                               model_bench.resonance)
    f0 = 1 / (2 * math.pi * math.sqrt(2e-9 * 1.999e-12))
    assert kv == pytest.approx(f0 / (2 * 1.999e-12) * 0.2e-12, rel=1e-3)


def test_driven_kv_needs_two_runs_at_one_amplitude():
    coil = {"l_diff": 2e-9, "r_diff": 0.0}
    run = {"vtune": 0.2, "amplitude": 0.9, "c": 2e-12}
    with pytest.raises(NoiseBenchError):
        model_noise.driven_kv([run], coil, model_bench.resonance)
    with pytest.raises(NoiseBenchError):
        model_noise.driven_kv([run, dict(run, vtune=0.21, amplitude=0.95)], coil, model_bench.resonance)
    with pytest.raises(NoiseBenchError):
        model_noise.driven_kv([run, dict(run)], coil, model_bench.resonance)
