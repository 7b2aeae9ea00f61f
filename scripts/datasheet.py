#!/usr/bin/env python3
import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import crossings_table  # noqa: E402
import detector_bench  # noqa: E402
import leeson  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CONFIGS = ["mbaro_tank", "core"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
LOGIC_BENCHES = {"sequencer": "logic", "flow": "logic", "search": "logic on the model", "model": "model"}
LOAD_OHM = 50.0
RATING_V = 1.8
STRESS = [
    ("pair_vds_max_v", "Pair drain to source"),
    ("pair_vgs_max_v", "Pair gate to source"),
    ("pair_vgd_max_v", "Pair gate to drain"),
    ("varactor_vg_max_v", "Varactor gate"),
]
TOTAL_NOISE = "pn_1mhz_dbc"
NOT_MEASURED = "not measured"
PLOT_SIZE = (8, 5)
PLOT_DPI = 100

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)")
TUNING_RUN = re.compile(r"^run (\d+) is BAND (\d+) at VTUNE ([-+.\deE]+) V")


class DatasheetError(Exception):
    pass


# NUMBER FORMAT

def number(value, digits=4):
    if value is None:
        return NOT_MEASURED
    text = f"{value:.{digits}g}"
    return "0" if text == "-0" else text


def with_unit(value, unit):
    return f"{value} {unit}".strip()


# RECORDS OF THE RUN

def load_toml(path, what):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read the {what} ({error.strerror})")
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not valid TOML ({error})")


def checked_specs(path, specs):
    """[[spec]] rows, each with a name, a BENCH.NAME figure and a bound."""
    for spec in specs:
        for key in ("name", "figure"):
            if key not in spec:
                raise DatasheetError(f"{path}: a [[spec]] entry has no {key}")
        if "min" not in spec and "max" not in spec:
            raise DatasheetError(f"{path}: row {spec['name']} has neither min nor max")
        if "." not in spec["figure"]:
            raise DatasheetError(f"{path}: row {spec['name']} has figure {spec['figure']!r}, expected BENCH.NAME")
    return specs


def read_limits(path):
    """Corners and [[spec]] rows of a limits file."""
    limits = load_toml(path, "limits")
    corners = limits.get("corner", [])
    specs = limits.get("spec", [])
    if not corners or not specs:
        raise DatasheetError(f"{path}: no [[corner]] or no [[spec]] entries")
    return corners, checked_specs(path, specs)


def own_specs(path):
    """The [[spec]] rows that a configuration adds to its limits file, which signoff lists after them."""
    return checked_specs(path, load_toml(path, "configuration").get("spec", []))


def read_values(path):
    """Rows of a values.csv, each with its value as a float."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})")
    if not lines or lines[0] != VALUE_COLUMNS:
        raise DatasheetError(f"{path}: header is {lines[0] if lines else 'missing'}, expected {','.join(VALUE_COLUMNS)}")
    values = []
    for line_number, cells in enumerate(lines[1:], start=2):
        if not cells:
            continue
        if len(cells) != len(VALUE_COLUMNS):
            raise DatasheetError(f"{path}: line {line_number} has {len(cells)} cells, expected {len(VALUE_COLUMNS)}")
        entry = dict(zip(VALUE_COLUMNS, cells))
        try:
            entry["value"] = float(entry["value"])
        except ValueError:
            raise DatasheetError(f"{path}: line {line_number} has the value {entry['value']!r}, not a number")
        if not math.isfinite(entry["value"]) or not entry["row"] or not entry["where"]:
            raise DatasheetError(f"{path}: line {line_number} has no row, no place or no finite value")
        values.append(entry)
    return values


def read_table(path):
    """Rows of signoff's table.md, as dicts keyed by its columns."""
    try:
        return crossings_table.read_table(path)
    except crossings_table.TableError as error:
        raise DatasheetError(str(error))


def read_report(path):
    try:
        report = json.loads(Path(path).read_text())
        verdict = report["verdict"]
        items = report["checks"]["spec"]["items"]
        pending = {item["name"]: item.get("pending") for item in items}
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})")
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: not a signoff report ({error.__class__.__name__}: {error})")
    return verdict, pending


def read_figures(folder):
    """Every 'name = number' line of a run's logs; the last print of a name wins."""
    figures = {}
    for name in ("run.log", "command.log", "post.log"):
        path = Path(folder) / name
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def extracted_cells(folder):
    """Cells that the bench's netlist took from an extraction, from the comments of its cells.spice."""
    cells = set()
    for path in sorted(Path(folder).glob("*/cells.spice")):
        for line in path.read_text(errors="replace").splitlines():
            match = re.match(r"^\* (\w+), extracted by ", line)
            if match:
                cells.add(match.group(1))
    return cells


