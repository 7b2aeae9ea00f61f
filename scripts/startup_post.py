#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

FINAL_WINDOW = 40e-9


def enable_time(t, enable, vdd):
    """Time of the first rising crossing of vdd/2 on EN, linearly interpolated."""
    above = enable >= vdd / 2
    rising = np.nonzero(~above[:-1] & above[1:])[0]
    if rising.size == 0:
        raise MeasureError("EN never rises through half the supply")
    k = rising[0]
    return t[k] + (vdd / 2 - enable[k]) / (enable[k + 1] - enable[k]) * (t[k + 1] - t[k])


def startup_t90(path, vdd):
    data = measure.read_wrdata(path)
    t, difference = measure.column(data, 1)
    t_enable, enable = measure.column(data, 2)
    start = enable_time(t_enable, enable, vdd)
    return measure.t90(t, difference, start, FINAL_WINDOW), start


def main(argv=None):
    parser = argparse.ArgumentParser(description="Start-up time of the tank from its ngspice record.")
    parser.add_argument("file", help="wrdata file with the differential tank voltage and EN")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    arguments = parser.parse_args(argv)
    try:
        if not arguments.vdd > 0:
            raise MeasureError("the supply voltage is unknown (give --vdd or SIGNOFF_VDD)")
        t90, start = startup_t90(arguments.file, arguments.vdd)
    except MeasureError as error:
        print(f"startup_post.py: {error}", file=sys.stderr)
        return 1
    print(f"t_enable_ns = {start * 1e9:.6g}")
    print(f"t90_ns = {t90:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
