import json
import math
import shutil
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

# The run and project below are made up for these tests: two corners (tt, ff), a few rows, no
# supply bench, a model record with invented phase-noise terms and an invented tank table.
RUN = CASES / "datasheet_run"
PROJECT = CASES / "datasheet_project"


def generate(tmp_path, run=RUN, project=PROJECT):
    out = tmp_path / "out"
    status = datasheet.main([str(run), "--date", "2000-01-01", "--commit", "0000000", "--out", str(out),
                             "--root", str(project), "--configs", "mbaro_tank"])
    return status, out


def table(text, heading):
    """Rows of the first table under a heading, keyed by their first cell."""
    section = text.split(f"## {heading}\n", 1)[1].split("\n## ", 1)[0]
    lines = [line for line in section.splitlines() if line.startswith("|")]
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    rows = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        rows[cells[0]] = dict(zip(header, cells))
    return rows


def with_spectra(folder):
    """A copy of the run whose tt model record holds the noise spectra of pn_noise_spectra.json."""
    run = folder / "run"
    shutil.copytree(RUN, run)
    path = run / "mbaro_tank" / "spec" / "model" / "tt" / "model_params.json"
    record = json.loads(path.read_text())
    record["noise_spectra"] = json.loads((CASES / "pn_noise_spectra.json").read_text())
    path.write_text(json.dumps(record))
    return run


@pytest.fixture(scope="module")
def sheet(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sheet")
    status, out = generate(folder, run=with_spectra(folder))
    assert status == 0
    return (out / "datasheet.md").read_text(), out


# RESULTS AND MARGINS

def test_header_names_the_run(sheet):
    text, _ = sheet
    assert "commit 0000000 on 2000-01-01" in text.splitlines()[2]
    assert "Do not edit by hand" in text.splitlines()[2]


def test_results_table(sheet):
    rows = table(sheet[0], "Results")
    assert (rows["band_low"]["tt"], rows["band_low"]["ff"]) == ("2.1", "2.2")
    assert rows["band_low"]["Source"] == "layout"
    assert rows["pushing"]["Source"] == "schematic"
    assert rows["phase_noise"]["Source"] == "model"
    assert rows["pushing"]["Status"] == "met"
    assert rows["flag_offset"]["tt"] == "worst 7, mean 4 of 3 samples"
    assert rows["flag_offset"]["ff"] == "n/a"
    assert rows["phase_noise_typical (stretch)"]["Status"] == "not met (stretch)"
    assert rows["phase_noise_typical (stretch)"]["ff"] == "n/a"
    assert rows["band_low"]["Run"] == "mbaro_tank, 0000000, 2000-01-01"


def test_margins_pick_the_worst_in_both_orders(sheet):
    rows = table(sheet[0], "Margins")
    # max rows: worst at ff, then at tt
    assert (rows["band_low"]["Where"], rows["band_low"]["Margin"]) == ("ff", "0.1 GHz")
    assert (rows["pushing"]["Where"], rows["pushing"]["Margin"]) == ("tt", "20 MHz/V")
    # min rows: worst at ff, then at tt
    assert (rows["output_power"]["Where"], rows["output_power"]["Margin"]) == ("ff", "3 dB")
    assert (rows["band_high"]["Where"], rows["band_high"]["Margin"]) == ("tt", "0.05 GHz")
    assert (rows["flag_offset"]["Where"], rows["flag_offset"]["Margin"]) == ("tt sample 2", "3 %")
    assert rows["phase_noise_typical"]["Margin"] == "-4 dB"


def test_missing_bench_reads_not_measured(sheet):
    text, _ = sheet
    results = table(text, "Results")
    assert results["supply_current"]["tt"] == "not measured"
    assert results["supply_current"]["Status"] == "not measured (pending)"
    assert table(text, "Margins")["supply_current"]["Margin"] == "not measured"
    missing = text.split("Records missing", 1)[1].split("## ", 1)[0]
    assert "supply_current" in missing
    assert "the detector bench at tt, ff" in missing


def test_pins_come_from_the_readme(sheet):
    pins = table(sheet[0], "Description")
    assert pins["FLAG"] == {"Port": "FLAG", "Direction": "out", "Level": "logic", "Function": "amplitude flag"}


# NOISE, STRESS, CROSSINGS

def test_noise_terms_at_each_corner(sheet):
    rows = table(sheet[0], "Phase noise")
    assert (rows["pn_pair_dbc"]["tt"], rows["pn_pair_dbc"]["ff"]) == ("-115", "-113")
    assert rows["pn_1mhz_dbc"]["ff"] == "-110"
    assert "Leeson estimate" in sheet[0]


def test_stress_against_the_rating(sheet):
    text, _ = sheet
    rows = table(text, "Device stress")
    assert rows["Pair drain to source (pair_vds_max_v)"]["Over the rating (V)"] == "0.3"
    assert rows["Pair gate to source (pair_vgs_max_v)"]["Over the rating (V)"] == "no"
    assert rows["Pair gate to drain (pair_vgd_max_v)"]["Peak (V)"] == "not measured"
    assert "exceed the nominal rating: pair drain to source by 0.3 V and varactor gate by 0.1 V." in text


def test_crossings_summary_counts_cells(sheet):
    assert "Of its 2 cells, 1 are met, 1 are not met and 0 have no result." in sheet[0]


def test_plots_are_small_pngs(sheet):
    text, out = sheet
    for name in ("tuning", "phase_noise"):
        path = out / f"datasheet_{name}.png"
        data = path.read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n"
        assert struct.unpack(">II", data[16:24]) == (800, 500)
        assert len(data) < 100_000
        assert f"]({path.name})" in text
    assert "The start-up envelope: not measured" in text
    assert "against offset from 10 kHz to 10 MHz" in text


def test_plot_without_spectra_reads_not_measured(tmp_path):
    status, out = generate(tmp_path)
    text = (out / "datasheet.md").read_text()
    assert status == 0
    assert "The phase-noise estimate: not measured" in text
    assert "- noise spectra of the model bench at tt, ff" in text.split("Records missing", 1)[1].split("## ", 1)[0]


# FAILURES

def test_garbled_values_fail(tmp_path, capsys):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    shutil.copy(CASES / "datasheet_garbled_values.csv", run / "mbaro_tank" / "spec" / "values.csv")
    status, out = generate(tmp_path, run=run)
    assert status == 1
    assert "values.csv: line 3 has the value 'two point two'" in capsys.readouterr().err
    assert not (out / "datasheet.md").exists()


def test_missing_limits_fail(tmp_path, capsys):
    project = tmp_path / "project"
    shutil.copytree(PROJECT, project)
    (project / "signoff" / "mbaro_tank.limits.toml").unlink()
    status, _ = generate(tmp_path, project=project)
    assert status == 1
    assert "cannot read the limits" in capsys.readouterr().err


def test_table_out_of_step_with_limits_fails(tmp_path, capsys):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    path = run / "mbaro_tank" / "spec" / "table.md"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:2] + [lines[3], lines[2]] + lines[4:]) + "\n")
    assert generate(tmp_path, run=run)[0] == 1
    assert "not those of the limits file" in capsys.readouterr().err


