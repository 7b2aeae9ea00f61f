import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import search_bench  # noqa: E402
from search_bench import SearchError  # noqa: E402

OUTPUTS = [0.25 + 0.025 * code for code in range(8)]


def test_thresholds_sit_between_the_codes_about_each_flag_code():
    low, middle, high = search_bench.thresholds(OUTPUTS)
    assert low == pytest.approx(0.2625)
    assert middle == pytest.approx(0.3375)
    assert high == pytest.approx(0.45)


def test_thresholds_refuse_outputs_that_do_not_rise():
    falling = list(OUTPUTS)
    falling[5], falling[6] = falling[6], falling[5]
    with pytest.raises(SearchError):
        search_bench.thresholds(falling)
    with pytest.raises(SearchError):
        search_bench.thresholds(OUTPUTS[:7])


def log_text(results):
    return "\n".join(f"search level={level} start={start} done={done} found={found} code={code} clocks=11 at=0"
                     for (level, start), (done, found, code) in sorted(results.items()))


def right_results():
    return {(level, start): search_bench.expected(flag_code, start)
            for level, flag_code in enumerate(search_bench.LEVEL_CODES) for start in range(8)}


def test_a_right_search_has_no_failures():
    results = search_bench.read_results(log_text(right_results()))
    assert search_bench.failures(results) == []


@pytest.mark.parametrize("case, wrong", [((1, 0), (1, 1, 3)), ((2, 5), (1, 1, 7)), ((0, 6), (0, 1, 6))])
def test_each_wrong_case_is_a_failure(case, wrong):
    results = right_results()
    results[case] = wrong
    failed = search_bench.failures(search_bench.read_results(log_text(results)))
    assert [(level, start) for level, start, _, _ in failed] == [case]


def test_missing_or_repeated_cases_fail():
    results = right_results()
    del results[2, 7]
    with pytest.raises(SearchError):
        search_bench.read_results(log_text(results))
    text = log_text(right_results())
    with pytest.raises(SearchError):
        search_bench.read_results(text + "\n" + text.splitlines()[3])
    with pytest.raises(SearchError):
        search_bench.read_results("search level=0 start=0 garbled")


def flat_parameters(i_tail, g_loss=2e-3):
    parameters = {"vtune_first": 0.2, "vtune_step": 0.15, "a_low": 0.55, "a_high": 1.1,
                  "l_half": 0.6667e-9, "k_coil": 0.5, "r_half": 0.0}
    for level in ("lo", "hi"):
        for index in range(9):
            parameters[f"c_b3_{level}_{index}"] = 2e-12
            parameters[f"g_b3_{level}_{index}"] = g_loss
    for code in range(8):
        parameters[f"i_tail_{code}"] = i_tail
        parameters[f"gm_{code}"] = 1.0
    return parameters


def test_model_amplitude_balances_a_switching_pair():
    # A pair with a very high gm switches fully, returning 2 I / (pi A), so A = 2 I / (pi G)
    amplitude = search_bench.model_amplitude(flat_parameters(4e-3), 0)
    assert amplitude == pytest.approx(2 * 4e-3 / (math.pi * 2e-3), rel=1e-3)
    assert search_bench.model_amplitude(flat_parameters(8e-3), 0) == pytest.approx(2 * amplitude, rel=1e-3)


def test_model_amplitude_fails_without_a_steady_state():
    with pytest.raises(SearchError):
        search_bench.model_amplitude(flat_parameters(1e-9), 0)
