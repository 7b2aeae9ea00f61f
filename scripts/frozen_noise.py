#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
import threading
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import leeson  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OFFSET_HZ = 1e6
IREF_A = 25e-6
VB_V = 1.0
VREF_V = 1.35
NGSPICE_TIMEOUT_S = 600

# Noise components that ngspice lists under each device, after a dot or an underscore
COMPONENTS = {"1overf", "thermal", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb",
              "rd", "rg", "rs", "shot"}

# Devices on the pair's common source. The pair commutates their noise to the tank from
# around 2f0, so their share is taken at 2f0 and left out at f0. The shares come from the
# device contributions of the one whole-circuit .noise run, because ngspice cannot silence
# the other devices, and one run gives every share at f0 and 2f0 together.
SOURCE_NODE_BLOCKS = ("xtail", "xfilter", "rfilter_short")


class NoiseError(Exception):
    pass


@dataclass
class Point:
    band: int
    code: int
    vtune_v: float
    amplitude_v: float  # differential peak on the tank
    f0_hz: float
    variant: str = "filtered"  # or "shorted": the filter coil replaced by a short
    hold: dict = None  # node: driven-run waveform over the cycle, at 2 pi k / len


@dataclass
class Tank:
    rp_ohm: float  # loaded tank at the point's amplitude
    ql: float
    kv_hz_per_v: float  # local gain from VTUNE
    dfdi_hz_per_a: float  # against the tail current


# PHASE GRID

def cycle(count):
    """Angles 2 pi k / count over the whole cycle. Grids of count / 2 and count / 4 are subsets."""
    if count < 8 or count % 8:
        raise NoiseError(f"phase count must be a multiple of 8, got {count}")
    return [2 * math.pi * k / count for k in range(count)]