def test_model_record_without_total_fails(tmp_path, capsys):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    (run / "mbaro_tank" / "spec" / "model" / "ff" / "run.log").write_text("pn_pair_dbc = -113\n")
    assert generate(tmp_path, run=run)[0] == 1
    assert "no pn_1mhz_dbc" in capsys.readouterr().err


# MEASUREMENTS

def test_worst_and_margin_in_both_orders():
    upper = {"name": "upper", "max": 10}
    lower = {"name": "lower", "min": -15}
    for first, second in ((4, 6), (6, 4)):
        entries = [{"value": first}, {"value": second}]
        assert datasheet.worst(upper, entries)["value"] == 6
        assert datasheet.worst(lower, entries)["value"] == 4
    assert datasheet.margin(upper, 12) == -2
    assert datasheet.margin(lower, -12) == 3
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst(upper, [])


def test_spectrum_reads_a_known_tone():
    t = np.arange(0, 100e-9, 6e-12)
    f0 = 2.183e9
    amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (-10 / 10))
    v = 1.2 + amplitude * np.sin(2 * np.pi * f0 * t) + 0.1 * amplitude * np.sin(4 * np.pi * f0 * t + 0.4)
    frequency, power = datasheet.spectrum_dbm(t, v)
    first = np.abs(frequency - f0) < 30e6
    second = np.abs(frequency - 2 * f0) < 30e6
    assert power[first].max() == pytest.approx(-10, abs=0.1)
    assert power[second].max() == pytest.approx(-30, abs=0.1)
    assert frequency[np.argmax(power)] == pytest.approx(f0, rel=0.01)
    with pytest.raises(datasheet.MeasureError):
        datasheet.spectrum_dbm(t[::-1], v)


def test_noise_scales_as_one_over_f_squared():
    levels = datasheet.scaled_noise(-110, [1e5, 1e6, 1e7])
    assert levels == pytest.approx([-90, -110, -130])


def spectra_record():
    return json.loads((CASES / "pn_noise_spectra.json").read_text())


def test_noise_curves_take_each_slope_from_its_density():
    curves = datasheet.noise_curves(spectra_record(), "case")
    offsets = curves["offsets_hz"]
    decade = [int(np.flatnonzero(np.isclose(offsets, f))[0]) for f in (1e4, 1e5, 1e6, 1e7)]
    # Leeson terms and the white varactor FM term fall 20 dB a decade
    for name in ("pn_pair_dbc", "pn_tail_dbc", "pn_varactor_fm_dbc"):
        assert curves[name][decade[2]] - curves[name][decade[3]] == pytest.approx(20, abs=1e-6)
    # the tail's density is flicker below 300 kHz: close to 30 dB a decade from 10 to 100 kHz
    fall = curves["pn_tail_fm_dbc"][decade[0]] - curves["pn_tail_fm_dbc"][decade[1]]
    assert 28 < fall < 30
    assert curves["pn_1mhz_dbc"][decade[2]] == pytest.approx(-112, abs=1e-3)
    assert curves["pn_1mhz_dbc"][decade[0]] > curves["pn_tail_fm_dbc"][decade[0]]


