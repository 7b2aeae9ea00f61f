#!/usr/bin/env python3
import json
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_bench as bench  # noqa: E402
from measure import MeasureError  # noqa: E402

SEARCH_BAND = 3
SEARCH_VTUNE = 0.8
# The three thresholds put the flag code at 1, at 4 and above 7 (8 means no code flags).
LEVEL_CODES = (1, 4, 8)
# The search follows the tank's amplitude, not its exact frequency, so a coarser step serves.
STEP = 20e-12
STOP = 60e-6
KICK_CHARGE = 1e-12
RESULT = re.compile(r"^search level=(\d+) start=(\d+) done=(\d) found=(\d) code=(\d) clocks=(\d+)", re.M)


class SearchError(Exception):
    pass


# REDUCED TABLE

def reduced_points():
    """The table's rows for the search band only."""
    return [point for point in bench.table_points() if point["band"] == SEARCH_BAND]


def fill_other_bands(parameters):
    """The model needs every band's rows; the others copy the search band's, which the search never selects."""
    filled = dict(parameters)
    for name, value in parameters.items():
        match = re.fullmatch(rf"([cg])_b{SEARCH_BAND}_(lo|hi)_(\d)", name)
        if match:
            for band in range(4):
                filled[f"{match.group(1)}_b{band}_{match.group(2)}_{match.group(3)}"] = value
    return filled


# WHAT THE MODEL PREDICTS

def tank_at(parameters, band, vtune, amplitude, key):
    """C or G of the model's table at a tuning voltage and amplitude, blended as the model does."""
    first, step = parameters["vtune_first"], parameters["vtune_step"]
    rows = {level: [parameters[f"{key}_b{band}_{level}_{index}"] for index in range(bench.VTUNE_POINTS)]
            for level in ("lo", "hi")}
    low = bench.interpolate_row(rows["lo"], first, step, vtune)
    high = bench.interpolate_row(rows["hi"], first, step, vtune)
    weight = min(max((amplitude - parameters["a_low"]) / (parameters["a_high"] - parameters["a_low"]), -0.25), 1.25)
    return low + weight * (high - low)


def model_amplitude(parameters, code, band=SEARCH_BAND, vtune=SEARCH_VTUNE):
    """Amplitude at which the model's pair returns exactly the tank's and the coil's loss."""
    l_diff = 2 * parameters["l_half"] * (1 + parameters["k_coil"])
    coil = {"l_diff": l_diff, "r_diff": 2 * parameters["r_half"]}
    i_tail, gm = parameters[f"i_tail_{code}"], parameters[f"gm_{code}"]

    def net(amplitude):
        c = tank_at(parameters, band, vtune, amplitude, "c")
        f = bench.resonance(coil["l_diff"], coil["r_diff"], c)
        return (bench.pair_conductance(amplitude, i_tail, gm) + tank_at(parameters, band, vtune, amplitude, "g")
                + bench.coil_conductance(coil, f))

    low, high = 0.05, 3.0
    if not (net(low) < 0 < net(high)):
        raise SearchError(f"the model has no steady amplitude at CODE {code} between {low} and {high} V")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if net(middle) < 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def detector(parameters, amplitude):
    return (parameters["det_gain"] * amplitude / 2 + parameters["det_offset"]
            + parameters["det_curve"] * (amplitude - parameters["a_low"]) * (amplitude - parameters["a_high"]))


def thresholds(outputs, level_codes=LEVEL_CODES):
    """Detector thresholds halfway between the codes about each level's flag code, or a step above CODE 7."""
    if len(outputs) != 8 or any(later <= earlier for earlier, later in zip(outputs, outputs[1:])):
        raise SearchError(f"detector outputs {outputs} must rise with the code")
    levels = []
    for code in level_codes:
        if code > 7:
            levels.append(outputs[7] + (outputs[7] - outputs[6]))
        elif code == 0:
            levels.append(outputs[0] - (outputs[1] - outputs[0]))
        else:
            levels.append(0.5 * (outputs[code - 1] + outputs[code]))
    return levels


def expected(flag_code, start):
    """(done, found, code) that the sequencer must shift out."""
    return (1, 1, max(start, flag_code)) if flag_code <= 7 else (1, 0, 7)


# RESULTS

def read_results(text, levels=len(LEVEL_CODES)):
    found = {}
    for level, start, done, flag, code, _ in RESULT.findall(text):
        key = (int(level), int(start))
        if key in found:
            raise SearchError(f"case level {level}, start {start} reported twice")
        found[key] = (int(done), int(flag), int(code))
    missing = [(level, start) for level in range(levels) for start in range(8) if (level, start) not in found]
    if missing:
        raise SearchError(f"{len(missing)} cases have no result, the first level {missing[0][0]} start {missing[0][1]}")
    return found


def failures(results, level_codes=LEVEL_CODES):
    wrong = []
    for level, flag_code in enumerate(level_codes):
        for start in range(8):
            if results[level, start] != expected(flag_code, start):
                wrong.append((level, start, results[level, start], expected(flag_code, start)))
    return wrong


# DECK

