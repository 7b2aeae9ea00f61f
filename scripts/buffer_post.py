#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro_post  # noqa: E402
from measure import MeasureError  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="Output power and second harmonic of the buffer bench.")
    parser.add_argument("folder", help="the run folder that holds buffer_power.txt and buffer_harmonic.txt")
    folder = Path(parser.parse_args(argv).folder)
    try:
        f_power, amp_power, pout = macro_post.rf_figures(folder / "buffer_power.txt", "power")
        f_harmonic, amp_harmonic, hd2 = macro_post.rf_figures(folder / "buffer_harmonic.txt", "harmonic")
    except MeasureError as error:
        print(f"buffer_post.py: {error}", file=sys.stderr)
        return 1
    print(f"f_code0_band3_ghz = {f_power / 1e9:.6g}")
    print(f"amp_code0_band3_v = {amp_power:.6g}")
    print(f"f_code7_band0_ghz = {f_harmonic / 1e9:.6g}")
    print(f"amp_code7_band0_v = {amp_harmonic:.6g}")
    print(f"pout_dbm = {pout:.6g}")
    print(f"hd2_dbc = {hd2:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
