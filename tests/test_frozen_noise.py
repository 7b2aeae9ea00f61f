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
    assert "rfilter_short CS TD" in shorted
    assert len(shorted.splitlines()) == len(text.splitlines())
    with pytest.raises(frozen_noise.NoiseError):
        frozen_noise.shorted_core(text.replace("xfilter CS TD filtercoil", "xfilter CS TD other"))
    with pytest.raises(frozen_noise.NoiseError):
        frozen_noise.shorted_core(text + "\nxfilter CS TD filtercoil\n")


def test_deck_sets_the_bits_and_the_solver():
    point = frozen_noise.Point(band=1, code=6, vtune_v=0.8, amplitude_v=1.0, f0_hz=2.4e9)
    paths = {"header": "h.spice", "netlist": "n.spice", "core": "c.spice"}
    deck = frozen_noise.write_deck(point, frozen_noise.half_cycle(8), paths, 1.8, ("vgp", "vgn"))
    lines = deck.splitlines()
    assert "vcode0 code0 0 0.0" in lines
    assert "vcode1 code1 0 1.8" in lines
    assert "vcode2 code2 0 1.8" in lines
    assert "vband0 band0 0 1.8" in lines
    assert "vband1 band1 0 0.0" in lines
    assert ".options sparse" in lines
    assert "set num_threads=1" in lines
    assert "  let vp = 1.8 + 0.5 * cos($theta)" in lines
    assert "  let vn = 1.8 - 0.5 * cos($theta)" in lines
    assert "  op" in lines
    without = frozen_noise.write_deck(point, frozen_noise.half_cycle(8), paths, 1.8, ("vgp", "vgn"), with_op=False)
    assert "  op" not in without.splitlines()


# PHASES

def test_half_cycle_mirrors_to_a_uniform_cycle():
    half = frozen_noise.half_cycle(32)
    assert len(half) == 17
    angles, values = frozen_noise.full_cycle(half, np.arange(17.0))
    assert angles == pytest.approx(2 * math.pi * np.arange(32) / 32)
    assert values[31] == values[1] and values[17] == values[15] and values[16] == 16
    with pytest.raises(frozen_noise.NoiseError):
        frozen_noise.half_cycle(12)


def synthetic_phases(count, density, current):
    phases = []
    for angle in frozen_noise.half_cycle(count):
        phases.append({"angle": angle, "f0": density(angle), "source_2f0": density(angle) / 10, "source_f0": 0.0,
                       "coil": density(angle), "i_diff": current(angle)})
    return phases


def test_quasi_static_rp():
    angles = frozen_noise.half_cycle(32)
    phases = synthetic_phases(32, lambda a: 0.0, lambda a: 4e-3 * math.cos(a) + 1e-3 * math.cos(3 * a))
    assert frozen_noise.quasi_static_rp(angles, phases, 1.2) == pytest.approx(300.0, rel=1e-9)
    losing = synthetic_phases(32, lambda a: 0.0, lambda a: -4e-3 * math.cos(a))
    with pytest.raises(frozen_noise.NoiseError):
        frozen_noise.quasi_static_rp(angles, losing, 1.2)
    unknown = synthetic_phases(32, lambda a: 0.0, lambda a: None)
    with pytest.raises(frozen_noise.NoiseError):
        frozen_noise.quasi_static_rp(angles, unknown, 1.2)


# WHOLE ESTIMATE WITHOUT NGSPICE

def low_vectors(densities):
    vectors = {"onoise" + name: np.array([math.sqrt(density)]) for name, density in densities.items()}
    vectors["frequency"] = np.array([1e6])
    vectors["onoise_spectrum"] = np.array([math.sqrt(sum(densities.values()))])
    return vectors


def synthetic_run(rp_ohm, temp_k, resistor=True):
    tank = 4 * K * temp_k / rp_ohm
    gate = 4 * K * temp_k * 1000.0
    gate_p_source = "_r.xdut.xcore.xvaractor.x1.r1" if resistor else ".m.xdut.xcore.xvaractor.xm0.m1"
    return {"angles": frozen_noise.half_cycle(32),
            "phases": synthetic_phases(32, lambda a: tank, lambda a: 1e-3 * math.cos(a)),
            "low": {"gate_p": low_vectors({gate_p_source: gate}),
                    "gate_n": low_vectors({"_r.xdut.xcore.xvaractor.x2.r1": gate}),
                    "cm": low_vectors({".m.xdut.xcore.xtail.x2.m1": (100e-12) ** 2,
                                       ".m.xdut.xcore.xpair.xm0.m1": (300e-12) ** 2})},
            "cpu_s": 1.0}


def test_evaluate_on_a_quiet_tank():
    point = frozen_noise.Point(band=0, code=7, vtune_v=0.8, amplitude_v=1.0, f0_hz=2.4e9)
    tank = frozen_noise.Tank(rp_ohm=250.0, ql=10.0, kv_hz_per_v=500e6, dfdi_hz_per_a=1e9)
    result = frozen_noise.evaluate(synthetic_run(250.0, 300.15), point, tank, 27.0)
    assert result["f_pair"] == pytest.approx(1.0)
    assert result["f_tail"] == pytest.approx(0.1)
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
    quasi_static = frozen_noise.evaluate(synthetic_run(250.0, 300.15), point, frozen_noise.Tank(
        None, 10.0, 500e6, 1e9), 27.0)
    assert quasi_static["rp_ohm"] == pytest.approx(1000.0)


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


def test_filter_gain_sign():
    assert frozen_noise.filter_gain_db({"pn_1mhz_dbc": -120.0}, {"pn_1mhz_dbc": -116.0}) == pytest.approx(4.0)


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
