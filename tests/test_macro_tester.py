import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl/mbaro_seq.sv", ROOT / "tb/macro_tester.sv", ROOT / "tb/macro_tester_tb.sv"]

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    image = tmp_path_factory.mktemp("tester") / "tester.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)], check=True)
    return image


def run(bench, *plusargs):
    text = subprocess.run(["vvp", "-n", str(bench), *plusargs], check=True, capture_output=True, text=True).stdout
    assert "timeout" not in text
    return {name: int(value) for name, value in re.findall(r"(?m)^(\w+) = (\d+)$", text)}


def threshold_mv(code):
    return 150.0 + 300.0 * code / 256.0


def test_threshold_lands_between_codes_3_and_4(bench):
    # 260 and 280 mV at CODE 3 and 4, so the threshold must sit near 270 mV and the flag at CODE 4.
    figures = run(bench, "+base=200", "+step=20")
    assert threshold_mv(figures["threshold_code"]) == pytest.approx(270.0, abs=1.5)
    assert (figures["flag_code"], figures["flag_seen"]) == (4, 1)
    assert (figures["found"], figures["result"], figures["done"], figures["early_flag"]) == (1, 4, 1, 0)


def test_threshold_follows_a_steeper_detector(bench):
    # 170 and 210 mV: a factor of 2 in the step moves the threshold to 190 mV.
    figures = run(bench, "+base=50", "+step=40")
    assert threshold_mv(figures["threshold_code"]) == pytest.approx(190.0, abs=1.5)
    assert (figures["found"], figures["result"]) == (1, 4)


def test_flag_stuck_low_is_never_a_found_code(bench):
    figures = run(bench, "+stuck=1")
    assert figures["flag_seen"] == 0
    assert figures["found"] == 0


def test_unknown_flag_is_never_a_found_code(bench):
    figures = run(bench, "+stuck=2")
    assert figures["flag_seen"] == 0
    assert figures["found"] == 0