def held_values(hold, count):
    """Each held node's value at the count phases of the cycle, from a waveform on a finer grid."""
    values = {}
    for node, waveform in (hold or {}).items():
        waveform = [float(value) for value in waveform]
        if not waveform or len(waveform) % count or not all(math.isfinite(value) for value in waveform):
            raise NoiseError(f"the {node} waveform has {len(waveform)} samples, not a finite multiple of {count}")
        values[node] = waveform[::len(waveform) // count]
    return values


# NETLISTS

def varactor_gates(netlist_text):
    """Gate nodes of the varactor cell on the TANKP and TANKN sides.

    A gate is the node that a poly resistor ties to VTUNE, and its side is the tank port that
    the coupling MIM reaches. This holds for the schematic (VGP, VGN) and for an extraction,
    whose gate nodes are named by position.
    """
    lines = _subckt_lines(netlist_text, "varactor")
    resistors = [line.split() for line in lines if re.search(r"\bsky130_fd_pr__res_\w+", line)]
    gates = set()
    for tokens in resistors:
        nodes = {tokens[1].lower(), tokens[2].lower()}
        if "vtune" not in nodes or len(nodes) != 2:
            raise NoiseError(f"varactor resistor {tokens[0]} does not tie a gate to VTUNE")
        gates |= nodes - {"vtune"}
    sides = {}
    for gate in gates:
        ports = set()
        for line in lines:
            tokens = line.split()
            if "cap_mim" not in line or len(tokens) < 3:
                continue
            nodes = {tokens[1].lower(), tokens[2].lower()}
            if gate in nodes:
                ports |= nodes & {"tankp", "tankn"}
        if len(ports) != 1:
            raise NoiseError(f"varactor gate {gate} reaches {sorted(ports) or 'no tank port'} through MIM")
        sides[ports.pop()] = gate
    if set(sides) != {"tankp", "tankn"} or len(gates) != 2:
        raise NoiseError(f"expected one varactor gate on each tank port, found {sorted(gates)}")
    return sides["tankp"], sides["tankn"]


def _subckt_lines(netlist_text, name):
    lines = []
    inside = False
    found = False
    for raw in _joined(netlist_text):
        tokens = raw.split()
        if not tokens or raw.lstrip().startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == name:
            if found:
                raise NoiseError(f"subcircuit {name} is defined twice")
            inside = found = True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            lines.append(raw)
    if not found:
        raise NoiseError(f"no subcircuit {name} in the netlist")
    if inside:
        raise NoiseError(f"subcircuit {name} has no .ends")
    return lines


def _joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def shorted_core(core_text):
    """spice/core.spice with core_active's filter coil replaced by a short between its two nodes."""
    lines = core_text.splitlines()
    inside = False
    found = []
    for number, line in enumerate(lines):
        tokens = line.split()
        if not tokens or line.lstrip().startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            inside = len(tokens) > 1 and tokens[1].lower() == "core_active"
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and tokens[-1].lower() == "filtercoil":
            found.append(number)
    if len(found) != 1:
        raise NoiseError(f"expected one filter coil in core_active, found {len(found)}")
    tokens = lines[found[0]].split()
    if len(tokens) != 4:
        raise NoiseError(f"filter coil line {lines[found[0]].strip()!r} is not 'name node node filtercoil'")
    lines[found[0]] = f"rfilter_short {tokens[1]} {tokens[2]} 10m"
    return "\n".join(lines) + ("\n" if core_text.endswith("\n") else "")


def core_resistors(core_text, top="core_active", prefix="r.xdut.xcore."):
    """Noise paths of every resistor in core_active, and in the core file's subcircuits below it."""
    subckts = {}
    name = None
    for raw in _joined(core_text):
        tokens = raw.split()
        if not tokens or raw.lstrip().startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1:
            name = tokens[1].lower()
            subckts[name] = []
        elif keyword == ".ends":
            name = None
        elif name is not None:
            subckts[name].append(tokens)
    if top not in subckts:
        raise NoiseError(f"no subcircuit {top} in the core netlist")

    def walk(subckt, path, depth):
        if depth > 8:
            raise NoiseError(f"subcircuit {subckt} nests too deep")
        found = []
        for tokens in subckts[subckt]:
            instance = tokens[0].lower()
            if instance.startswith("r"):
                found.append(prefix + path + instance)
            elif instance.startswith("x"):
                model = [token for token in tokens[1:] if "=" not in token][-1].lower()
                if model in subckts:
                    found += walk(model, path + instance + ".", depth + 1)
        return found

    return walk(top, "", 0)


# DECK

HOLD_HENRY = 1.0  # open at f0 and at the 10 kHz end of the low-frequency sweep, a short at DC
LOW_SWEEP = "dec 10 10k 10meg"  # offsets of the low-frequency runs; 1 MHz must be one of them
LOW_OUTPUTS = ("gate_p", "gate_n", "cm")


def held_nodes(variant):
    """Source-side nodes that each frozen phase holds at their driven-run waveform."""
    return ("cs", "td") if variant == "filtered" else ("cs",)


def write_deck(point, angles, paths, vdd_v, gates, with_op=True):
    """One session: .noise (and .op) at every frozen phase, then the low-frequency runs at balance."""
    bits = [(point.code >> i) & 1 for i in range(3)] + [(point.band >> i) & 1 for i in range(2)]
    logic = dict(zip(["code0", "code1", "code2", "band0", "band1"], bits))
    half = point.amplitude_v / 2
    gate_p, gate_n = gates
    held = held_values(point.hold, len(angles))
    lines = [
        f"MBARO-tank frozen-phase noise, BAND {point.band}, CODE {point.code}, VTUNE {point.vtune_v} V, "
        f"{point.variant} core",
        f".include {paths['header']}",
        f".include {paths['netlist']}",
        f".include {ROOT / 'spice' / 'coils.spice'}",
        f".include {paths['core']}",
        f".include {ROOT / 'spice' / 'mbaro_tank.spice'}",
        ".options sparse",
        "",
        "* SUPPLY, BIAS AND LOGIC",
        "* Ideal sources, so that VTUNE's own noise (the loop filter's) and the reference's stay out.",
        f"vdd vdd 0 {vdd_v}",
        f"iiref vdd iref {IREF_A}",
        f"vtune vtune 0 dc {point.vtune_v} ac 1",
        f"vb vb 0 {VB_V}",
        f"vref vref 0 {VREF_V}",
        f"ven en 0 {vdd_v}",
    ]
    lines += [f"v{name} {name} 0 {value * vdd_v}" for name, value in logic.items()]
    lines += [
        "xdut vdd 0 vtune band0 band1 code0 code1 code2 en iref vb vref",
        "+ outp outn det dref flag tankp tankn cs td mbaro_active",
        "",
        "* OUTPUT LOADS: BIAS TEES, PADS, 50 OHM",
        "cpadp outp 0 0.3p",
        "lteep vdd outp 100n",
        "cdcp outp loadp 50p",
        "rloadp loadp 0 50",
        "cpadn outn 0 0.3p",
        "lteen vdd outn 100n",
        "cdcn outn loadn 50p",
        "rloadn loadn 0 50",
        "",
        "* HELD TANK NODES",
        f"vhp tankp 0 {vdd_v}",
        f"vhn tankn 0 {vdd_v}",
        "",
    ]
    if held:
        lines += ["* HELD SOURCE NODES",
                  "* A DC operating point ignores Ctail, so CS would follow the tank quasi-statically. Each",
                  "* phase holds these nodes at their driven-run value through a choke that is open in .noise."]
        for node, values in held.items():
            lines += [f"lhold_{node} {node} hold_{node} {HOLD_HENRY:g}",
                      f"vhold_{node} hold_{node} 0 {float(np.mean(values)):.6g}"]
        lines.append("")
    lines += [
        "* TANK COIL",
        "* Held at the supply on both sides, so that only its loss noise reaches the output.",
        "xcoil coilp coiln vdd tankcoil",
        f"vcp coilp 0 {vdd_v}",
        f"vcn coiln 0 {vdd_v}",
        "",
        "* OUTPUTS",
        "* Differential current into the tank at 1 V/A, the common-mode current, and the gates",
        "hdiff_p diff diff1 vhp 0.5",
        "hdiff_n diff1 diff2 vhn -0.5",
        "hcoil_p diff2 diff3 vcp 0.5",
        "hcoil_n diff3 0 vcn -0.5",
        "hcm_p cm cm1 vhp 1",
        "hcm_n cm1 0 vhn 1",
        f"egate_p gate_p 0 xdut.xcore.xvaractor.{gate_p} 0 1",
        f"egate_n gate_n 0 xdut.xcore.xvaractor.{gate_n} 0 1",
        "",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "",
        "* FROZEN PHASES",
    ]
    for number, angle in enumerate(angles):
        lines += [f"* phase {number}, {angle:.6f} rad",
                  f"alter vhp dc = {vdd_v + half * math.cos(angle):.9g}",
                  f"alter vhn dc = {vdd_v - half * math.cos(angle):.9g}"]
        lines += [f"alter vhold_{node} dc = {values[number]:.9g}" for node, values in held.items()]
        if with_op:
            lines += ["op", f"write frozen_op_{number}.raw vhp#branch vhn#branch", "destroy all"]
        lines += [f"noise v(diff) vtune lin 2 {point.f0_hz:.6e} {2 * point.f0_hz:.6e} 1",
                  "setplot noise1", f"write frozen_{number}.raw", "destroy all"]
    lines += [
        "",
        "* BALANCED PAIR AT LOW OFFSETS",
        "* The held nodes sit at their mean over the cycle, where the tail works while oscillating.",
        f"alter vhp dc = {vdd_v}",
        f"alter vhn dc = {vdd_v}",
    ]
    lines += [f"alter vhold_{node} dc = {float(np.mean(values)):.9g}" for node, values in held.items()]
    for output in LOW_OUTPUTS:
        lines += [
            f"noise v({output}) vtune {LOW_SWEEP} 1",
            "setplot noise1",
            f"write low_{output}.raw",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# NGSPICE

LOG_FAILURES = re.compile(r"error|aborted|singular matrix|no convergence|timestep too small|"
                          r"could not find|unknown|not found|cannot", re.IGNORECASE)


def run_ngspice(deck_path, workdir):
    """Run one session and return its own CPU seconds. Any error line in the log fails the run."""
    log_path = Path(workdir) / (Path(deck_path).stem + ".log")
    with open(log_path, "w") as log:
        try:
            process = subprocess.Popen(["ngspice", "-b", str(deck_path)], cwd=workdir, stdout=log,
                                       stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise NoiseError("ngspice is not on the PATH")
        # The watchdog kills a hung session, and wait4 gives this child's own CPU time, which
        # the process-wide count cannot while two sessions run side by side.
        watchdog = threading.Timer(NGSPICE_TIMEOUT_S, process.kill)
        watchdog.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            watchdog.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log_path.read_text(errors="replace")
    if process.returncode < 0:
        raise NoiseError(f"ngspice was stopped after {NGSPICE_TIMEOUT_S} s on {deck_path}")
    bad = [line for line in text.splitlines() if LOG_FAILURES.search(line)]
    if process.returncode != 0 or bad:
        detail = "; ".join(bad[:3]) or f"exit status {process.returncode}"
        raise NoiseError(f"ngspice failed on {deck_path}: {detail}")
    return usage.ru_utime + usage.ru_stime


def read_raw(path, plotname=None, points=None):
    """Vectors of an ASCII raw file of real values, by name."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"{path}: cannot read ({error.strerror})")
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        rows = int(header["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: not an ngspice raw file (no variable or point count)")
    if header.get("Flags") != "real":
        raise NoiseError(f"{path}: flags {header.get('Flags')!r}, expected real")
    if plotname is not None and header.get("Plotname") != plotname:
        raise NoiseError(f"{path}: plot {header.get('Plotname')!r}, expected {plotname!r}")
    if points is not None and rows != points:
        raise NoiseError(f"{path}: {rows} points, expected {points}")
    names = lines[index + 1:index + 1 + count]
    names = [line.split() for line in names]
    if len(names) != count or any(len(tokens) < 3 or tokens[0] != str(number)
                                  for number, tokens in enumerate(names)):
        raise NoiseError(f"{path}: garbled variable list")
    names = [tokens[1] for tokens in names]
    index += 1 + count
    if index >= len(lines) or lines[index].strip() != "Values:":
        raise NoiseError(f"{path}: no Values section")
    tokens = " ".join(lines[index + 1:]).split()
    if len(tokens) != rows * (count + 1):
        raise NoiseError(f"{path}: {len(tokens)} numbers, expected {rows * (count + 1)}")
    try:
        table = np.array(tokens, dtype=float).reshape(rows, count + 1)
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number")
    if not np.array_equal(table[:, 0], np.arange(rows)):
        raise NoiseError(f"{path}: point numbers out of order")
    values = table[:, 1:]
    if not np.all(np.isfinite(values)):
        raise NoiseError(f"{path}: nan or inf in the values")
    return {name: values[:, column] for column, name in enumerate(names)}


# NOISE CONTRIBUTIONS

def device_powers(vectors):
    """Each device's total noise power density at the output, by device path.

    ngspice lists a device's total as onoise.m.PATH or onoise_r.PATH, with its components
    after one more dot or underscore. The totals must add up to onoise_spectrum.
    """
    if "onoise_spectrum" not in vectors:
        raise NoiseError("no onoise_spectrum in the noise output")
    names = {name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"}
    totals = {}
    for name in names:
        parent, _, last = max(name.rpartition("."), name.rpartition("_"), key=lambda part: len(part[0]))
        if last in COMPONENTS and parent in names:
            continue
        path = name[len("onoise"):].lstrip("._")
        totals[path] = vectors[name] ** 2
    if not totals:
        raise NoiseError("the noise output lists no device contributions")
    total = sum(totals.values())
    spectrum = vectors["onoise_spectrum"] ** 2
    if not np.allclose(total, spectrum, rtol=1e-3, atol=0):
        raise NoiseError(f"device contributions add to {total} against onoise_spectrum {spectrum}")
    return totals


def in_block(path, blocks, parent=("xdut", "xcore")):
    """True when a device path (m.xdut.xcore.xtail.x0.m...) lies in one of the blocks under parent."""
    segments = path.split(".")[1:]
    depth = len(parent)
    return tuple(segments[:depth]) == parent and len(segments) > depth and segments[depth] in blocks


def group_power(totals, keep):
    selected = [power for path, power in totals.items() if keep(path)]
    return sum(selected) if selected else None


def frequency_index(vectors, frequency_hz):
    found = np.flatnonzero(np.isclose(vectors["frequency"], frequency_hz, rtol=1e-6))
    if found.size != 1:
        raise NoiseError(f"no noise point at {frequency_hz:.6e} Hz")
    return int(found[0])


def phase_noise(vectors, f0_hz, resistors=()):
    """Pair and whole-circuit power at f0 without the source node, and the source node's at 2f0.

    Every named resistor must be in the output with some power at f0, and their sum is kept.
    """
    if "frequency" not in vectors:
        raise NoiseError("the noise output has no frequency vector")
    at_f0 = frequency_index(vectors, f0_hz)
    at_2f0 = frequency_index(vectors, 2 * f0_hz)
    totals = device_powers(vectors)
    series = 0.0
    for path in resistors:
        if path not in totals:
            raise NoiseError(f"resistor {path} is not in the noise output")
        if not totals[path][at_f0] > 0:
            raise NoiseError(f"resistor {path} makes no noise at f0")
        series += float(totals[path][at_f0])
    source = group_power(totals, lambda path: in_block(path, SOURCE_NODE_BLOCKS))
    if source is None:
        raise NoiseError("no tail devices in the noise output")
    coil = group_power(totals, lambda path: in_block(path, ("xcoil",), parent=()))
    if coil is None:
        raise NoiseError("no tank coil in the noise output")
    rest = sum(totals.values()) - source
    return {"f0": float(rest[at_f0]), "source_2f0": float(source[at_2f0]),
            "source_f0": float(source[at_f0]), "coil": float(coil[at_f0]), "series_r": series}


def low_frequency(vectors, keep=None):
    """Density over the sweep and at 1 MHz, of every device or of those that keep picks."""
    if "frequency" not in vectors:
        raise NoiseError("the noise output has no frequency vector")
    at = frequency_index(vectors, OFFSET_HZ)
    totals = device_powers(vectors)
    if keep is None:
        power = sum(totals.values())
    else:
        power = group_power(totals, keep)
        if power is None:
            raise NoiseError("none of the chosen devices appears in the noise output")
    return float(power[at]), np.asarray(power, dtype=float), totals


# ESTIMATE

def corner_environment(vdd_v=None, temp_c=None):
    try:
        vdd_v = float(os.environ["SIGNOFF_VDD"]) if vdd_v is None else float(vdd_v)
        temp_c = float(os.environ["SIGNOFF_TEMP"]) if temp_c is None else float(temp_c)
    except KeyError as error:
        raise NoiseError(f"{error.args[0]} is not set and was not given")
    except ValueError as error:
        raise NoiseError(f"bad supply or temperature: {error}")
    return vdd_v, temp_c


def simulate(point, header, netlist, workdir, count=32, vdd_v=None, with_op=True, core_path=None):
    """Write and run the point's session, and read every phase.

    with_op adds a .op at each phase for the holding currents, which only the quasi-static Rp
    needs. It costs about a third of the session.
    """
    vdd_v, _ = corner_environment(vdd_v, 0.0)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for required in (header, netlist):
        if not Path(required).is_file():
            raise NoiseError(f"{required}: no such file")
    gates = varactor_gates(Path(netlist).read_text())

    source = Path(core_path) if core_path else ROOT / "spice" / "core.spice"
    try:
        core_text = source.read_text()
    except OSError as error:
        raise NoiseError(f"{source}: cannot read ({error.strerror})")
    core = source
    if point.variant == "shorted":
        core_text = shorted_core(core_text)
        # Sessions run side by side, so the file is replaced whole, never rewritten in place.
        core = workdir / "core_shorted.spice"
        if not core.exists() or core.read_text() != core_text:
            partial = workdir / f"core_shorted.{threading.get_ident()}.tmp"
            partial.write_text(core_text)
            os.replace(partial, core)
    elif point.variant != "filtered":
        raise NoiseError(f"unknown circuit variant {point.variant!r}")
    resistors = core_resistors(core_text)

    if point.hold is not None:
        missing = [node for node in held_nodes(point.variant) if node not in point.hold]
        if missing:
            raise NoiseError(f"no driven-run waveform for {', '.join(missing)}")
        point = replace(point, hold={node: point.hold[node] for node in held_nodes(point.variant)})

    stem = f"frozen_b{point.band}_c{point.code}_v{point.vtune_v:g}_{point.variant}_{count}"
    rundir = workdir / stem
    rundir.mkdir(exist_ok=True)
    for stale in rundir.glob("*.raw"):
        stale.unlink()
    angles = cycle(count)
    paths = {"header": Path(header).resolve(), "netlist": Path(netlist).resolve(), "core": core.resolve()}
    deck = rundir / f"{stem}.sp"
    deck.write_text(write_deck(point, angles, paths, vdd_v, gates, with_op))
    cpu_s = run_ngspice(deck, rundir)

    phases = []
    for number, angle in enumerate(angles):
        noise = read_raw(rundir / f"frozen_{number}.raw", "Noise Spectral Density Curves", 2)
        phase = dict(phase_noise(noise, point.f0_hz, resistors), angle=angle, i_diff=None)
        if with_op:
            dc = read_raw(rundir / f"frozen_op_{number}.raw", "Operating Point", 1)
            try:
                phase["i_diff"] = (float(dc["i(vhp)"][0]) - float(dc["i(vhn)"][0])) / 2
            except KeyError:
                raise NoiseError(f"frozen_op_{number}.raw lacks the holding sources' currents")
        phases.append(phase)

    low = {}
    for output in LOW_OUTPUTS:
        low[output] = read_raw(rundir / f"low_{output}.raw", "Noise Spectral Density Curves")
    return {"angles": angles, "phases": phases, "low": low, "cpu_s": cpu_s, "gates": gates,
            "resistors": resistors, "held": sorted(point.hold or {})}


def noise_factors(angles, phases, rp_ohm, temp_k, step=1):
    """F of each density over the cycle on every step-th angle: the pair and whole circuit at f0,
    the tail at 2f0, and the core's own resistors at f0."""
    chosen = slice(None, None, step)
    factors = {}
    for key in ("f0", "source_2f0", "source_f0", "coil", "series_r"):
        densities = [phase[key] for phase in phases[chosen]]
        factors[key] = leeson.noise_factor(np.asarray(angles[chosen]), densities, rp_ohm, temp_k)
    return factors


def quasi_static_rp(angles, phases, amplitude_v):
    """A / I1 from the frozen DC currents, where I1 is the fundamental that the pair returns.

    At steady state the pair's fundamental current balances the whole tank loss, so this is
    a rough Rp for development only. It ignores the pair's own delay and capacitance.
    """
    if any(phase["i_diff"] is None for phase in phases):
        raise NoiseError("the quasi-static Rp needs the .op at every phase")
    angles = np.asarray(angles, dtype=float)
    currents = np.array([phase["i_diff"] for phase in phases])
    weights = leeson.periodic_weights(angles)
    fundamental = 2 * float(np.sum(weights * currents * np.cos(angles)))
    if fundamental <= 0:
        raise NoiseError(f"the frozen pair returns no energy to the tank (I1 = {fundamental:.3e} A)")
    return amplitude_v / fundamental


def evaluate(run, point, tank, temp_c):
    """Every term of the Leeson estimate from a simulated point. tank.rp_ohm None takes A / I1."""
    temp_k = leeson.kelvin(temp_c)
    angles, phases = run["angles"], run["phases"]
    count = len(angles)

    rp_ohm = quasi_static_rp(angles, phases, point.amplitude_v) if tank.rp_ohm is None else tank.rp_ohm
    power_w = leeson.signal_power_w(point.amplitude_v, rp_ohm)
    leeson_unit = leeson.leeson_ratio(1.0, power_w, point.f0_hz, tank.ql, OFFSET_HZ, temp_k)

    convergence = {}
    for phases_per_cycle in (8, 16, 32, 64, 128):
        if phases_per_cycle <= count and count % phases_per_cycle == 0:
            factors = noise_factors(angles, phases, rp_ohm, temp_k, step=count // phases_per_cycle)
            convergence[phases_per_cycle] = factors["f0"] + factors["source_2f0"]
    factors = noise_factors(angles, phases, rp_ohm, temp_k)

    gate_p, gate_p_spectrum, gate_p_devices = low_frequency(run["low"]["gate_p"])
    gate_n, gate_n_spectrum, gate_n_devices = low_frequency(run["low"]["gate_n"])
    for side, devices in (("TANKP", gate_p_devices), ("TANKN", gate_n_devices)):
        resistor = group_power(devices, lambda path: in_block(path, ("xvaractor",)) and path.startswith("r."))
        if resistor is None or not np.all(resistor > 0):
            raise NoiseError(f"the varactor bias resistor on the {side} gate makes no noise in .noise")
    tail, tail_spectrum, _ = low_frequency(run["low"]["cm"], lambda path: in_block(path, ("xtail",)))
    offsets = [run["low"][output]["frequency"] for output in LOW_OUTPUTS]
    if any(len(offset) != len(offsets[0]) or not np.allclose(offset, offsets[0], rtol=1e-9) for offset in offsets):
        raise NoiseError("the low-frequency runs have different offsets")

    pair_ratio = leeson_unit * factors["f0"]
    tail_ratio = leeson_unit * factors["source_2f0"]
    varactor_ratio = leeson.fm_voltage_ratio(tank.kv_hz_per_v, [gate_p, gate_n], OFFSET_HZ)
    tail_fm_ratio = leeson.fm_current_ratio(tank.dfdi_hz_per_a, tail, OFFSET_HZ)
    four_kt = 4 * leeson.BOLTZMANN * temp_k
    return {
        "rp_ohm": rp_ohm,
        "ql": tank.ql,
        "psig_dbm": 10 * math.log10(power_w / 1e-3),
        "f_pair": factors["f0"],
        "f_tail": factors["source_2f0"],
        "f_total": factors["f0"] + factors["source_2f0"],
        "f_tail_at_f0": factors["source_f0"],  # for comparison only, not in the total
        "f_series_r": factors["series_r"],  # part of f_pair
        "f_by_phases": convergence,
        "rp_coil_ohm": four_kt / phases[0]["coil"],
        "pn_pair_dbc": leeson.dbc(pair_ratio),
        "pn_tail_dbc": leeson.dbc(tail_ratio),
        "pn_varactor_fm_dbc": leeson.dbc(varactor_ratio),
        "pn_tail_fm_dbc": leeson.dbc(tail_fm_ratio),
        "pn_1mhz_dbc": leeson.total_dbc(pair_ratio, tail_ratio, varactor_ratio, tail_fm_ratio),
        "gate_p_nv_per_rthz": math.sqrt(gate_p) * 1e9,
        "gate_n_nv_per_rthz": math.sqrt(gate_n) * 1e9,
        "gate_p_ohm": gate_p / four_kt,
        "gate_n_ohm": gate_n / four_kt,
        "tail_pa_per_rthz": math.sqrt(tail) * 1e12,
        "cpu_s": run["cpu_s"],
        "spectra": {"offsets_hz": [float(value) for value in offsets[0]],
                    "gate_p_v2_per_hz": [float(value) for value in gate_p_spectrum],
                    "gate_n_v2_per_hz": [float(value) for value in gate_n_spectrum],
                    "tail_a2_per_hz": [float(value) for value in tail_spectrum]},
    }


def estimate(point, tank, header, netlist, workdir, count=32, vdd_v=None, temp_c=None, core_path=None):
    """Every term of the Leeson estimate at one operating point, from one ngspice session."""
    vdd_v, temp_c = corner_environment(vdd_v, temp_c)
    run = simulate(point, header, netlist, workdir, count, vdd_v, with_op=tank.rp_ohm is None, core_path=core_path)
    return evaluate(run, point, tank, temp_c)


# FILTER BENEFIT

def filter_benefit(filtered, shorted, key="pn_1mhz_dbc"):
    """The shorted core's worst phase noise less the filtered core's, over one point set.

    Both lists hold a result for each point in the same order, each with its point's band,
    code and VTUNE. Also the least benefit of any point, and the benefit in each band taken
    from each core's worst of that band.
    """
    if not filtered or len(filtered) != len(shorted):
        raise NoiseError(f"{len(filtered)} filtered and {len(shorted)} shorted results")
    places = []
    for one, other in zip(filtered, shorted):
        try:
            place = tuple(one["point"][name] for name in ("band", "code", "vtune"))
            if tuple(other["point"][name] for name in ("band", "code", "vtune")) != place:
                raise NoiseError(f"the shorted core's point {other['point']} is not the filtered core's {place}")
            values = (one[key], other[key])
        except (KeyError, TypeError):
            raise NoiseError(f"a result lacks its point or {key}")
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise NoiseError(f"{key} is not a finite number at {place}")
        places.append(place)
    benefits = [other[key] - one[key] for one, other in zip(filtered, shorted)]
    least = int(np.argmin(benefits))
    bands = {}
    for band in sorted({place[0] for place in places}):
        chosen = [number for number, place in enumerate(places) if place[0] == band]
        bands[band] = max(shorted[number][key] for number in chosen) - max(filtered[number][key] for number in chosen)
    return {"gain_db": max(result[key] for result in shorted) - max(result[key] for result in filtered),
            "benefits_db": benefits, "least_db": benefits[least], "least_index": least, "bands_db": bands}


# COMMAND LINE

def _figures(prefix, result):
    lines = [f"{prefix}{key} = {value:.6g}" for key, value in result.items()
             if key not in ("f_by_phases", "spectra") and math.isfinite(value)]
    lines += [f"{prefix}f_total_{count}_phases = {value:.6g}" for count, value in result["f_by_phases"].items()]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Leeson phase-noise estimate from frozen-phase .noise "
                                                 "runs (ngspice has no periodic noise analysis)")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--vtune", type=float, required=True, help="V")
    parser.add_argument("--amplitude", type=float, required=True, help="differential peak on the tank, V")
    parser.add_argument("--f0", type=float, required=True, help="Hz")
    parser.add_argument("--rp", default="quasi-static", help="ohm, or quasi-static for A / I1 of the frozen pair")
    parser.add_argument("--ql", type=float, default=None, help="loaded Q (default: Rp / (2 pi f0 L))")
    parser.add_argument("--inductance", type=float, default=2e-9, help="tank coil, H, for the default QL")
    parser.add_argument("--kv", type=float, required=True, help="local tuning gain, Hz/V")
    parser.add_argument("--dfdi", type=float, required=True, help="Hz/A")
    parser.add_argument("--phases", type=int, default=32)
    parser.add_argument("--shorted", action="store_true", help="also run the core with its filter shorted")
    parser.add_argument("--estimated", default="", help="comma-separated inputs that are rough estimates")
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "build/noise"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    arguments = parser.parse_args(argv)

    try:
        if not arguments.header or not arguments.netlist:
            raise NoiseError("no header or netlist: set SIGNOFF_HEADER and SIGNOFF_NETLIST or give them")
        rp_ohm = None if arguments.rp == "quasi-static" else float(arguments.rp)
        point = Point(arguments.band, arguments.code, arguments.vtune, arguments.amplitude, arguments.f0)
        _, temp_c = corner_environment()
        results = {}
        for variant in ("filtered", "shorted") if arguments.shorted else ("filtered",):
            point.variant = variant
            run = simulate(point, arguments.header, arguments.netlist, arguments.workdir, arguments.phases,
                           with_op=rp_ohm is None)
            ql = arguments.ql
            if ql is None:
                rp_for_q = rp_ohm or quasi_static_rp(run["angles"], run["phases"], point.amplitude_v)
                ql = rp_for_q / (2 * math.pi * arguments.f0 * arguments.inductance)
            results[variant] = evaluate(run, point, Tank(rp_ohm, ql, arguments.kv, arguments.dfdi), temp_c)
    except (NoiseError, leeson.LeesonError) as error:
        print(f"frozen_noise: {error}", file=sys.stderr)
        return 1

    print("Leeson estimate from frozen-phase .noise (no periodic noise analysis in ngspice)")
    if arguments.estimated:
        print(f"Rough inputs, not from the model: {arguments.estimated.replace(',', ', ')}")
    if rp_ohm is None:
        print("Rp is A / I1 of the frozen pair's DC currents, and QL follows from it")
    print("CS and TD are not held at a driven-run waveform, so they follow the tank quasi-statically")
    for line in _figures("", results["filtered"]):
        print(line)
    if "shorted" in results:
        for line in _figures("shorted_", results["shorted"]):
            print(line)
        place = {"band": point.band, "code": point.code, "vtune": point.vtune_v}
        benefit = filter_benefit([dict(results["filtered"], point=place)], [dict(results["shorted"], point=place)])
        print("The shorted core keeps the filtered core's amplitude, f0 and tank here")
        print(f"filter_gain_db = {benefit['gain_db']:.6g}")
        leeson_gain = 10 * math.log10(results["shorted"]["f_total"] / results["filtered"]["f_total"])
        print(f"filter_gain_leeson_db = {leeson_gain:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
