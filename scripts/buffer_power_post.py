#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro_post  # noqa: E402
from measure import MeasureError  # noqa: E402


def report(path):
    """Drive frequency, tank amplitude, the worse output's power and the worse output's HD2 of one window."""
    f0, amplitude, pout = macro_post.rf_figures(path, "power")
    _, _, hd2 = macro_post.rf_figures(path, "harmonic")
    return [f"f_ghz = {f0 / 1e9:.6g}", f"amp_v = {amplitude:.6g}", f"pout_dbm = {pout:.6g}", f"hd2_dbc = {hd2:.6g}"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Output power and second harmonic of the buffer-alone bench.")
    parser.add_argument("folder", help="the run folder that holds buffer_power.txt")
    folder = Path(parser.parse_args(argv).folder)
    try:
        lines = report(folder / "buffer_power.txt")
    except MeasureError as error:
        print(f"buffer_power_post.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
