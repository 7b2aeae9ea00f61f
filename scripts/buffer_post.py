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
        lines = macro_post.rf_report(folder / "buffer_power.txt", folder / "buffer_harmonic.txt")
    except MeasureError as error:
        print(f"buffer_post.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
