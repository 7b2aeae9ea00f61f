import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import buffer_post  # noqa: E402
import buffer_power_post  # noqa: E402
import macro_post  # noqa: E402
import startup_post  # noqa: E402
from measure import MeasureError  # noqa: E402

F0 = 2.4e9
VDD = 1.8


def write_wrdata(path, t, *vectors):
    columns = []
    for vector in vectors:
        columns += [t, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def tone(t, dbm, hd2_dbc, f0=F0):
    amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))
    return amplitude * np.sin(2 * np.pi * f0 * t) + amplitude * 10 ** (hd2_dbc / 20) * np.sin(4 * np.pi * f0 * t + 0.3)


# START-UP

def startup_file(path, tau=20e-9, t_enable=20e-9, falling_first=False):
    t = np.arange(0, 300e-9, 2e-12)
    grow = np.where(t < t_enable, 0.01, 1 - 0.99 * np.exp(-(t - t_enable) / tau))
    difference = 0.8 * grow * np.sin(2 * np.pi * F0 * t)
    enable = np.clip((t - t_enable) / 100e-12 + 0.5, 0, 1) * VDD
    if falling_first:
        enable = np.where(t < 10e-9, VDD, enable)
    write_wrdata(path, t, difference, enable)
    return t_enable + tau * math.log(9.9)


def test_startup_t90_known_envelope(tmp_path):
    expected = startup_file(tmp_path / "startup.txt")
    t90, start = startup_post.startup_t90(tmp_path / "startup.txt", VDD)
    assert start == pytest.approx(20e-9, abs=5e-12)
    assert t90 == pytest.approx((expected - 20e-9) * 1e9, abs=1.0)


def test_startup_takes_the_rising_edge_of_enable(tmp_path):
    expected = startup_file(tmp_path / "startup.txt", falling_first=True)
    t90, start = startup_post.startup_t90(tmp_path / "startup.txt", VDD)
    assert start == pytest.approx(20e-9, abs=5e-12)
    assert t90 == pytest.approx((expected - 20e-9) * 1e9, abs=1.0)


def test_startup_slower_tank_gives_longer_t90(tmp_path):
    startup_file(tmp_path / "fast.txt", tau=10e-9)
    startup_file(tmp_path / "slow.txt", tau=40e-9)
    fast, _ = startup_post.startup_t90(tmp_path / "fast.txt", VDD)
    slow, _ = startup_post.startup_t90(tmp_path / "slow.txt", VDD)
    assert slow == pytest.approx(4 * fast, rel=0.05)


def test_startup_without_enable_edge_fails(tmp_path):
    t = np.arange(0, 300e-9, 2e-12)
    write_wrdata(tmp_path / "startup.txt", t, np.sin(2 * np.pi * F0 * t), np.zeros_like(t))
    with pytest.raises(MeasureError):
        startup_post.startup_t90(tmp_path / "startup.txt", VDD)


def test_startup_cli_fails_on_missing_and_garbled_files(tmp_path, capsys):
    assert startup_post.main([str(tmp_path / "absent.txt"), "--vdd", "1.8"]) == 1
    (tmp_path / "garbled.txt").write_text("0 0 0 0\n1e-9 0.1 1e-9 oops\n")
    assert startup_post.main([str(tmp_path / "garbled.txt"), "--vdd", "1.8"]) == 1
    assert "t90_ns" not in capsys.readouterr().out


# MACRO: RF WINDOWS

def power_file(path, first, second):
    t = np.arange(240e-9, 390e-9, 3e-12)
    tank = 0.5 * np.sin(2 * np.pi * F0 * t)
    write_wrdata(path, t, tone(t, *first), tone(t, *second), tank)


@pytest.mark.parametrize("order", [0, 1])
def test_power_is_the_weaker_output(tmp_path, order):
    pair = [(-10.0, -30.0), (-12.0, -25.0)]
    power_file(tmp_path / "power.txt", pair[order], pair[1 - order])
    f0, amplitude, pout = macro_post.rf_figures(tmp_path / "power.txt", "power")
    assert f0 == pytest.approx(F0, rel=1e-3)
    assert amplitude == pytest.approx(0.5, rel=0.01)
    assert pout == pytest.approx(-12.0, abs=0.2)


@pytest.mark.parametrize("order", [0, 1])
def test_harmonic_is_the_worse_output(tmp_path, order):
    pair = [(-10.0, -30.0), (-12.0, -25.0)]
    power_file(tmp_path / "harmonic.txt", pair[order], pair[1 - order])
    _, _, hd2 = macro_post.rf_figures(tmp_path / "harmonic.txt", "harmonic")
    assert hd2 == pytest.approx(-25.0, abs=0.3)


