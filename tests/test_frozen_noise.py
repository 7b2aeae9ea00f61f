import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import frozen_noise  # noqa: E402
import leeson  # noqa: E402

K = 1.380649e-23


# RAW FILES AND CONTRIBUTIONS

def test_device_groups_of_a_known_spectrum():
    vectors = frozen_noise.read_raw(CASES / "noise_spectrum.txt", "Noise Spectral Density Curves", 2)
    assert vectors["frequency"] == pytest.approx([2.5e9, 5e9])
    powers = frozen_noise.device_powers(vectors)
    assert sorted(powers) == ["m.xdut.xcore.xpair.xm0.msky130_fd_pr__nfet_01v8",
                              "m.xdut.xcore.xtail.x0.msky130_fd_pr__nfet_01v8", "r.xcoil.r1"]
    noise = frozen_noise.phase_noise(vectors, 2.5e9)
    assert noise["f0"] == pytest.approx(32e-24)
    assert noise["source_2f0"] == pytest.approx(9e-24)
    assert noise["source_f0"] == pytest.approx(4e-24)
    assert noise["coil"] == pytest.approx(16e-24)


def test_resistors_are_counted_and_must_be_there():
    vectors = frozen_noise.read_raw(CASES / "noise_spectrum.txt")
    noise = frozen_noise.phase_noise(vectors, 2.5e9, ["r.xcoil.r1"])
    assert noise["series_r"] == pytest.approx(16e-24)
    with pytest.raises(frozen_noise.NoiseError, match="rg_p"):
        frozen_noise.phase_noise(vectors, 2.5e9, ["r.xcoil.r1", "r.xdut.xcore.xgates.rg_p"])


def test_wrong_frequency_fails():
    vectors = frozen_noise.read_raw(CASES / "noise_spectrum.txt")
    with pytest.raises(frozen_noise.NoiseError):
        frozen_noise.phase_noise(vectors, 2.4e9)


@pytest.mark.parametrize("name", ["noise_garbled.txt", "noise_truncated.txt", "noise_integrated.txt",
                                  "noise_absent.txt", "empty.txt"])
def test_bad_raw_files_fail(name):
    with pytest.raises(frozen_noise.NoiseError):
        frozen_noise.read_raw(CASES / name, "Noise Spectral Density Curves", 2)


def test_contributions_that_miss_the_total_fail():
    vectors = frozen_noise.read_raw(CASES / "noise_unbalanced.txt")
    with pytest.raises(frozen_noise.NoiseError):
        frozen_noise.device_powers(vectors)


def test_blocks_by_path():
    assert frozen_noise.in_block("m.xdut.xcore.xtail.x3.msky130_fd_pr__nfet_01v8", ("xtail",))
    assert frozen_noise.in_block("r.xdut.xcore.xfilter.r1", frozen_noise.SOURCE_NODE_BLOCKS)
    assert not frozen_noise.in_block("m.xdut.xbuffer.xtail.m1", ("xtail",))
    assert not frozen_noise.in_block("m.xdut.xcore.xpair.xm0.m1", ("xtail",))
    assert frozen_noise.in_block("r.xcoil.r2", ("xcoil",), parent=())


# NETLISTS

def test_gates_of_an_extraction():
    text = (CASES / "noise_varactor_extracted.spice").read_text()
    assert frozen_noise.varactor_gates(text) == ("a_10_20#", "a_30_40#")


def test_gates_of_a_schematic():
    text = (CASES / "noise_varactor_schematic.spice").read_text()
    assert frozen_noise.varactor_gates(text) == ("vgp", "vgn")


@pytest.mark.parametrize("text", [(CASES / "noise_varactor_one_gate.spice").read_text(),
                                  ".subckt pair A B\n.ends\n", ""])
def test_bad_varactors_fail(text):
    with pytest.raises(frozen_noise.NoiseError):
        frozen_noise.varactor_gates(text)