def test_noise_curves_with_twice_the_kv_rise_6_db():
    record = spectra_record()
    base = datasheet.noise_curves(record, "case")
    record["point"]["kv_hz_per_v"] *= 2
    record["pn_varactor_fm_dbc"] += 20 * math.log10(2)
    ratios = [10 ** (record[name] / 10) for name in datasheet.NOISE_TERMS]
    record["pn_1mhz_dbc"] = 10 * math.log10(sum(ratios))
    doubled = datasheet.noise_curves(record, "case")
    assert doubled["pn_varactor_fm_dbc"] - base["pn_varactor_fm_dbc"] == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("change", ["kv", "total", "offsets", "missing", "short", "negative"])
def test_garbled_or_inconsistent_spectra_fail(change):
    record = spectra_record()
    if change == "kv":
        record["point"]["kv_hz_per_v"] *= 3
    elif change == "total":
        record["pn_1mhz_dbc"] += 1
    elif change == "offsets":
        record["offsets_hz"] = record["offsets_hz"][::-1]
    elif change == "missing":
        del record["tail_a2_per_hz"]
    elif change == "short":
        record["gate_p_v2_per_hz"] = record["gate_p_v2_per_hz"][:-1]
    else:
        record["gate_n_v2_per_hz"][3] = -1.0
    with pytest.raises(datasheet.DatasheetError):
        datasheet.noise_curves(record, "case")


def test_detector_points_pair_amplitude_and_transfer():
    figures = {}
    for step, tag in enumerate(datasheet.DETECTOR_SWEEP, start=1):
        figures.update({f"{tag}_amplitude_v": 0.2 * step, f"{tag}_transfer_v": 0.1 * step})
    points = datasheet.detector_points(figures)
    assert points[0] == pytest.approx((0.2, 0.1))
    assert points[4] == pytest.approx((1.0, 0.5))
    del figures["sweep08_transfer_v"]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.detector_points(figures)


def test_detector_points_in_place():
    figures = {"bottom_amplitude_v": 0.45, "bottom_transfer_v": 0.22, "top02_amplitude_v": 0.86,
               "top02_transfer_v": 0.41, "top08_amplitude_v": 1.02, "top08_transfer_v": 0.49}
    points = datasheet.detector_points(figures, datasheet.DETECTOR_IN_PLACE)
    assert [value for point in points for value in point] == pytest.approx([0.45, 0.22, 0.86, 0.41, 1.02, 0.49])
    del figures["top02_amplitude_v"]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.detector_points(figures, datasheet.DETECTOR_IN_PLACE)


def test_own_rows_come_from_the_configuration(tmp_path):
    configuration = tmp_path / "mbaro_tank.toml"
    configuration.write_text('include = "x"\n\n[[spec]]\nname = "own"\nfigure = "bench.figure"\nmax = 1\n')
    assert [spec["name"] for spec in datasheet.own_specs(configuration)] == ["own"]
    configuration.write_text('[[spec]]\nname = "own"\nmax = 1\n')
    with pytest.raises(datasheet.DatasheetError, match="no figure"):
        datasheet.own_specs(configuration)
    configuration.write_text('[[spec]\nname = "own"\n')
    with pytest.raises(datasheet.DatasheetError, match="not valid TOML"):
        datasheet.own_specs(configuration)
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.own_specs(tmp_path / "missing.toml")


def test_tank_table_forms(tmp_path):
    listed = datasheet.tank_table(RUN / "mbaro_tank" / "spec" / "model" / "tt" / "model_params.json")
    assert (0, 0.2, 0.5, 2.7) in listed
    nested = tmp_path / "nested.json"
    nested.write_text('{"tank": {"1": {"0.8": {"1.1": {"C": 1e-12, "G": 2e-3, "f0_ghz": 2.45}}}}}')
    assert datasheet.tank_table(nested) == [(1, 0.8, 1.1, 2.45)]
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"tank": [{"band": 0, "vtune": 0.2, "C": 1e-12}]}')
    with pytest.raises(datasheet.DatasheetError):
        datasheet.tank_table(garbled)


def test_band_edges_need_a_frequency_for_every_run(tmp_path):
    points = datasheet.band_edges(RUN / "mbaro_tank" / "spec" / "tuning" / "tt")
    assert points == [(0, 0.2, 2.71), (0, 1.4, 2.41)]
    (tmp_path / "run.log").write_text("run 0 is BAND 2 at VTUNE 0.2 V\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.band_edges(tmp_path)