@pytest.mark.parametrize("order", [0, 1])
def test_power_is_the_lower_of_the_two_tuning_windows(tmp_path, order):
    levels = [((-9.0, -30.0), (-9.0, -30.0)), ((-13.0, -30.0), (-13.0, -30.0))]
    power_file(tmp_path / "mid.txt", *levels[order])
    power_file(tmp_path / "low.txt", *levels[1 - order])
    power_file(tmp_path / "harmonic.txt", (-10.0, -30.0), (-10.0, -30.0))
    figures = dict(line.split(" = ") for line in
                   macro_post.rf_report(tmp_path / "mid.txt", tmp_path / "harmonic.txt", tmp_path / "low.txt"))
    assert float(figures["pout_dbm"]) == pytest.approx(-13.0, abs=0.2)
    assert float(figures["pout_tune_mid_dbm"]) == pytest.approx([-9.0, -13.0][order], abs=0.2)
    assert float(figures["pout_tune_low_dbm"]) == pytest.approx([-13.0, -9.0][order], abs=0.2)


def test_missing_low_tuning_window_fails(tmp_path):
    power_file(tmp_path / "mid.txt", (-9.0, -30.0), (-9.0, -30.0))
    power_file(tmp_path / "harmonic.txt", (-10.0, -30.0), (-10.0, -30.0))
    with pytest.raises(MeasureError):
        macro_post.rf_report(tmp_path / "mid.txt", tmp_path / "harmonic.txt", tmp_path / "absent.txt")


# MACRO: SEARCH VERDICT

GOOD = {"fin": 1, "fseen": 1, "done": 1, "found": 1, "early": 0, "fc2": 1, "fc1": 0, "fc0": 0, "r2": 1, "r1": 0, "r0": 0}


def test_verdict_accepts_the_flag_code():
    assert macro_post.verdict(GOOD) == (1, 4, 4)


@pytest.mark.parametrize("change", [
    {"r0": 1},                      # one code late
    {"r2": 0, "r1": 1, "r0": 1},    # one code early
    {"found": 0},
    {"done": 0},
    {"early": 1},
    {"fin": 0},
    {"fseen": 0},
    {"fc2": 0, "fc1": 0, "fc0": 1, "r2": 0, "r1": 0, "r0": 1},  # flag code below 2, no room to start lower
])
def test_verdict_rejects(change):
    assert macro_post.verdict(GOOD | change)[0] == 0


def search_record(codes, holds_ns, det_levels):
    t = np.arange(sum(holds_ns)) * 1e-9
    code = np.zeros_like(t)
    det = np.zeros_like(t)
    start = 0
    for value, hold, level in zip(codes, holds_ns, det_levels):
        span = (t >= start * 1e-9) & (t < (start + hold) * 1e-9)
        code[span] = value
        det[span] = level
        start += hold
    record = {name: np.zeros_like(t) for name in macro_post.SEARCH_COLUMNS}
    record["time"] = t
    for bit, name in enumerate(("code2", "code1", "code0")):
        record[name] = ((code.astype(int) >> (2 - bit)) & 1) * VDD
    record["det"] = det + 0.6
    record["dref"] = np.full_like(t, 0.6)
    return record


def test_code_steps_report_det_at_the_end_of_each_hold():
    record = search_record([0, 7, 3, 5], [100, 100, 200, 100], [0.1, 0.4, 0.2, 0.3])
    steps = macro_post.code_steps(record, VDD)
    assert [code for code, _ in steps] == [0, 7, 3, 5]
    assert [round(value, 6) for _, value in steps] == [0.1, 0.4, 0.2, 0.3]


def test_levels_refuse_a_half_level():
    record = {"done": np.array([0.0, 0.5])}
    with pytest.raises(MeasureError):
        macro_post.levels(record, ["done"], 0.5)
    assert macro_post.levels({"done": np.array([0.0, 0.98])}, ["done"], 0.5) == {"done": 1}


def test_macro_cli_fails_on_a_missing_record(tmp_path, capsys):
    power_file(tmp_path / "macro_power.txt", (-10.0, -30.0), (-10.0, -30.0))
    power_file(tmp_path / "macro_harmonic.txt", (-10.0, -30.0), (-10.0, -30.0))
    assert macro_post.main([str(tmp_path), "--vdd", "1.8"]) == 1
    assert "code_ok" not in capsys.readouterr().out