def test_shorted_core():
    text = (ROOT / "spice" / "core.spice").read_text()
    shorted = frozen_noise.shorted_core(text)
    assert "filtercoil" not in shorted.split(".subckt core_active")[1]
    assert "rfilter_short CS TD 10m" in shorted
    assert len(shorted.splitlines()) == len(text.splitlines())
    renamed = frozen_noise.shorted_core(text.replace("xfilter CS TD filtercoil", "xsource CSP TDP filtercoil"))
    assert "rfilter_short CSP TDP 10m" in renamed
    with pytest.raises(frozen_noise.NoiseError):
        frozen_noise.shorted_core(text.replace("xfilter CS TD filtercoil", "xfilter CS TD other"))
    with pytest.raises(frozen_noise.NoiseError):
        frozen_noise.shorted_core(text.replace(".ends core_active", "xfilter2 CS TD filtercoil\n.ends core_active"))


def test_resistors_of_a_core_with_gate_resistors():
    text = (CASES / "pn_core_gate_resistors.spice").read_text()
    assert frozen_noise.core_resistors(text) == [
        "r.xdut.xcore.rs_pairp", "r.xdut.xcore.rs_pairn",
        "r.xdut.xcore.xgates.rg_p", "r.xdut.xcore.xgates.rg_n", "r.xdut.xcore.rs_varp"]
    assert "rfilter_short" in " ".join(frozen_noise.core_resistors(frozen_noise.shorted_core(text)))
    with pytest.raises(frozen_noise.NoiseError):
        frozen_noise.core_resistors(text.replace("core_active", "core_other"))


def test_deck_sets_the_bits_and_the_solver():
    point = frozen_noise.Point(band=1, code=6, vtune_v=0.8, amplitude_v=1.0, f0_hz=2.4e9)
    paths = {"header": "h.spice", "netlist": "n.spice", "core": "c.spice"}
    deck = frozen_noise.write_deck(point, frozen_noise.cycle(8), paths, 1.8, ("vgp", "vgn"))
    lines = deck.splitlines()
    assert "vcode0 code0 0 0.0" in lines
    assert "vcode1 code1 0 1.8" in lines
    assert "vcode2 code2 0 1.8" in lines
    assert "vband0 band0 0 1.8" in lines
    assert "vband1 band1 0 0.0" in lines
    assert ".options sparse" in lines
    assert "set num_threads=1" in lines
    assert "alter vhp dc = 2.3" in lines and "alter vhn dc = 1.3" in lines
    assert "alter vhp dc = 1.3" in lines and "alter vhn dc = 2.3" in lines
    assert lines.count("op") == 8
    assert not any("hold" in line for line in lines)
    assert "noise v(cm) vtune dec 10 10k 10meg 1" in lines
    without = frozen_noise.write_deck(point, frozen_noise.cycle(8), paths, 1.8, ("vgp", "vgn"), with_op=False)
    assert "op" not in without.splitlines()


def test_deck_holds_the_source_nodes_at_each_phase():
    # CS at 2f0 with a phase lag, so the two halves of the cycle differ; sampled on 16 points
    samples = [0.4 + 0.1 * math.cos(2 * 2 * math.pi * k / 16 + 0.5) for k in range(16)]
    hold = {"cs": samples, "td": [0.45] * 16}
    point = frozen_noise.Point(band=0, code=7, vtune_v=0.2, amplitude_v=1.0, f0_hz=2.4e9, hold=hold)
    paths = {"header": "h.spice", "netlist": "n.spice", "core": "c.spice"}
    lines = frozen_noise.write_deck(point, frozen_noise.cycle(8), paths, 1.8, ("vgp", "vgn")).splitlines()
    assert "lhold_cs cs hold_cs 1" in lines and "lhold_td td hold_td 1" in lines
    values = [float(line.split("=")[1]) for line in lines if line.startswith("alter vhold_cs dc")]
    assert values[:8] == pytest.approx(samples[::2], abs=1e-8)
    assert values[1] != pytest.approx(values[7])
    assert values[8] == pytest.approx(0.4, abs=1e-8)  # mean, for the low-frequency runs
    with pytest.raises(frozen_noise.NoiseError):
        frozen_noise.held_values({"cs": samples[:12]}, 8)
    with pytest.raises(frozen_noise.NoiseError):
        frozen_noise.held_values({"cs": samples[:15] + [float("nan")]}, 8)
    assert frozen_noise.held_nodes("filtered") == ("cs", "td")
    assert frozen_noise.held_nodes("shorted") == ("cs",)