class Run:
    """The records of one configuration's signoff run."""

    def __init__(self, folder, name, limits_path, configuration_path=None):
        self.name = name
        self.folder = Path(folder) / name
        self.corners, self.specs = read_limits(limits_path)
        if configuration_path is not None:
            self.specs = self.specs + own_specs(configuration_path)
        if not self.folder.is_dir():
            raise DatasheetError(f"{self.folder}: no run folder of {name}")
        self.values = read_values(self.folder / "spec" / "values.csv")
        self.verdict, self.pending = read_report(self.folder / "report.json")
        table = read_table(self.folder / "spec" / "table.md")
        if [row["Row"] for row in table] != [spec.get("about", spec["name"]) for spec in self.specs]:
            raise DatasheetError(f"{self.folder / 'spec' / 'table.md'}: its rows are not those of the limits file")
        self.status = {spec["name"]: row["Status"] for spec, row in zip(self.specs, table)}

    def bench_folder(self, bench, corner=None):
        folder = self.folder / "spec" / bench
        return folder / corner if corner else folder


# ROWS, WORST CASES AND MARGINS

def margin(spec, value):
    """Distance of a value inside its limits, in the row's unit; negative outside."""
    distances = []
    if "max" in spec:
        distances.append(spec["max"] - value)
    if "min" in spec:
        distances.append(value - spec["min"])
    return min(distances)


def worst(spec, entries):
    """The entry with the least margin."""
    if not entries:
        raise DatasheetError(f"row {spec['name']}: no values to pick a worst from")
    return min(entries, key=lambda entry: margin(spec, entry["value"]))


def margin_unit(unit):
    """A margin of a level in dBm or dBc is a ratio in dB."""
    return "dB" if unit.startswith("dB") else unit


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        text = f"{number(spec['min'])} to {number(spec['max'])}"
    elif "max" in spec:
        text = f"at most {number(spec['max'])}"
    else:
        text = f"at least {number(spec['min'])}"
    return with_unit(text, unit)


def source(run, spec, entries):
    bench = spec["figure"].split(".")[0]
    if bench in LOGIC_BENCHES:
        return LOGIC_BENCHES[bench]
    if not entries:
        return NOT_MEASURED
    netlists = {entry["netlist"] for entry in entries}
    if "layout" in netlists or extracted_cells(run.bench_folder(bench)):
        return "layout"
    return "schematic"


def status_text(run, spec):
    """signoff's status of the row, without its note of the netlist, which the Source column gives."""
    status = run.status[spec["name"]]
    match = re.match(r"^(not measured|not met|met)\b", status)
    if match:
        status = " ".join([match.group(1)] + re.findall(r"\([^()]*\)", status))
    if run.pending.get(spec["name"]):
        status += " (pending)"
    return status


def evaluate(run, spec):
    """One row of the results: its cells at each corner and its worst case."""
    entries = [entry for entry in run.values if entry["row"] == spec["name"]]
    if "corners" in spec:
        judged = spec["corners"]
    elif "samples" in spec:
        judged = [corner["name"] for corner in run.corners if corner["process"] == "tt"]
    else:
        judged = [corner["name"] for corner in run.corners]
    cells = {}
    for corner in judged:
        here = [entry for entry in entries if entry["where"].split()[0] == corner]
        if not here:
            cells[corner] = NOT_MEASURED
        elif "samples" in spec:
            samples = [entry["value"] for entry in here]
            cells[corner] = (f"worst {number(worst(spec, here)['value'])}, mean {number(float(np.mean(samples)))} "
                             f"of {len(samples)} samples")
        else:
            cells[corner] = number(worst(spec, here)["value"])
    stray = [entry["where"] for entry in entries if entry["where"].split()[0] not in judged]
    if stray:
        raise DatasheetError(f"{run.name}: row {spec['name']} has values at {', '.join(stray)}, "
                             f"outside its corners {', '.join(judged)}")
    return {
        "spec": spec,
        "run": run,
        "cells": cells,
        "worst": worst(spec, entries) if entries else None,
        "source": source(run, spec, entries),
        "status": status_text(run, spec),
    }


# PHASE NOISE AND STRESS

def noise_terms(run):
    """Phase-noise terms at 1 MHz for each corner, from the model bench's records."""
    terms = {}
    for corner in run.corners:
        folder = run.bench_folder("model", corner["name"])
        if folder.is_dir():
            figures = read_figures(folder)
            found = {name: value for name, value in figures.items() if name.endswith("_dbc")}
            if TOTAL_NOISE not in found:
                raise DatasheetError(f"{folder}: the model's records hold no {TOTAL_NOISE} line")
            terms[corner["name"]] = found
    return terms


def scaled_noise(level_1mhz, offsets):
    """A 1 MHz phase-noise level carried to other offsets as 1/f^2."""
    return level_1mhz - 20 * np.log10(np.asarray(offsets, dtype=float) / 1e6)


NOISE_TERMS = {"pn_pair_dbc": "pair (Leeson)", "pn_tail_dbc": "tail at 2f0 (Leeson)",
               "pn_varactor_fm_dbc": "varactor resistors, FM", "pn_tail_fm_dbc": "tail current, FM"}


