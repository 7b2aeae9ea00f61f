import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "measure.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(SCRIPT.parent))

import measure  # noqa: E402


# SIGNALS

def uneven_time(stop, mean_step, seed=1):
    """A non-uniform time axis like a transient run's."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.3, 1.7, int(stop / mean_step) + 10) * mean_step
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop], stop)


def two_tone(t, f0, pout_dbm, hd2_dbc, r_load=50.0, offset=0.0):
    first = math.sqrt(2 * r_load * 1e-3 * 10 ** (pout_dbm / 10))
    second = first * 10 ** (hd2_dbc / 20)
    return offset + first * np.sin(2 * math.pi * f0 * t) + second * np.sin(4 * math.pi * f0 * t + 0.7)


def write_wrdata(path, *vectors):
    """Write pairs (t, v) as ngspice's wrdata does: t v1 t v2 ..."""
    columns = []
    for t, v in vectors:
        columns += [t, v]
    np.savetxt(path, np.column_stack(columns), fmt="%.8e")


def run_cli(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


# FILE READING

def test_column_pairs(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    write_wrdata(tmp_path / "two.txt", (t, t * 2), (t, t * 3))
    data = measure.read_wrdata(tmp_path / "two.txt")
    assert np.allclose(measure.column(data, 2)[1], t * 3)
    assert np.allclose(measure.column(data, 1)[1], t * 2)
    with pytest.raises(measure.MeasureError):
        measure.column(data, 3)


def test_header_line_is_skipped(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    path = tmp_path / "named.txt"
    write_wrdata(path, (t, t))
    path.write_text("time v(out)\n" + path.read_text())
    assert measure.read_wrdata(path).shape == (11, 2)


@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "garbled.txt", "ragged.txt", "short.txt", "nan.txt"])
def test_bad_files_fail(name):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / name)


# FREQUENCY

def test_frequency_sine():
    t = uneven_time(20e-9, 2e-12)
    v = 0.3 + 0.5 * np.sin(2 * math.pi * 2.4e9 * t + 0.3)
    assert measure.frequency(t, v, 2e-9, 19e-9) == pytest.approx(2.4e9, rel=1e-3)


def test_frequency_differential_crossing_zero():
    t = uneven_time(10e-9, 2e-12)
    plus = 1.8 + 0.3 * np.sin(2 * math.pi * 2.16e9 * t)
    minus = 1.8 - 0.3 * np.sin(2 * math.pi * 2.16e9 * t)
    assert measure.frequency(t, plus - minus, 1e-9, 9e-9) == pytest.approx(2.16e9, rel=1e-3)


def test_frequency_needs_three_crossings():
    t = np.linspace(0, 1e-9, 1001)
    v = np.sin(2 * math.pi * 1.5e9 * t)
    with pytest.raises(measure.MeasureError):
        measure.frequency(t, v, 0, 1e-9)


def test_frequency_window_outside_data():
    t = np.linspace(0, 10e-9, 5001)
    v = np.sin(2 * math.pi * 2.4e9 * t)
    with pytest.raises(measure.MeasureError):
        measure.frequency(t, v, 5e-9, 12e-9)


def test_frequency_flat_signal():
    t = np.linspace(0, 10e-9, 5001)
    with pytest.raises(measure.MeasureError):
        measure.frequency(t, np.full_like(t, 1.2), 1e-9, 9e-9)


# SPECTRUM

def test_spectrum_minus_10_dbm_with_hd2_minus_25():
    t = uneven_time(30e-9, 2e-12)
    v = two_tone(t, 2.4e9, -10.0, -25.0, offset=0.2)
    pout, hd2 = measure.spectrum_dbm(t, v, 2.4e9, 50, 10e-9, 30e-9)
    assert pout == pytest.approx(-10.0, abs=0.2)
    assert hd2 == pytest.approx(-25.0, abs=0.2)


def test_spectrum_minus_15_dbm_is_56_mv_peak():
    t = uneven_time(20e-9, 2e-12)
    v = 0.0562 * np.sin(2 * math.pi * 2.2e9 * t) + 0.00562 * np.sin(4 * math.pi * 2.2e9 * t)
    pout, hd2 = measure.spectrum_dbm(t, v, 2.2e9, 50, 5e-9, 20e-9)
    assert pout == pytest.approx(-15.0, abs=0.05)
    assert hd2 == pytest.approx(-20.0, abs=0.1)