# PHASES

def test_cycle_and_its_subsets():
    angles = frozen_noise.cycle(32)
    assert angles == pytest.approx(2 * math.pi * np.arange(32) / 32)
    assert angles[::2] == pytest.approx(frozen_noise.cycle(16))
    with pytest.raises(frozen_noise.NoiseError):
        frozen_noise.cycle(12)


def synthetic_phases(count, density, current):
    phases = []
    for angle in frozen_noise.cycle(count):
        phases.append({"angle": angle, "f0": density(angle), "source_2f0": density(angle) / 10, "source_f0": 0.0,
                       "coil": density(angle), "series_r": density(angle) / 20, "i_diff": current(angle)})
    return phases


def test_quasi_static_rp():
    angles = frozen_noise.cycle(32)
    phases = synthetic_phases(32, lambda a: 0.0, lambda a: 4e-3 * math.cos(a) + 1e-3 * math.cos(3 * a))
    assert frozen_noise.quasi_static_rp(angles, phases, 1.2) == pytest.approx(300.0, rel=1e-9)
    losing = synthetic_phases(32, lambda a: 0.0, lambda a: -4e-3 * math.cos(a))
    with pytest.raises(frozen_noise.NoiseError):
        frozen_noise.quasi_static_rp(angles, losing, 1.2)
    unknown = synthetic_phases(32, lambda a: 0.0, lambda a: None)
    with pytest.raises(frozen_noise.NoiseError):
        frozen_noise.quasi_static_rp(angles, unknown, 1.2)


# WHOLE ESTIMATE WITHOUT NGSPICE

OFFSETS = np.array([1e4, 1e5, 1e6, 1e7])


def low_vectors(densities):
    # Each density is its value at 1 MHz times a shape over OFFSETS
    vectors = {"onoise" + name: np.sqrt(density * shape) for name, (density, shape) in densities.items()}
    vectors["frequency"] = OFFSETS
    vectors["onoise_spectrum"] = np.sqrt(sum(density * shape for density, shape in densities.values()))
    return vectors


def synthetic_run(rp_ohm, temp_k, resistor=True):
    tank = 4 * K * temp_k / rp_ohm
    gate = 4 * K * temp_k * 1000.0
    white = np.ones(4)
    flicker = 1e6 / OFFSETS
    gate_p_source = "_r.xdut.xcore.xvaractor.x1.r1" if resistor else ".m.xdut.xcore.xvaractor.xm0.m1"
    return {"angles": frozen_noise.cycle(32),
            "phases": synthetic_phases(32, lambda a: tank, lambda a: 1e-3 * math.cos(a)),
            "low": {"gate_p": low_vectors({gate_p_source: (gate, white)}),
                    "gate_n": low_vectors({"_r.xdut.xcore.xvaractor.x2.r1": (gate, white)}),
                    "cm": low_vectors({".m.xdut.xcore.xtail.x2.m1": ((100e-12) ** 2, flicker),
                                       ".m.xdut.xcore.xpair.xm0.m1": ((300e-12) ** 2, white)})},
            "cpu_s": 1.0}