def search_deck(osdi, vdd, parameters, vref_levels, root):
    logic = ["en", "band1", "band0", "code2", "code1", "code0"]
    lines = ["MBARO-tank search bench: the sequencer on the Verilog-A model, every start code at three thresholds",
             "",
             f"vdd vdd 0 {vdd}",
             f"vtune vtune 0 {SEARCH_VTUNE}",
             f"vb vb 0 {bench.VB}",
             "* The tester's VREF source, one level for each threshold",
             "bvref vref_src 0 v = v(vb) + {:.6g} * (1 - v(lv1)) * (1 - v(lv0)) + {:.6g} * (1 - v(lv1)) * v(lv0)"
             " + {:.6g} * v(lv1) * (1 - v(lv0))".format(*vref_levels),
             "rvref vref_src vref 1k",
             "",
             bench.model_card(fill_other_bands(parameters)),
             bench.model_instance(),
             "* A differential charge as EN rises starts the model's oscillation.",
             f"ikick tankn tankp pulse(0 {KICK_CHARGE / 100e-12:g} 25n 1p 1p 100p 1)",
             "",
             "* SEQUENCER AND TESTER IN ICARUS",
             "aflag [flag] [flag_d] flagadc",
             f".model flagadc adc_bridge(in_low={vdd / 2 - 0.1:g} in_high={vdd / 2 + 0.1:g} "
             "rise_delay=100p fall_delay=100p)",
             "atester [flag_d] [lv1_d lv0_d " + " ".join(f"{name}_d" for name in logic) + " sdo_d done_d fin_d] tester",
             f".model tester d_cosim simulation=\"ivlng\" sim_args=[\"{root}/build/rtl/search_tester.vvp\"]",
             "adrive [" + " ".join(f"{name}_d" for name in logic) + "] [" + " ".join(f"{name}_s" for name in logic)
             + "] drive",
             f".model drive dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)"]
    lines += [f"r{name} {name}_s {name} 1k" for name in logic]
    lines += ["aobserve [lv1_d lv0_d fin_d] [lv1 lv0 fin] observe",
              ".model observe dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)",
              "rlv1 lv1 0 1meg", "rlv0 lv0 0 1meg", "rfin fin 0 1meg",
              "",
              ".control",
              f"pre_osdi {osdi}",
              "set num_threads=1",
              "save v(tankp) v(tankn) v(det) v(dref) v(flag) v(fin) v(vref)",
              f"tran {STEP:g} {STOP:g} 0 {STEP:g}",
              f"meas tran finished find v(fin) at={STOP * 0.999:g}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    try:
        directory, header, netlist, vdd, _ = bench.signoff_environment()
    except bench.BenchError as error:
        print(f"search_bench.py: {error}", file=sys.stderr)
        return 1
    root = os.getcwd()
    osdi = os.path.join(root, "build/model/mbaro_vco.osdi")
    vvp = os.path.join(root, "build/rtl/search_tester.vvp")

    try:
        for required, target in ((osdi, "make model"), (vvp, "make rtl")):
            if not os.path.isfile(required):
                raise SearchError(f"{required} is missing ({target})")
        with open(os.path.join(directory, ".spiceinit"), "w") as handle:
            handle.write(bench.SPICEINIT)
        coil = bench.read_coil(os.path.join(root, "spice/coils.spice"))
        head = bench.deck_head("MBARO-tank search bench: driven admittance of the macro without its coil",
                               header, netlist, root)

        # reduced table of the search band, then the blocks
        points = reduced_points()
        bench.analyse_table(directory, points, bench.run_ngspice(directory, "table",
                                                                 bench.table_deck(head, vdd, coil, points)), coil)
        parameters, _ = bench.block_parameters(directory, head, header, netlist, vdd, coil, points)

        # the model's own prediction
        amplitudes = [model_amplitude(parameters, code) for code in range(8)]
        outputs = [detector(parameters, amplitude) for amplitude in amplitudes]
        levels = thresholds(outputs)
        vref_levels = [level - parameters["flag_offset"] for level in levels]

        log = bench.run_ngspice(directory, "search", search_deck(osdi, vdd, parameters, vref_levels, root))
        finished = bench.read_log_figures(log, ["finished"])["finished"]
        if finished < 0.5:
            raise SearchError(f"the tester did not finish its schedule within {STOP * 1e6:g} us")
        results = read_results(log)
        wrong = failures(results)

        with open(os.path.join(directory, "search.json"), "w") as handle:
            json.dump({"parameters": parameters, "amplitudes_v": amplitudes, "detector_v": outputs,
                       "thresholds_v": levels, "vref_minus_vb_v": vref_levels,
                       "results": {f"{level},{start}": value for (level, start), value in results.items()}},
                      handle, indent=1)
    except (SearchError, bench.BenchError, MeasureError, OSError) as error:
        print(f"search_bench.py: {error}", file=sys.stderr)
        return 1

    print("# The sequencer searches the Verilog-A model's carrier in d_cosim, at BAND "
          f"{SEARCH_BAND} and VTUNE {SEARCH_VTUNE} V, on a table of that band only.")
    for code, (amplitude, output) in enumerate(zip(amplitudes, outputs)):
        print(f"model_amp_code{code}_v = {amplitude:.4f}")
        print(f"model_det_code{code}_mv = {output * 1e3:.2f}")
    for level, (flag_code, threshold) in enumerate(zip(LEVEL_CODES, levels)):
        print(f"# level {level}: threshold {threshold * 1e3:.1f} mV, flag code "
              + (str(flag_code) if flag_code <= 7 else "none"))
    for level, start, got, want in wrong:
        print(f"# FAIL level {level} start {start}: done, found, code {got}, expected {want}")
    print(f"cases = {len(results)}")
    print(f"failures = {len(wrong)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
