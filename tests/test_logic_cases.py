# ============================================================================
# test_logic_cases.py    Case file of the logic bench against the model
# ============================================================================

import pytest

from piestack import logic_bench, logic_cases, search
from piestack.runs import RunError, count_figure


def parsed_cases(text):
    cases = {}
    for line in text.splitlines():
        if line.startswith(("#", "cycles")):
            continue
        fields = line.split()
        numbers = [int(field) for field in fields[1:]]
        assert len(numbers) == 1 + 1 + 64 + 4 + 1
        release, offset, widths, codes, error = numbers[0], numbers[1], numbers[2:66], numbers[66:70], numbers[70]
        table = [[widths[16 * phase + code] / 1024 for code in range(16)] for phase in range(4)]
        cases[fields[0]] = (table, offset / 1024, codes, error, release)
    return cases


def test_committed_cases_are_the_model_cases():
    assert logic_cases.CASES.read_text() == logic_cases.case_text()


def test_cycles_line_is_the_model_count():
    lines = [line for line in logic_cases.CASES.read_text().splitlines() if line.startswith("cycles")]
    assert lines == [f"cycles {search.search_cycles()}"]
    assert search.search_cycles() == 44


def test_case_codes_and_errors_follow_the_model():
    cases = parsed_cases(logic_cases.CASES.read_text())
    assert len(cases) >= 80
    for name, (table, offset, codes, error, _) in cases.items():
        assert search.expected_codes(table, offset) == codes, name
        assert int(search.cal_error(table, offset)) == error, name


def test_cases_reach_both_ends_on_every_phase():
    cases = parsed_cases(logic_cases.CASES.read_text())
    for phase in range(4):
        reached = {codes[phase] for _, _, codes, _, _ in cases.values()}
        assert {0, 1, 15} <= reached
        clean = {codes[phase] for _, _, codes, error, _ in cases.values() if not error}
        assert {1, 15} <= clean
    offsets = [offset for _, offset, _, _, _ in cases.values()]
    assert min(offsets) < 0 < max(offsets)


def test_releases_close_to_a_rising_edge():
    cases = parsed_cases(logic_cases.CASES.read_text())
    releases = {release for _, _, _, _, release in cases.values()}
    assert {-3, -1, 0, 1, 3} <= releases
    assert all(-2000 < release < 2000 for release in releases)


def test_known_named_cases():
    cases = parsed_cases(logic_cases.CASES.read_text())
    assert cases["all_one"][2:4] == ([1, 1, 1, 1], 0)
    assert cases["all_narrow"][2:4] == ([0, 0, 0, 0], 1)
    assert cases["all_wide"][2:4] == ([15, 15, 15, 15], 1)
    assert cases["last_above_14"][2:4] == ([15, 15, 15, 15], 0)
    assert cases["exact_target"][2:4] == ([6, 6, 6, 6], 0)
    assert cases["exact_with_offset"][2:4] == ([6, 6, 6, 6], 0)
    assert cases["one_unit_above"][2:4] == ([6, 7, 8, 9], 0)
    assert cases["narrow_phase_2"][2:4] == ([6, 10, 0, 3], 1)
    assert cases["wide_phase_1"][2:4] == ([6, 15, 10, 3], 1)


def test_cases_close_to_25_at_the_ends():
    cases = parsed_cases(logic_cases.CASES.read_text())
    assert cases["zero_one_unit_above"][2:4] == ([1, 1, 1, 1], 0)
    assert cases["zero_at_target"][2:4] == ([0, 0, 0, 0], 1)
    assert cases["zero_one_unit_below"][2:4] == ([0, 0, 0, 0], 1)
    assert cases["zero_lifted_by_offset"][3] == 0
    assert cases["zero_at_target_by_offset"][3] == 1
    assert cases["fifteen_one_unit_above"][2:4] == ([15, 15, 15, 15], 1)
    assert cases["fifteen_at_target"][2:4] == ([15, 15, 15, 15], 0)
    assert cases["fifteen_one_unit_below"][2:4] == ([15, 15, 15, 15], 0)
    assert cases["fifteen_lowered_by_offset"][3] == 0
    assert cases["narrow_zero_wide_later"][2:4] == ([12, 12, 12, 12], 0)


def test_garbled_or_missing_case_file_fails(tmp_path):
    text = logic_cases.CASES.read_text()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(text.replace("\nall_one -1000 ", "\nall_one -999 ", 1))
    with pytest.raises(RunError):
        logic_bench.search_failures(tmp_path, logic_bench.RTL, garbled)
    short = tmp_path / "short.txt"
    short.write_text(text.rsplit(" ", 1)[0] + "\n")
    with pytest.raises(RunError):
        logic_bench.search_failures(tmp_path, logic_bench.RTL, short)
    with pytest.raises(OSError):
        logic_bench.search_failures(tmp_path, logic_bench.RTL, tmp_path / "missing.txt")


def test_count_figure_reads_one_line():
    assert count_figure("logic bench: 65 cases\nfailures = 3\n", "failures", "log") == 3
    with pytest.raises(RunError):
        count_figure("logic bench: 65 cases\n", "failures", "log")
    with pytest.raises(RunError):
        count_figure("failures = 1\nfailures = 0\n", "failures", "log")
    with pytest.raises(RunError):
        count_figure("failures = many\n", "failures", "log")