def test_spectrum_load_resistance_scales_power():
    t = uneven_time(20e-9, 2e-12)
    v = two_tone(t, 2.4e9, -10.0, -30.0)
    pout_100, _ = measure.spectrum_dbm(t, v, 2.4e9, 100, 5e-9, 20e-9)
    assert pout_100 == pytest.approx(-13.01, abs=0.1)


def test_spectrum_third_harmonic_is_not_second():
    t = uneven_time(20e-9, 1e-12)
    v = 0.1 * np.sin(2 * math.pi * 2.4e9 * t) + 0.05 * np.sin(6 * math.pi * 2.4e9 * t)
    _, hd2 = measure.spectrum_dbm(t, v, 2.4e9, 50, 5e-9, 20e-9)
    assert hd2 < -60


def test_spectrum_coarse_step_fails():
    t = np.linspace(0, 20e-9, 200)
    with pytest.raises(measure.MeasureError):
        measure.spectrum_dbm(t, np.sin(2 * math.pi * 2.4e9 * t), 2.4e9, 50, 5e-9, 20e-9)


def test_spectrum_window_too_short():
    t = uneven_time(20e-9, 2e-12)
    with pytest.raises(measure.MeasureError):
        measure.spectrum_dbm(t, np.sin(2 * math.pi * 2.4e9 * t), 2.4e9, 50, 19.9e-9, 20e-9)


# T90

def exponential_start(t, t_start, tau, final=0.6, f0=2.4e9):
    rising = np.where(t > t_start, 1 - np.exp(-(t - t_start) / tau), 0.0)
    return final * (0.01 + 0.99 * rising) * np.sin(2 * math.pi * f0 * t)


def test_t90_exponential_signal():
    t = uneven_time(400e-9, 5e-12)
    v = exponential_start(t, 20e-9, 30e-9)
    expected = 30 * math.log(9.9)  # from 1% to 90%, in ns
    assert measure.t90(t, v, 20e-9, 50e-9) == pytest.approx(expected, abs=1.0)


def test_t90_exponential_envelope():
    t = np.linspace(0, 400e-9, 40001)
    envelope = 0.5 * (1 - np.exp(-np.clip(t - 50e-9, 0, None) / 40e-9))
    expected = 40 * math.log(10)
    assert measure.t90(t, envelope, 50e-9, 50e-9, is_envelope=True) == pytest.approx(expected, abs=1.0)


def test_t90_ignores_early_overshoot():
    t = np.linspace(0, 400e-9, 400001)
    envelope = np.interp(t, [0, 10e-9, 40e-9, 60e-9, 100e-9, 140e-9, 400e-9],
                         [0.01, 0.01, 1.0, 1.0, 0.5, 1.0, 1.0])
    signal = envelope * np.sin(2 * math.pi * 2.4e9 * t)
    # the first pass of 0.9 is near 37 ns, the one that stays is at 132 ns
    assert measure.t90(t, signal, 10e-9, 50e-9) == pytest.approx(122.0, abs=1.0)


def test_t90_ends_below_level():
    t = np.linspace(0, 200e-9, 200001)
    envelope = np.interp(t, [0, 20e-9, 60e-9, 199e-9, 200e-9], [0.01, 0.01, 1.0, 1.0, 0.2])
    with pytest.raises(measure.MeasureError):
        measure.t90(t, envelope, 10e-9, 5e-9, is_envelope=True)


def test_t90_already_running_at_start():
    t = np.linspace(0, 200e-9, 200001)
    with pytest.raises(measure.MeasureError):
        measure.t90(t, 0.5 * np.sin(2 * math.pi * 2.4e9 * t), 10e-9, 50e-9)


# WORST

@pytest.mark.parametrize("values", [[-14.2, -16.5], [-16.5, -14.2]])
def test_worst_lower_limit(values):
    assert measure.worst(values, "min") == -16.5


@pytest.mark.parametrize("values", [[-22.0, -19.5], [-19.5, -22.0]])
def test_worst_upper_limit(values):
    assert measure.worst(values, "max") == -19.5


def test_worst_rejects_nan_and_nothing():
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, float("nan")], "max")
    with pytest.raises(measure.MeasureError):
        measure.worst([], "min")
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0], "low")


# COMMAND LINE

