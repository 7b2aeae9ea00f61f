import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_bench  # noqa: E402
import model_noise  # noqa: E402
from model_noise import NoiseBenchError  # noqa: E402

AXES = (0.2, 0.15, 0.55, 1.1)
COIL = {"l_diff": 2e-9, "r_diff": 2.5}


def net_runs(g_loss, k, amplitudes=(0.45, 0.70), reverse=False):
    # Net conductance g_loss - k / A, exact in 1/A, with the coil's share held apart
    runs = [{"amplitude": a, "g_meas": g_loss - k / a - 1e-4, "g_coil": 1e-4, "c": 2e-12 + 1e-13 * a}
            for a in amplitudes]
    return runs[::-1] if reverse else runs


@pytest.mark.parametrize("reverse", [False, True])
def test_amplitude_is_the_zero_of_the_net_conductance(reverse):
    assert model_noise.oscillation_amplitude(net_runs(5e-3, 3e-3, reverse=reverse)) == pytest.approx(0.6, rel=1e-9)


def test_twice_the_pair_current_gives_twice_the_amplitude():
    low = model_noise.oscillation_amplitude(net_runs(5e-3, 2.5e-3, (0.3, 0.7)))
    high = model_noise.oscillation_amplitude(net_runs(5e-3, 5e-3, (0.8, 1.3)))
    assert high == pytest.approx(2 * low, rel=1e-9)


def test_amplitude_refuses_a_falling_conductance_and_a_far_zero():
    runs = net_runs(5e-3, 3e-3)
    runs[0]["g_meas"], runs[1]["g_meas"] = runs[1]["g_meas"], runs[0]["g_meas"]
    with pytest.raises(NoiseBenchError):
        model_noise.oscillation_amplitude(runs)
    with pytest.raises(NoiseBenchError):
        model_noise.oscillation_amplitude(net_runs(5e-3, 8e-3))
    with pytest.raises(NoiseBenchError):
        model_noise.oscillation_amplitude(net_runs(5e-3, 3e-3)[:1])


def hard_pair(amplitude, i_tail, gm):
    # A fully switched pair returns 4/pi of I/2 at the fundamental, as a negative conductance
    return -2 * i_tail / (math.pi * amplitude)


def test_operating_point_gives_the_loaded_tank():
    state = model_noise.operating_point(net_runs(5e-3, 3e-3), COIL, 4e-3, 30e-3, hard_pair, model_bench.resonance)
    amplitude = 0.6
    assert state["amplitude_v"] == pytest.approx(amplitude)
    assert state["c_f"] == pytest.approx(2e-12 + 1e-13 * amplitude)
    # The net conductance is zero at the amplitude, so the loss is what the pair returns
    assert state["rp_ohm"] == pytest.approx(math.pi * amplitude / (2 * 4e-3), rel=1e-9)
    assert state["ql"] == pytest.approx(state["rp_ohm"] * 2 * math.pi * state["f0_hz"] * state["c_f"])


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


def test_drive_points_cover_each_code_and_its_neighbour():
    runs = model_noise.drive_points([{"band": 2, "code": 7, "vtune": 0.8, "steepest": False}])
    assert sorted((run["code"], run["amplitude"]) for run in runs) == [(6, 0.9), (6, 1.3), (7, 0.9), (7, 1.3)]
