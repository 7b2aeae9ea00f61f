import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl/mbaro_seq.sv", ROOT / "tb/search_tester.sv", ROOT / "tb/search_tester_tb.sv"]
LINE = re.compile(r"^search level=(\d) start=(\d) done=(\d) found=(\d) code=(\d) clocks=(\d+)", re.MULTILINE)

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    image = tmp_path_factory.mktemp("search") / "search.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)], check=True)
    return image


def run(bench, *plusargs):
    text = subprocess.run(["vvp", "-n", str(bench), *plusargs], check=True, capture_output=True, text=True).stdout
    assert "timeout" not in text
    return {(int(level), int(start)): (int(done), int(found), int(code))
            for level, start, done, found, code, _ in LINE.findall(text)}


def expected(flag_code, start):
    return (1, 1, max(start, flag_code)) if flag_code <= 7 else (1, 0, 7)


def test_every_level_and_start_code_reports_the_flag_code(bench):
    results = run(bench)
    flag_codes = [0, 1, 4, 8]
    assert len(results) == 32
    for level, flag_code in enumerate(flag_codes):
        for start in range(8):
            assert results[level, start] == expected(flag_code, start), (level, start)


def test_a_later_flag_code_moves_the_result(bench):
    results = run(bench, "+flag1=2")
    assert results[1, 0] == (1, 1, 2)
    assert results[1, 1] == (1, 1, 2)
    assert results[1, 3] == (1, 1, 3)