def test_cli_frequency(tmp_path):
    t = uneven_time(20e-9, 2e-12)
    write_wrdata(tmp_path / "run.txt", (t, np.sin(2 * math.pi * 2.41e9 * t)))
    result = run_cli("frequency", tmp_path / "run.txt", "--column", 1, "--start", 2e-9, "--stop", 19e-9)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "f_ghz" and float(value) == pytest.approx(2.41, rel=1e-3)


def test_cli_spectrum_prints_the_worst_output(tmp_path):
    t = uneven_time(30e-9, 2e-12)
    write_wrdata(tmp_path / "run.txt", (t, two_tone(t, 2.4e9, -12.0, -30.0)), (t, two_tone(t, 2.4e9, -14.0, -24.0)))
    result = run_cli("spectrum", tmp_path / "run.txt", "--column", 1, 2, "--f0", 2.4e9, "--rload", 50,
                     "--start", 10e-9, "--stop", 30e-9)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert set(figures) == {"pout_dbm", "hd2_dbc"}
    assert float(figures["pout_dbm"]) == pytest.approx(-14.0, abs=0.2)
    assert float(figures["hd2_dbc"]) == pytest.approx(-24.0, abs=0.2)


def test_cli_t90(tmp_path):
    t = uneven_time(300e-9, 5e-12)
    write_wrdata(tmp_path / "run.txt", (t, t * 0), (t, exponential_start(t, 20e-9, 30e-9)))
    result = run_cli("t90", tmp_path / "run.txt", "--column", 2, "--t-start", 20e-9, "--final", 50e-9)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "t90_ns" and float(value) == pytest.approx(30 * math.log(9.9), abs=1.0)


@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "garbled.txt", "ragged.txt", "short.txt", "nan.txt"])
def test_cli_bad_file_exits_nonzero(name):
    result = run_cli("frequency", CASES / name, "--column", 1, "--start", 0, "--stop", 1e-9)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()


def test_cli_no_crossings_exits_nonzero(tmp_path):
    t = np.linspace(0, 10e-9, 5001)
    write_wrdata(tmp_path / "flat.txt", (t, np.full_like(t, 0.9)))
    result = run_cli("frequency", tmp_path / "flat.txt", "--column", 1, "--start", 1e-9, "--stop", 9e-9)
    assert result.returncode != 0 and result.stdout == ""


def test_cli_window_outside_data_exits_nonzero(tmp_path):
    t = uneven_time(20e-9, 2e-12)
    write_wrdata(tmp_path / "run.txt", (t, np.sin(2 * math.pi * 2.4e9 * t)))
    result = run_cli("spectrum", tmp_path / "run.txt", "--column", 1, "--f0", 2.4e9, "--rload", 50,
                     "--start", 10e-9, "--stop", 40e-9)
    assert result.returncode != 0 and result.stdout == ""


def test_cli_column_out_of_range_exits_nonzero(tmp_path):
    t = uneven_time(20e-9, 2e-12)
    write_wrdata(tmp_path / "run.txt", (t, np.sin(2 * math.pi * 2.4e9 * t)))
    result = run_cli("frequency", tmp_path / "run.txt", "--column", 2, "--start", 1e-9, "--stop", 19e-9)
    assert result.returncode != 0 and result.stdout == ""


# NGSPICE

def test_ngspice_wrdata_layout(tmp_path):
    deck = tmp_path / "sine.sp"
    out = tmp_path / "sine.txt"
    deck.write_text(f"""wrdata layout
v1 a 0 sin(0 0.1 2.4e9)
r1 a 0 50
v2 b 0 sin(0.5 0.2 1.2e9)
r2 b 0 50
.control
set num_threads=1
tran 2p 12n
wrdata {out} v(a) v(b)
.endc
.end
""")
    subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, check=True)
    data = measure.read_wrdata(out)
    assert data.shape[1] == 4
    assert measure.frequency(*measure.column(data, 1), 1e-9, 11e-9) == pytest.approx(2.4e9, rel=1e-3)
    assert measure.frequency(*measure.column(data, 2), 1e-9, 11e-9) == pytest.approx(1.2e9, rel=1e-3)
    pout, _ = measure.spectrum_dbm(*measure.column(data, 1), 2.4e9, 50, 2e-9, 12e-9)
    assert pout == pytest.approx(10 * math.log10(0.1 ** 2 / 100 / 1e-3), abs=0.1)