def stress_file(path, swap=False):
    # Tank at 1.8 V +/- 0.6 V, CS flat at 0.4 V, gates swinging 0.5 and 0.7 V about 0.8 V
    t = np.arange(0, 4e-9, 2e-12)
    wave = np.cos(2 * np.pi * F0 * t)
    tankp, tankn = 1.8 + 0.6 * wave, 1.8 - 0.6 * wave
    vgp, vgn = 0.8 + 0.5 * wave, 0.8 - 0.7 * wave
    if swap:
        tankp, tankn, vgp, vgn = tankn, tankp, vgn, vgp
    write_wrdata(path, t, tankp, tankn, np.full_like(t, 0.4), vgp, vgn)


@pytest.mark.parametrize("swap", [False, True])
def test_stress_takes_the_worse_device(tmp_path, swap):
    stress_file(tmp_path / "stress.txt", swap)
    figures = dict(line.split(" = ") for line in macro_post.stress_report(tmp_path / "stress.txt"))
    assert float(figures["pair_vds_max_v"]) == pytest.approx(2.0, abs=1e-3)
    assert float(figures["pair_vgd_max_v"]) == pytest.approx(1.2, abs=1e-3)
    assert float(figures["varactor_vg_max_v"]) == pytest.approx(1.5, abs=1e-3)


def test_stress_refuses_a_record_without_the_gates(tmp_path):
    t = np.arange(0, 1e-9, 1e-12)
    write_wrdata(tmp_path / "stress.txt", t, t, t, t)
    with pytest.raises(MeasureError):
        macro_post.stress_report(tmp_path / "stress.txt")


def test_macro_cli_fails_on_a_short_search_record(tmp_path):
    power_file(tmp_path / "macro_power.txt", (-10.0, -30.0), (-10.0, -30.0))
    power_file(tmp_path / "macro_harmonic.txt", (-10.0, -30.0), (-10.0, -30.0))
    stress_file(tmp_path / "macro_stress.txt")
    t = np.arange(0, 10e-9, 1e-9)
    write_wrdata(tmp_path / "macro_search.txt", t, t, t)
    assert macro_post.main([str(tmp_path), "--vdd", "1.8"]) == 1


# BUFFER BENCH

def test_buffer_cli_prints_power_and_harmonic(tmp_path, capsys):
    power_file(tmp_path / "buffer_power.txt", (-11.0, -30.0), (-13.0, -28.0))
    power_file(tmp_path / "buffer_harmonic.txt", (-8.0, -22.0), (-9.0, -27.0))
    assert buffer_post.main([str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["pout_dbm"]) == pytest.approx(-13.0, abs=0.2)
    assert float(figures["hd2_dbc"]) == pytest.approx(-22.0, abs=0.3)


def test_buffer_cli_fails_on_a_missing_or_garbled_record(tmp_path, capsys):
    power_file(tmp_path / "buffer_power.txt", (-11.0, -30.0), (-13.0, -28.0))
    assert buffer_post.main([str(tmp_path)]) == 1
    (tmp_path / "buffer_harmonic.txt").write_text("0 1 2\nnot numbers\n")
    assert buffer_post.main([str(tmp_path)]) == 1
    assert "pout_dbm" not in capsys.readouterr().out


# BUFFER ALONE

@pytest.mark.parametrize("order", [0, 1])
def test_buffer_alone_takes_the_worse_output_for_each_figure(tmp_path, capsys, order):
    pair = [(-11.0, -38.0), (-13.0, -31.0)]
    power_file(tmp_path / "buffer_power.txt", pair[order], pair[1 - order])
    assert buffer_power_post.main([str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["f_ghz"]) == pytest.approx(F0 / 1e9, rel=1e-3)
    assert float(figures["amp_v"]) == pytest.approx(0.5, rel=0.01)
    assert float(figures["pout_dbm"]) == pytest.approx(-13.0, abs=0.2)
    assert float(figures["hd2_dbc"]) == pytest.approx(-31.0, abs=0.3)


def test_buffer_alone_fails_on_a_missing_or_garbled_record(tmp_path, capsys):
    assert buffer_power_post.main([str(tmp_path)]) == 1
    (tmp_path / "buffer_power.txt").write_text("0 1 2\nnot numbers\n")
    assert buffer_power_post.main([str(tmp_path)]) == 1
    t = np.arange(240e-9, 390e-9, 3e-12)
    write_wrdata(tmp_path / "buffer_power.txt", t, tone(t, -11.0, -30.0), tone(t, -11.0, -30.0))
    assert buffer_power_post.main([str(tmp_path)]) == 1
    assert "pout_dbm" not in capsys.readouterr().out