def test_evaluate_on_a_quiet_tank():
    point = frozen_noise.Point(band=0, code=7, vtune_v=0.8, amplitude_v=1.0, f0_hz=2.4e9)
    tank = frozen_noise.Tank(rp_ohm=250.0, ql=10.0, kv_hz_per_v=500e6, dfdi_hz_per_a=1e9)
    result = frozen_noise.evaluate(synthetic_run(250.0, 300.15), point, tank, 27.0)
    assert result["f_pair"] == pytest.approx(1.0)
    assert result["f_tail"] == pytest.approx(0.1)
    assert result["f_series_r"] == pytest.approx(0.05)
    assert result["f_tail_at_f0"] == pytest.approx(0.0)
    assert result["f_by_phases"] == pytest.approx({8: 1.1, 16: 1.1, 32: 1.1})
    assert result["rp_coil_ohm"] == pytest.approx(250.0)
    expected = leeson.dbc(leeson.leeson_ratio(1.0, 2e-3, 2.4e9, 10.0, 1e6, 300.15))
    assert result["pn_pair_dbc"] == pytest.approx(expected, abs=1e-6)
    assert result["gate_p_ohm"] == pytest.approx(1000.0)
    assert result["tail_pa_per_rthz"] == pytest.approx(100.0)
    assert result["pn_varactor_fm_dbc"] == pytest.approx(
        leeson.dbc(500e6 ** 2 * K * 300.15 * 1000.0 / 1e12), abs=1e-6)
    assert result["pn_tail_fm_dbc"] == pytest.approx(leeson.dbc(5e-15), abs=1e-6)
    spectra = result["spectra"]
    assert spectra["offsets_hz"] == pytest.approx(OFFSETS)
    assert spectra["tail_a2_per_hz"] == pytest.approx((100e-12) ** 2 * 1e6 / OFFSETS)
    assert spectra["gate_n_v2_per_hz"] == pytest.approx([4 * K * 300.15 * 1000.0] * 4)
    quasi_static = frozen_noise.evaluate(synthetic_run(250.0, 300.15), point, frozen_noise.Tank(
        None, 10.0, 500e6, 1e9), 27.0)
    assert quasi_static["rp_ohm"] == pytest.approx(1000.0)


def test_evaluate_weighs_the_zero_crossings():
    # Noise only near the zero crossings (pi/2, 3 pi/2) counts twice; only at the peaks, not at all
    point = frozen_noise.Point(band=0, code=7, vtune_v=0.8, amplitude_v=1.0, f0_hz=2.4e9)
    tank = frozen_noise.Tank(rp_ohm=250.0, ql=10.0, kv_hz_per_v=500e6, dfdi_hz_per_a=1e9)
    run = synthetic_run(250.0, 300.15)
    density = 4 * K * 300.15 / 250.0
    for phase in run["phases"]:
        phase["f0"] = density * 2 * math.sin(phase["angle"]) ** 2
    crossing = frozen_noise.evaluate(run, point, tank, 27.0)
    for phase in run["phases"]:
        phase["f0"] = density * 2 * math.cos(phase["angle"]) ** 2
    peak = frozen_noise.evaluate(run, point, tank, 27.0)
    assert crossing["f_pair"] == pytest.approx(1.5)
    assert peak["f_pair"] == pytest.approx(0.5)


def test_low_runs_at_other_offsets_fail():
    point = frozen_noise.Point(band=0, code=7, vtune_v=0.8, amplitude_v=1.0, f0_hz=2.4e9)
    tank = frozen_noise.Tank(rp_ohm=250.0, ql=10.0, kv_hz_per_v=500e6, dfdi_hz_per_a=1e9)
    run = synthetic_run(250.0, 300.15)
    run["low"]["cm"]["frequency"] = np.array([1e4, 1e5, 1e6, 2e7])
    with pytest.raises(frozen_noise.NoiseError):
        frozen_noise.evaluate(run, point, tank, 27.0)
    del run["low"]["gate_p"]["frequency"]
    with pytest.raises(frozen_noise.NoiseError):
        frozen_noise.evaluate(run, point, tank, 27.0)


