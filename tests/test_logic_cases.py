# ============================================================================
# test_logic_cases.py    Case file of the logic bench against the model
# ============================================================================

import pytest

from piestack import logic_cases, search
from piestack.runs import RunError, count_figure


def parsed_cases(text):
    cases = {}
    for line in text.splitlines():
        if line.startswith(("#", "cycles")):
            continue
        fields = line.split()
        numbers = [int(field) for field in fields[1:]]
        offset, widths, codes = numbers[0], numbers[1:65], numbers[65:]
        assert len(codes) == 4
        table = [[widths[16 * phase + code] / 1024 for code in range(16)] for phase in range(4)]
        cases[fields[0]] = (table, offset / 1024, codes)
    return cases


def test_committed_cases_are_the_model_cases():
    assert logic_cases.CASES.read_text() == logic_cases.case_text()


def test_case_codes_follow_the_model():
    cases = parsed_cases(logic_cases.CASES.read_text())
    assert len(cases) >= 60
    for name, (table, offset, codes) in cases.items():
        assert search.expected_codes(table, offset) == codes, name


def test_cases_reach_both_ends_on_every_phase():
    cases = parsed_cases(logic_cases.CASES.read_text())
    for phase in range(4):
        reached = {codes[phase] for _, _, codes in cases.values()}
        assert {1, 15} <= reached
    offsets = [offset for _, offset, _ in cases.values()]
    assert min(offsets) < 0 < max(offsets)


def test_known_named_cases():
    cases = parsed_cases(logic_cases.CASES.read_text())
    assert cases["all_narrow"][2] == [1, 1, 1, 1]
    assert cases["all_wide"][2] == [15, 15, 15, 15]
    assert cases["exact_target"][2] == [6, 6, 6, 6]
    assert cases["exact_with_offset"][2] == [6, 6, 6, 6]
    assert cases["one_unit_above"][2] == [6, 7, 8, 9]


def test_count_figure_reads_one_line():
    assert count_figure("logic bench: 65 cases\nfailures = 3\n", "failures", "log") == 3
    with pytest.raises(RunError):
        count_figure("logic bench: 65 cases\n", "failures", "log")
    with pytest.raises(RunError):
        count_figure("failures = 1\nfailures = 0\n", "failures", "log")
    with pytest.raises(RunError):
        count_figure("failures = many\n", "failures", "log")
