#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

LOAD_OHM = 50.0

# Columns of macro_search.txt, in the order the deck writes them.
SEARCH_COLUMNS = ["det", "dref", "flag", "code2", "code1", "code0", "sdo", "done", "fc2", "fc1", "fc0", "fseen",
                  "r2", "r1", "r0", "found", "early", "fin"]
OBSERVED = ["done", "fc2", "fc1", "fc0", "fseen", "r2", "r1", "r0", "found", "early", "fin"]


# RF WINDOWS

def rf_figures(path, sense):
    """Tank amplitude, frequency and the worst of both outputs' spectra in one window (loadp, loadn, tank)."""
    data = measure.read_wrdata(path)
    t, tank = measure.column(data, 3)
    start, stop = t[0], t[-1]
    f0 = measure.frequency(t, tank, start, stop)
    outputs = [measure.spectrum_dbm(*measure.column(data, number), f0, LOAD_OHM, start, stop) for number in (1, 2)]
    periods = int((stop - start) * f0)
    begin = stop - periods / f0
    inside = t >= begin
    amplitude = 0.5 * (tank[inside].max() - tank[inside].min())
    if sense == "power":
        worst = measure.worst([power for power, _ in outputs], "min")
    else:
        worst = measure.worst([harmonic for _, harmonic in outputs], "max")
    return f0, amplitude, worst


def rf_report(power_path, harmonic_path, low_path=None):
    """Figure lines of the RF windows: power at CODE 0, BAND 3 and harmonic at CODE 7, BAND 0.
    With low_path, a second power window at the bottom of the tuning range, and pout_dbm is
    the lower of the two."""
    f_power, amp_power, pout = rf_figures(power_path, "power")
    f_harmonic, amp_harmonic, hd2 = rf_figures(harmonic_path, "harmonic")
    lines = [f"f_code0_band3_ghz = {f_power / 1e9:.6g}", f"amp_code0_band3_v = {amp_power:.6g}",
             f"f_code7_band0_ghz = {f_harmonic / 1e9:.6g}", f"amp_code7_band0_v = {amp_harmonic:.6g}"]
    if low_path is not None:
        f_low, amp_low, pout_low = rf_figures(low_path, "power")
        lines += [f"f_code0_band3_low_ghz = {f_low / 1e9:.6g}", f"amp_code0_band3_low_v = {amp_low:.6g}",
                  f"pout_tune_mid_dbm = {pout:.6g}", f"pout_tune_low_dbm = {pout_low:.6g}"]
        pout = measure.worst([pout, pout_low], "min")
    return lines + [f"pout_dbm = {pout:.6g}", f"hd2_dbc = {hd2:.6g}"]


# DEVICE STRESS

STRESS_COLUMNS = ["tankp", "tankn", "cs", "vgp", "vgn"]


def stress_report(path):
    """Peak voltages across the pair and varactor devices in one window (tankp, tankn, cs, vgp, vgn)."""
    data = measure.read_wrdata(path)
    if data.shape[1] != 2 * len(STRESS_COLUMNS):
        raise MeasureError(f"{path}: {data.shape[1] // 2} vectors, expected {len(STRESS_COLUMNS)}")
    tankp, tankn, cs, vgp, vgn = (measure.column(data, number)[1] for number in range(1, 6))

    # Each pair device has its drain on one tank node and its gate on the other, over CS.
    vds = max((tankp - cs).max(), (tankn - cs).max())
    vgd = np.abs(tankp - tankn).max()
    # The varactor's source, drain and body sit on VSS.
    vg = max(np.abs(vgp).max(), np.abs(vgn).max())
    return [f"pair_vds_max_v = {vds:.6g}", f"pair_vgs_max_v = {vds:.6g}", f"pair_vgd_max_v = {vgd:.6g}",
            f"varactor_vg_max_v = {vg:.6g}"]


# SEARCH RECORD

def levels(record, names, threshold):
    """Final logic levels of the named columns; a level near the threshold is an error."""
    result = {}
    for name in names:
        value = record[name][-1]
        if abs(value - threshold) < 0.3 * threshold:
            raise MeasureError(f"{name} ends at {value:.3g} V, neither low nor high")
        result[name] = int(value > threshold)
    return result


def read_search(path):
    data = measure.read_wrdata(path)
    if data.shape[1] != 2 * len(SEARCH_COLUMNS):
        raise MeasureError(f"{path}: {data.shape[1] // 2} vectors, expected {len(SEARCH_COLUMNS)}")
    record = {"time": data[:, 0]}
    for number, name in enumerate(SEARCH_COLUMNS, start=1):
        record[name] = measure.column(data, number)[1]
    return record


def verdict(final):
    """1 when the search found the static flag code, started two below it without an early flag, and finished."""
    flag_code = 4 * final["fc2"] + 2 * final["fc1"] + final["fc0"]
    result = 4 * final["r2"] + 2 * final["r1"] + final["r0"]
    good = (final["fin"] and final["fseen"] and flag_code >= 2 and final["done"] and final["found"]
            and result == flag_code and not final["early"])
    return int(bool(good)), flag_code, result


def code_steps(record, vdd):
    """DET - DREF at the end of each hold of the tail code, in code order as the run went."""
    bits = [(record[name] > vdd / 2).astype(int) for name in ("code2", "code1", "code0")]
    code = 4 * bits[0] + 2 * bits[1] + bits[2]
    changes = np.nonzero(np.diff(code))[0]
    ends = list(changes) + [code.size - 1]
    difference = record["det"] - record["dref"]
    return [(int(code[end]), float(difference[end])) for end in ends]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the macro testbench from its ngspice records.")
    parser.add_argument("folder", help="the run folder that holds macro_power.txt, macro_power_low.txt, macro_harmonic.txt, macro_stress.txt, macro_search.txt")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    try:
        if not arguments.vdd > 0:
            raise MeasureError("the supply voltage is unknown (give --vdd or SIGNOFF_VDD)")
        rf_lines = rf_report(folder / "macro_power.txt", folder / "macro_harmonic.txt", folder / "macro_power_low.txt")
        stress_lines = stress_report(folder / "macro_stress.txt")
        record = read_search(folder / "macro_search.txt")
        code_ok, flag_code, result = verdict(levels(record, OBSERVED, 0.5))
        steps = code_steps(record, arguments.vdd)
    except MeasureError as error:
        print(f"macro_post.py: {error}", file=sys.stderr)
        return 1

    print("\n".join(rf_lines))
    print("\n".join(stress_lines))
    print(f"flag_code = {flag_code}")
    print(f"shifted_code = {result}")
    for number, (code, difference) in enumerate(steps, start=1):
        print(f"det_step{number:02d}_code{code}_mv = {difference * 1e3:.5g}")
    print(f"code_ok = {code_ok}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