def noise_curves(record, path):
    """Each phase-noise term over offset, in dBc/Hz, from the densities that the model bench stored.

    The Leeson terms fall as 1/f^2 from their white level at 1 MHz, and the FM terms follow
    their own low-frequency densities, so a flicker density falls 30 dB a decade.
    """
    try:
        offsets = np.array(record["offsets_hz"], dtype=float)
        densities = {name: np.array(record[name], dtype=float)
                     for name in ("gate_p_v2_per_hz", "gate_n_v2_per_hz", "tail_a2_per_hz")}
        kv = float(record["point"]["kv_hz_per_v"])
        dfdi = float(record["point"]["dfdi_hz_per_a"])
        levels = {name: float(record[name]) for name in list(NOISE_TERMS) + [TOTAL_NOISE]}
    except (KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{path}: garbled noise spectra ({error.__class__.__name__}: {error})")
    if offsets.ndim != 1 or offsets.size < 2 or np.any(np.diff(offsets) <= 0) or not offsets[0] > 0:
        raise DatasheetError(f"{path}: the spectra's offsets do not rise from above zero")
    for name, density in densities.items():
        if density.shape != offsets.shape or not np.all(np.isfinite(density)) or np.any(density < 0):
            raise DatasheetError(f"{path}: {name} is not a finite density at each offset")
    at = np.flatnonzero(np.isclose(offsets, 1e6, rtol=1e-6))
    if at.size != 1:
        raise DatasheetError(f"{path}: the spectra hold no 1 MHz offset")

    ratios = {name: 10 ** (scaled_noise(levels[name], offsets) / 10) for name in ("pn_pair_dbc", "pn_tail_dbc")}
    try:
        ratios["pn_varactor_fm_dbc"] = np.array([
            leeson.fm_voltage_ratio(kv, [gate_p, gate_n], offset) for offset, gate_p, gate_n
            in zip(offsets, densities["gate_p_v2_per_hz"], densities["gate_n_v2_per_hz"])])
        ratios["pn_tail_fm_dbc"] = np.array([leeson.fm_current_ratio(dfdi, tail, offset)
                                             for offset, tail in zip(offsets, densities["tail_a2_per_hz"])])
    except leeson.LeesonError as error:
        raise DatasheetError(f"{path}: {error}")
    ratios[TOTAL_NOISE] = sum(ratios.values())
    curves = {name: 10 * np.log10(ratio) for name, ratio in ratios.items()}
    for name, level in levels.items():
        if abs(curves[name][at[0]] - level) > 0.05:
            raise DatasheetError(f"{path}: the spectra give {curves[name][at[0]]:.2f} dBc/Hz for {name} at 1 MHz, "
                                 f"the bench {level:.2f}")
    return dict(curves, offsets_hz=offsets)


def noise_spectra(run):
    """Phase noise against offset at each corner's worst point, from the model bench's model_params.json."""
    spectra = {}
    for corner in run.corners:
        path = run.bench_folder("model", corner["name"]) / "model_params.json"
        if not path.exists():
            continue
        try:
            data = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise DatasheetError(f"{path}: cannot read ({error})")
        if "noise_spectra" in data:
            spectra[corner["name"]] = noise_curves(data["noise_spectra"], path)
    return spectra


def stress(run, corner="ff"):
    folder = run.bench_folder("macro", corner)
    figures = read_figures(folder) if folder.is_dir() else {}
    return {name: figures.get(name) for name, _ in STRESS}


# WAVEFORMS

def flattop(count):
    """Flat-top window, so that a tone between bins still reads its full amplitude."""
    phase = 2 * np.pi * np.arange(count) / (count - 1)
    weights = [0.21557895, 0.41663158, 0.277263158, 0.083578947, 0.006947368]
    return sum((-1) ** k * weight * np.cos(k * phase) for k, weight in enumerate(weights))


def spectrum_dbm(t, v, r_load=LOAD_OHM):
    """Frequency in Hz and power in dBm into r_load of each bin of a voltage record."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 16 or t.shape != v.shape or not np.all(np.isfinite(v)) or np.any(np.diff(t) < 0):
        raise MeasureError("the record is too short, ragged, unordered or not finite")
    keep = np.append(np.diff(t) > 0, True)
    t, v = t[keep], v[keep]
    step = float(np.median(np.diff(t)))
    grid = np.arange(t[0], t[-1], step)
    uniform = np.interp(grid, t, v)
    uniform = uniform - uniform.mean()
    window = flattop(grid.size)
    amplitude = 2 * np.abs(np.fft.rfft(uniform * window)) / window.sum()
    power = amplitude ** 2 / (2 * r_load) / 1e-3
    return np.fft.rfftfreq(grid.size, step), 10 * np.log10(np.maximum(power, 1e-30))


DETECTOR_SWEEP = tuple(detector_bench.sweep_name(target) for target in detector_bench.SWEEP_AMPLITUDES)
DETECTOR_IN_PLACE = tuple(point[0] for point in detector_bench.POINTS)


def detector_points(figures, names=None):
    """Differential peak amplitude and DET - DREF at each sweep step, or at each point read in place."""
    keys = names or DETECTOR_SWEEP
    points = []
    for key in keys:
        wanted = [f"{key}_amplitude_v", f"{key}_transfer_v"]
        if not all(name in figures for name in wanted):
            raise DatasheetError(f"the detector record has no {', '.join(wanted)} lines")
        points.append((figures[wanted[0]], figures[wanted[1]]))
    return points


def band_edges(folder):
    """(band, VTUNE, GHz) of each run of the tuning bench."""
    path = Path(folder) / "run.log"
    lines = path.read_text(errors="replace").splitlines()
    runs = {}
    for line in lines:
        match = TUNING_RUN.match(line)
        if match:
            runs[int(match.group(1))] = (int(match.group(2)), float(match.group(3)))
    figures = read_figures(folder)
    if not runs:
        raise DatasheetError(f"{path}: no 'run N is BAND B at VTUNE V V' lines")
    points = []
    for run, (band, vtune) in sorted(runs.items()):
        if f"f_ghz_run{run}" not in figures:
            raise DatasheetError(f"{path}: run {run} printed no f_ghz_run{run}")
        points.append((band, vtune, figures[f"f_ghz_run{run}"]))
    return points


def _pick(record, names, path):
    for name in names:
        for key, value in record.items():
            if key.lower() == name:
                return value
    raise DatasheetError(f"{path}: a tank entry has none of the keys {', '.join(names)}")


def tank_table(path):
    """(band, VTUNE, amplitude, f0 in GHz) of the model's tank table.

    The table is a list of entries under "tank" or "table" (the model bench's), or nested as
    tank[band][vtune][amplitude].
    """
    try:
        data = json.loads(Path(path).read_text())
        tank = data["tank"] if "tank" in data else data["table"]
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})")
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: no tank table ({error.__class__.__name__}: {error})")
    entries = []
    if isinstance(tank, list):
        for record in tank:
            entries.append((int(_pick(record, ["band"], path)), float(_pick(record, ["vtune"], path)),
                            float(_pick(record, ["amplitude", "amplitude_v", "amp"], path)),
                            float(_pick(record, ["f0_hz", "f0", "f0_ghz"], path))))
    elif isinstance(tank, dict):
        try:
            for band, tunes in tank.items():
                for vtune, amplitudes in tunes.items():
                    for amplitude, record in amplitudes.items():
                        entries.append((int(band), float(vtune), float(amplitude),
                                        float(_pick(record, ["f0_hz", "f0", "f0_ghz"], path))))
        except (AttributeError, ValueError) as error:
            raise DatasheetError(f"{path}: the tank table is not tank[band][vtune][amplitude] ({error})")
    else:
        raise DatasheetError(f"{path}: the tank table is neither a list nor a nested object")
    if not entries:
        raise DatasheetError(f"{path}: the tank table is empty")

    # Hz and GHz are told apart by size alone, which is safe for a 2.4 GHz tank.
    return [(band, vtune, amplitude, f0 / 1e9 if f0 > 1e6 else f0) for band, vtune, amplitude, f0 in entries]


# PLOTS

def _figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=PLOT_SIZE, dpi=PLOT_DPI)
    return plt, figure, axes


def _save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=PLOT_DPI)
    plt.close(figure)


def plot_tuning(runs, out):
    tank_run = runs["mbaro_tank"]
    edge_run = runs.get("core", tank_run)
    corners = [corner["name"] for corner in tank_run.corners]
    tables, edges = {}, {}
    for corner in corners:
        path = tank_run.bench_folder("model", corner) / "model_params.json"
        if path.exists():
            tables[corner] = tank_table(path)
        folder = edge_run.bench_folder("tuning", corner)
        if (folder / "run.log").exists():
            edges[corner] = band_edges(folder)
    missing = []
    if len(tables) < len(corners):
        missing.append("the model's tank table (model_params.json) at "
                       + ", ".join(corner for corner in corners if corner not in tables))
    if len(edges) < len(corners):
        missing.append(f"the tuning bench of {edge_run.name} at "
                       + ", ".join(corner for corner in corners if corner not in edges))
    if not tables and not edges:
        return None, missing

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D
    figure, axes = plt.subplots(1, len(corners), figsize=PLOT_SIZE, dpi=PLOT_DPI, sharey=True)
    axes = np.atleast_1d(axes)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    styles = ["-", "--", ":", "-."]
    amplitudes = sorted({entry[2] for table in tables.values() for entry in table})
    bands = sorted({entry[0] for table in tables.values() for entry in table}
                   | {entry[0] for points in edges.values() for entry in points})
    for axis, corner in zip(axes, corners):
        axis.axhspan(2.30, 2.55, color="0.9", zorder=0)
        for band in bands:
            colour = colours[band % len(colours)]
            table = [entry for entry in tables.get(corner, []) if entry[0] == band]
            for amplitude in sorted({entry[2] for entry in table}):
                curve = sorted((vtune, f0) for _, vtune, level, f0 in table if level == amplitude)
                style = styles[amplitudes.index(amplitude) % len(styles)]
                axis.plot(*zip(*curve), style, color=colour, linewidth=1)
            points = [(vtune, f0) for edge_band, vtune, f0 in edges.get(corner, []) if edge_band == band]
            if points:
                axis.plot(*zip(*points), "o", color=colour)
        axis.set_title(corner)
        axis.set_xlabel("VTUNE (V)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("Frequency (GHz)")

    # One legend entry a band and one a tabulated amplitude, whichever panel holds them
    handles = [Line2D([], [], color=colours[band % len(colours)], marker="o", label=f"BAND {band}") for band in bands]
    handles += [Line2D([], [], color="k", linestyle=styles[index % len(styles)], label=f"model, {number(level, 3)} V")
                for index, level in enumerate(amplitudes)]
    axes[-1].legend(handles=handles, fontsize=8, loc="upper right")
    path = Path(out) / "datasheet_tuning.png"
    _save(plt, figure, path)
    return path, missing


def plot_detector(run, out):
    points = {}
    in_place = {}
    corners = [corner["name"] for corner in run.corners]
    for corner in corners:
        folder = run.bench_folder("detector", corner)
        if (folder / "command.log").exists():
            figures = read_figures(folder)
            points[corner] = detector_points(figures)
            in_place[corner] = detector_points(figures, DETECTOR_IN_PLACE)
    missing = []
    if len(points) < len(corners):
        missing.append("the detector bench at " + ", ".join(corner for corner in corners if corner not in points))
    if not points:
        return None, missing
    plt, figure, axes = _figure()
    amplitudes = np.linspace(0.4, 1.2, 2)
    axes.plot(amplitudes, amplitudes / 2, "k--", linewidth=1, label="half the peak amplitude")
    for corner, pairs in points.items():
        line, = axes.plot(*zip(*pairs), "o-", label=f"{corner}, tank waveform")
        axes.plot(*zip(*in_place[corner]), "s", color=line.get_color(), markerfacecolor="none",
                  label=f"{corner}, in place")
    axes.set_xlabel("Differential peak amplitude (V)")
    axes.set_ylabel("DET - DREF (V)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="small")
    path = Path(out) / "datasheet_detector.png"
    _save(plt, figure, path)
    return path, missing


def plot_startup(run, out, corner="ss"):
    folder = run.bench_folder("startup", corner)
    if not (folder / "startup.txt").exists():
        return None, [f"startup.txt of the start-up bench at {corner}"]
    data = measure.read_wrdata(folder / "startup.txt")
    t, difference = measure.column(data, 1)
    times, peaks = measure.envelope(t, difference)
    figures = read_figures(folder)
    plt, figure, axes = _figure()
    axes.plot(times * 1e9, peaks, linewidth=1, label="differential tank envelope")
    if "t_enable_ns" in figures:
        axes.axvline(figures["t_enable_ns"], color="k", linestyle=":", label="EN")
        if "t90_ns" in figures:
            axes.axvline(figures["t_enable_ns"] + figures["t90_ns"], color="r", linestyle="--",
                         label=f"90% after {number(figures['t90_ns'], 3)} ns")
            axes.set_xlim(0, figures["t_enable_ns"] + max(5 * figures["t90_ns"], 50))
    axes.set_xlabel("Time (ns)")
    axes.set_ylabel("Peak differential voltage (V)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    path = Path(out) / "datasheet_startup.png"
    _save(plt, figure, path)
    return path, []


def plot_spectrum(run, out, corner="tt"):
    path = run.bench_folder("macro", corner) / "macro_power.txt"
    if not path.exists():
        return None, [f"macro_power.txt of the macro bench at {corner}"]
    data = measure.read_wrdata(path)
    frequency, power = spectrum_dbm(*measure.column(data, 1))
    shown = frequency <= 12e9
    plt, figure, axes = _figure()
    axes.plot(frequency[shown] / 1e9, power[shown], linewidth=1)
    peak = int(np.argmax(power[shown]))
    axes.annotate(f"{number(frequency[peak] / 1e9, 4)} GHz, {number(power[peak], 3)} dBm",
                  (frequency[peak] / 1e9, power[peak]), xytext=(10, -5), textcoords="offset points")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Power into 50 ohm (dBm)")
    axes.set_ylim(max(power[shown].max() - 90, -120), power[shown].max() + 10)
    axes.grid(True, alpha=0.3)
    path = Path(out) / "datasheet_spectrum.png"
    _save(plt, figure, path)
    return path, []


def plot_noise(spectra, out, corner="tt"):
    if not spectra:
        return None
    plt, figure, axes = _figure()
    for name, label in NOISE_TERMS.items():
        if corner in spectra:
            axes.semilogx(spectra[corner]["offsets_hz"], spectra[corner][name], linewidth=1,
                          label=f"{label} at {corner}")
    for other, curves in spectra.items():
        axes.semilogx(curves["offsets_hz"], curves[TOTAL_NOISE], linewidth=2,
                      linestyle="-" if other == corner else "--", label=f"total at {other}")
    offsets = np.concatenate([curves["offsets_hz"] for curves in spectra.values()])
    axes.set_title(f"Phase noise at the worst point, {offset_text(offsets.min())} to {offset_text(offsets.max())}")
    axes.set_xlabel("Offset (Hz)")
    axes.set_ylabel("Phase noise (dBc/Hz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    path = Path(out) / "datasheet_phase_noise.png"
    _save(plt, figure, path)
    return path


def offset_text(hertz):
    for unit, scale in (("MHz", 1e6), ("kHz", 1e3)):
        if hertz >= scale:
            return f"{number(hertz / scale, 3)} {unit}"
    return f"{number(hertz, 3)} Hz"


# DOCUMENT PARTS

def ports_table(readme):
    """The Ports table of the README, with its Dir column spelt out."""
    try:
        text = Path(readme).read_text()
    except OSError as error:
        raise DatasheetError(f"{readme}: cannot read ({error.strerror})")
    match = re.search(r"^## Ports\n(.*?)(?=^## |\Z)", text, re.S | re.M)
    lines = [line for line in (match.group(1).splitlines() if match else []) if line.startswith("|")]
    if len(lines) < 3:
        raise DatasheetError(f"{readme}: no table under '## Ports'")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != ["Port", "Dir", "Level", "Function"]:
        raise DatasheetError(f"{readme}: the Ports table's header is {header}")
    return ["| Port | Direction | Level | Function |"] + lines[1:]


def crossings_summary(path):
    """The Summary section of the crossings table, or a count of its cells by status."""
    try:
        text = Path(path).read_text()
    except OSError:
        return None
    match = re.search(r"^## Summary\n(.*?)(?=^## |\Z)", text, re.S | re.M)
    if match:
        return match.group(1).strip()
    cells = re.findall(r"\(([^()]*)\)\s*\|", text)
    met = sum(cell.startswith("met") for cell in cells)
    unmet = [cell for cell in cells if cell.startswith("not met")]
    empty = text.count("no result")
    if not cells and not empty:
        raise DatasheetError(f"{path}: neither a Summary section nor any cell with a status")
    summary = f"Of its {len(cells) + empty} cells, {met} are met, {len(unmet)} are not met and {empty} have no result."
    return summary


def link(path, out):
    return os.path.relpath(path, out)


# DATASHEET

def render(runs, root, out, date, commit):
    tank = runs["mbaro_tank"]
    missing = []
    rows = [evaluate(run, spec) for run in runs.values() for spec in run.specs]
    corners = []
    for run in runs.values():
        corners += [corner["name"] for corner in run.corners if corner["name"] not in corners]
    run_label = f"{commit}, {date}"

    lines = [
        "# MBARO-tank datasheet",
        "",
        f"Generated by scripts/datasheet.py from the records of the CI run at commit {commit} on {date} "
        "(`signoff run` of " + " and ".join(f"signoff/{name}.toml" for name in runs) + "). "
        "Do not edit by hand.",
        "",
        "Verdicts of that run: " + ", ".join(f"{name} {run.verdict}" for name, run in runs.items()) + ".",
        "",
    ]
    top = len(lines)

    # Description and pins
    lines += [
        "## Description",
        "",
        "MBARO-tank is a 2.4 GHz differential LC voltage-controlled oscillator macro on SKY130 (sky130A) for "
        "the local oscillator of an industrial wireless-sensor radio. A cross-coupled nfet_01v8 pair drives a "
        "centre-tapped tank coil. A filter coil from the pair's common source to the tail resonates with the "
        "common-source capacitance at twice the carrier, which keeps the tail's noise and the pair in triode "
        "from loading the tank. A 3-bit code (CODE) sets the tail current, a MOS varactor (VTUNE) and a 2-bit "
        "band bank (BAND) set the frequency, and an open-drain buffer drives 50 ohm loads. A peak detector "
        "(DET, DREF) and a comparator (FLAG) let the test sequencer search the tail code for the flag and "
        "shift the result out, so that a production tester can check the oscillator without an RF probe.",
        "",
        "### Pins",
        "",
    ]
    lines += ports_table(Path(root) / "README.md")

    # Operating conditions
    all_corners = [corner for run in runs.values() for corner in run.corners]
    supplies = [corner["vdd"] for corner in all_corners]
    temperatures = [corner["temp"] for corner in all_corners]
    lines += [
        "",
        "## Operating conditions",
        "",
        "| Parameter | Min | Max | Unit |",
        "|---|---|---|---|",
        f"| Supply (VDD) | {number(min(supplies))} | {number(max(supplies))} | V |",
        f"| Temperature | {number(min(temperatures))} | {number(max(temperatures))} | C |",
        "",
        "Every row is judged at these corners unless it names its own.",
        "",
        "| Corner | Process | VDD (V) | Temperature (C) | Resistors and MIM |",
        "|---|---|---|---|---|",
    ]
    for corner in tank.corners:
        passives = corner.get("res", "typical")
        lines.append(f"| {corner['name']} | {corner['process']} | {number(corner['vdd'])} | "
                     f"{number(corner['temp'])} | {passives} |")

    # Results
    leaves = set()
    for run in runs.values():
        for folder in (run.folder / "spec").iterdir() if (run.folder / "spec").is_dir() else []:
            leaves |= extracted_cells(folder)
    drawn = f" ({', '.join(sorted(leaves))})" if leaves else ""
    lines += [
        "",
        "## Results",
        "",
        "Each figure is the worst of the conditions that its bench runs at that corner. A mismatch row gives "
        "the worst and the mean of its samples. "
        f"The source is the netlist that the bench simulated: layout means the drawn leaves{drawn} from their "
        "extraction, with the other blocks as schematics. A stretch row gates nothing. "
        "n/a marks a corner that the row does not judge.",
        "",
        "| Row | Description | Limit | " + " | ".join(corners) + " | Source | Status | Run |",
        "|---|---|---|" + "---|" * len(corners) + "---|---|---|",
    ]
    for row in rows:
        spec = row["spec"]
        name = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
        cells = [row["cells"].get(corner, "n/a") for corner in corners]
        lines.append(f"| {name} | {spec.get('about', '')} | {limit_text(spec)} | " + " | ".join(cells)
                     + f" | {row['source']} | {row['status']} | {row['run'].name}, {run_label} |")

    lines += ["", "The second harmonic is read at CODE 7, BAND 0, VTUNE 0.8 V. At VTUNE 0.2 V it is higher and "
              "nearer the limit. The detector row holds the worst of DET - DREF read in place in the oscillating "
              "macro (BAND 3, CODE 0 at VTUNE 0.2 V, and BAND 0, CODE 7 at 0.2 and 0.8 V) and of the detector driven "
              "by the tank's own waveform from 0.4 to 1.2 V. The configuration's own rows hold the same bench, and the "
              "flag's threshold read in place, at every crossing of supply and temperature."]

    absent = [row["spec"]["name"] for row in rows if row["worst"] is None]
    if absent:
        missing.append("figures of the rows " + ", ".join(absent))

    # Margins
    lines += [
        "",
        "## Margins",
        "",
        "The margin is the distance from the worst figure over the row's corners (and samples) to its limit, "
        "in the row's unit. It is negative where the limit is missed.",
        "",
        "| Row | Limit | Worst | Where | Margin |",
        "|---|---|---|---|---|",
    ]
    for row in rows:
        spec, entry = row["spec"], row["worst"]
        unit = spec.get("unit", "")
        if entry is None:
            lines.append(f"| {spec['name']} | {limit_text(spec)} | {NOT_MEASURED} | {NOT_MEASURED} | {NOT_MEASURED} |")
        else:
            lines.append(f"| {spec['name']} | {limit_text(spec)} | {with_unit(number(entry['value']), unit)} | "
                         f"{entry['where']} | {with_unit(number(margin(spec, entry['value'])), margin_unit(unit))} |")

    # Phase noise
    terms = noise_terms(tank)
    tank_corners = [corner["name"] for corner in tank.corners]
    lines += [
        "",
        "## Phase noise",
        "",
        "Phase noise is a Leeson estimate of the model, computed in Python from .noise, since ngspice has no "
        "periodic noise analysis and its devices are silent in transient. "
        f"Each term is at 1 MHz offset, and {TOTAL_NOISE} is the total.",
        "",
    ]
    if terms:
        names = sorted({name for found in terms.values() for name in found} - {TOTAL_NOISE}) + [TOTAL_NOISE]
        lines += ["| Term (dBc/Hz) | " + " | ".join(tank_corners) + " |", "|---|" + "---|" * len(tank_corners)]
        for name in names:
            cells = [number(terms[corner].get(name)) if corner in terms else NOT_MEASURED for corner in tank_corners]
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
    else:
        lines.append(f"Phase noise: {NOT_MEASURED}, as the run holds no records of the model bench.")
    absent = [corner for corner in tank_corners if corner not in terms]
    if absent:
        missing.append("records of the model bench at " + ", ".join(absent))

    # Crossings
    crossings = Path(root) / "doc" / "crossings.md"
    summary = crossings_summary(crossings)
    lines += ["", "## Crossings", ""]
    if summary is None:
        lines.append(f"The crossings table (doc/crossings.md): {NOT_MEASURED}, the file is missing.")
        missing.append("doc/crossings.md")
    else:
        lines += [f"Each block's shortest bench was also run outside CI at the crossings of supply, temperature "
                  f"and passives, in [the crossings table]({link(crossings, out)}). {summary}"]

    # Stress
    stresses = stress(tank)
    fast = {corner["name"]: corner for corner in tank.corners}.get("ff")
    conditions = f" ({number(fast['vdd'])} V, {number(fast['temp'])} C)" if fast else ""
    lines += [
        "",
        "## Device stress",
        "",
        f"Peak voltages in the macro bench at ff{conditions}, CODE 7, BAND 0, against the nfet_01v8 rating of "
        f"{number(RATING_V)} V nominal.",
        "",
        "| Voltage | Peak (V) | Over the rating (V) |",
        "|---|---|---|",
    ]
    over = []
    for name, label in STRESS:
        value = stresses[name]
        if value is None:
            lines.append(f"| {label} ({name}) | {NOT_MEASURED} | {NOT_MEASURED} |")
            continue
        excess = value - RATING_V
        lines.append(f"| {label} ({name}) | {number(value)} | {number(excess, 3) if excess > 0 else 'no'} |")
        if excess > 0:
            over.append(f"{label.lower()} by {number(excess, 3)} V")
    measured = [name for name, _ in STRESS if stresses[name] is not None]
    lines.append("")
    if not measured:
        lines.append(f"Stress: {NOT_MEASURED}, as the macro bench's records at ff hold none of these figures.")
        missing.append("stress figures of the macro bench at ff")
    else:
        if over:
            listed = over[0] if len(over) == 1 else ", ".join(over[:-1]) + " and " + over[-1]
            lines.append(f"These peaks exceed the nominal rating: {listed}.")
        lines.append("The table covers the pair and the varactor. The band bank's off switches, whose drains ride "
                     "the tank swing above VDD while their gates are at 0 V, see a drain-to-gate peak above the "
                     f"{number(RATING_V)} V rating.")

    # Plots
    lines += ["", "## Plots", ""]
    tuning, absent = plot_tuning(runs, out)
    missing += absent
    lines += _plot_block(tuning, out, "Tuning curves of the four bands at each corner. Lines are the model's tank "
                         "table, one style for each tabulated amplitude, and markers are the band edges of the "
                         "tuning bench on the extracted core. The grey band is 2.30 to 2.55 GHz.", "tuning curves")
    detector, absent = plot_detector(tank, out)
    missing += absent
    lines += _plot_block(detector, out, "Detector transfer, DET - DREF against the differential peak amplitude "
                         "at every corner, driven by the tank's own waveform (lines) and read in place in the "
                         "oscillating macro (squares), with half the amplitude dashed.", "detector transfer")
    startup, absent = plot_startup(tank, out)
    missing += absent
    lines += _plot_block(startup, out, "Start-up at ss (1.62 V, -40 C) from a 10 mV imbalance, envelope of the "
                         "differential tank voltage.", "start-up envelope")
    spectrum, absent = plot_spectrum(tank, out)
    missing += absent
    lines += _plot_block(spectrum, out, "Spectrum of one output (OUTP) into 50 ohm at tt, CODE 0, BAND 3, over the "
                         "macro bench's 100 ns power window with a flat-top window.", "output spectrum")
    spectra = noise_spectra(tank)
    absent = [corner for corner in tank_corners if corner in terms and corner not in spectra]
    if absent:
        missing.append("noise spectra of the model bench at " + ", ".join(absent))
    noise = plot_noise(spectra, out)
    covered = ""
    if spectra:
        offsets = np.concatenate([curves["offsets_hz"] for curves in spectra.values()])
        covered = f" from {offset_text(offsets.min())} to {offset_text(offsets.max())}"
    lines += _plot_block(noise, out, f"Phase-noise estimate at the worst point against offset{covered}, each term at "
                         "tt and the total at each corner. Each FM term follows its own .noise density over offset "
                         "(a flicker density falls 30 dB a decade), and the Leeson terms fall as 1/f^2 from their "
                         "white level at 1 MHz. The FM terms assume small phase deviations, so they overstate the "
                         "noise where a curve nears -30 dBc/Hz.", "phase-noise estimate")
    layouts = sorted((Path(root) / "doc").glob("layout_*.png"))
    if layouts:
        lines += ["Layout of the drawn leaves:", ""]
        for path in layouts:
            lines += [f"![{path.stem}]({link(path, out)})", ""]
    else:
        lines += [f"Layout pictures: {NOT_MEASURED}, doc/ holds no layout_*.png.", ""]
        missing.append("layout pictures")

    # Missing records go near the top, so that a reader sees them first.
    if missing:
        note = ["Records missing from this run, so that their rows, terms or plots read "
                f"\"{NOT_MEASURED}\":", ""] + [f"- {item}" for item in missing] + [""]
        lines[top:top] = note
    return "\n".join(lines).rstrip() + "\n", missing


def _plot_block(path, out, caption, title):
    if path is None:
        return [f"The {title}: {NOT_MEASURED}, its records are missing.", ""]
    return [f"![{title}]({link(path, out)})", "", caption, ""]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet of MBARO-tank from the records of a finished signoff run.")
    parser.add_argument("run", help="the run's build/signoff folder")
    parser.add_argument("--date", required=True, help="date of the CI run")
    parser.add_argument("--commit", required=True, help="commit of the CI run")
    parser.add_argument("--out", default="doc", help="folder for datasheet.md and its plots")
    parser.add_argument("--root", default=".", help="project root with signoff/, README.md and doc/")
    parser.add_argument("--configs", nargs="+", default=CONFIGS)
    arguments = parser.parse_args(argv)
    if arguments.configs[0] != "mbaro_tank":
        parser.error("the first configuration must be mbaro_tank")
    try:
        import matplotlib  # noqa: F401
    except ImportError:
        print("datasheet.py: matplotlib is needed for the plots (python3 -m pip install matplotlib)", file=sys.stderr)
        return 1
    try:
        signoff = Path(arguments.root) / "signoff"
        runs = {}
        for name in arguments.configs:
            configuration = signoff / f"{name}.toml"
            runs[name] = Run(arguments.run, name, signoff / f"{name}.limits.toml",
                             configuration if configuration.exists() else None)
        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        text, missing = render(runs, arguments.root, out, arguments.date, arguments.commit)
    except (DatasheetError, MeasureError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    (out / "datasheet.md").write_text(text)
    for item in missing:
        print(f"datasheet.py: {NOT_MEASURED}: {item}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