def test_quiet_bias_resistor_fails():
    point = frozen_noise.Point(band=0, code=7, vtune_v=0.8, amplitude_v=1.0, f0_hz=2.4e9)
    tank = frozen_noise.Tank(rp_ohm=250.0, ql=10.0, kv_hz_per_v=500e6, dfdi_hz_per_a=1e9)
    with pytest.raises(frozen_noise.NoiseError):
        frozen_noise.evaluate(synthetic_run(250.0, 300.15, resistor=False), point, tank, 27.0)


def test_zero_current_gain_fails():
    point = frozen_noise.Point(band=0, code=7, vtune_v=0.8, amplitude_v=1.0, f0_hz=2.4e9)
    tank = frozen_noise.Tank(rp_ohm=250.0, ql=10.0, kv_hz_per_v=500e6, dfdi_hz_per_a=0.0)
    with pytest.raises(leeson.LeesonError):
        frozen_noise.evaluate(synthetic_run(250.0, 300.15), point, tank, 27.0)


def results(values, bands=(0, 0, 1, 1)):
    return [{"point": {"band": band, "code": 7, "vtune": 0.2 + 0.6 * (number % 2)}, "pn_1mhz_dbc": value}
            for number, (band, value) in enumerate(zip(bands, values))]


def test_filter_benefit_of_two_cores():
    filtered = results([-120.0, -118.0, -121.0, -119.0])
    shorted = results([-116.0, -117.5, -115.0, -118.0])
    benefit = frozen_noise.filter_benefit(filtered, shorted)
    assert benefit["gain_db"] == pytest.approx(-115.0 + 118.0)
    assert benefit["benefits_db"] == pytest.approx([4.0, 0.5, 6.0, 1.0])
    assert (benefit["least_db"], benefit["least_index"]) == (pytest.approx(0.5), 1)
    assert benefit["bands_db"] == pytest.approx({0: -116.0 + 118.0, 1: -115.0 + 119.0})
    reverse = frozen_noise.filter_benefit(filtered[::-1], shorted[::-1])
    assert reverse["gain_db"] == pytest.approx(benefit["gain_db"])
    assert (reverse["least_db"], reverse["least_index"]) == (pytest.approx(0.5), 2)
    worse = frozen_noise.filter_benefit(shorted, filtered)
    assert worse["gain_db"] == pytest.approx(-3.0)


def test_filter_benefit_needs_the_same_points():
    filtered = results([-120.0, -118.0, -121.0, -119.0])
    with pytest.raises(frozen_noise.NoiseError):
        frozen_noise.filter_benefit(filtered, results([-116.0, -117.5, -115.0]))
    with pytest.raises(frozen_noise.NoiseError):
        frozen_noise.filter_benefit(filtered, results([-116.0] * 4, bands=(0, 1, 1, 1)))
    with pytest.raises(frozen_noise.NoiseError):
        frozen_noise.filter_benefit(filtered, results([-116.0, float("nan"), -115.0, -118.0]))
    with pytest.raises(frozen_noise.NoiseError):
        frozen_noise.filter_benefit([], [])
    with pytest.raises(frozen_noise.NoiseError):
        frozen_noise.filter_benefit(filtered, [{"pn_1mhz_dbc": -116.0}] * 4)


# COMMAND LINE

def test_missing_inputs_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    arguments = ["--band", "0", "--code", "7", "--vtune", "0.8", "--amplitude", "1.0", "--f0", "2.4e9",
                 "--kv", "5e8", "--dfdi", "1e9", "--workdir", str(tmp_path)]
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert frozen_noise.main(arguments) == 1
    missing = ["--header", str(tmp_path / "nokit.spice"), "--netlist", str(CASES / "noise_varactor_extracted.spice")]
    assert frozen_noise.main(arguments + missing) == 1
    assert "no such file" in capsys.readouterr().err
