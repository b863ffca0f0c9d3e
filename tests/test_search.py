# ============================================================================
# test_search.py    Known-answer tests of the search model
# ============================================================================

import numpy as np
import pytest

from piestack import search


def falling(untrimmed, step):
    """Width table that narrows by step points at each code on every phase."""
    return [[untrimmed - step * code for code in range(16)] for _ in range(4)]


# ---------------------------------------------------------------------------
# Codes
# ---------------------------------------------------------------------------

def test_boundary_code_is_raised_by_one():
    # 30.0 - 0.7 * 7 = 25.1 is the last width above 25%
    assert search.expected_codes(falling(30.0, 0.7), 0.0) == [8, 8, 8, 8]


def test_code_0_reached_on_narrow_phases():
    assert search.expected_codes(falling(24.0, 0.5), 0.0) == [1, 1, 1, 1]


def test_code_15_reached_and_held():
    assert search.expected_codes(falling(40.0, 0.5), 0.0) == [15, 15, 15, 15]
    # 30 - 0.35 * 14 = 25.1 keeps 14, and the raise gives 15
    assert search.expected_codes(falling(30.0, 0.35), 0.0) == [15, 15, 15, 15]


def test_phases_are_searched_apart():
    widths = [
        [30.0 - 0.7 * code for code in range(16)],
        [24.0 - 0.5 * code for code in range(16)],
        [40.0 - 0.5 * code for code in range(16)],
        [26.0 - 0.6 * code for code in range(16)],
    ]
    assert search.expected_codes(widths, 0.0) == [8, 1, 15, 2]
    assert search.expected_codes(widths[::-1], 0.0) == [2, 15, 1, 8]


def test_width_exactly_at_target_drops_the_bit():
    widths = falling(28.0, 0.5)
    # code 6 gives exactly 25.0, so 5 is the last code kept
    assert search.expected_codes(widths, 0.0) == [6, 6, 6, 6]


def test_offset_reads_wider_when_positive():
    widths = falling(30.0, 0.5)
    assert search.expected_codes(widths, 0.0) == [10, 10, 10, 10]
    # 30 - 0.5 * 11 + 0.6 = 25.1, 30 - 0.5 * 9 - 0.6 = 24.9
    assert search.expected_codes(widths, +0.6) == [12, 12, 12, 12]
    assert search.expected_codes(widths, -0.6) == [9, 9, 9, 9]


def test_swapped_comparison_is_caught(monkeypatch):
    widths = falling(30.0, 0.7)
    monkeypatch.setattr(search, "reads_wider", lambda width, offset: width + offset < search.TARGET_PCT)
    assert search.expected_codes(widths, 0.0) != [8, 8, 8, 8]


def test_bad_tables_fail():
    with pytest.raises(ValueError):
        search.expected_codes(falling(30.0, 0.5)[:3], 0.0)
    with pytest.raises(ValueError):
        search.expected_codes([row[:15] for row in falling(30.0, 0.5)], 0.0)
    widths = np.array(falling(30.0, 0.5))
    widths[2, 4] = np.nan
    with pytest.raises(ValueError):
        search.expected_codes(widths, 0.0)
    with pytest.raises(ValueError):
        search.expected_codes(falling(30.0, 0.5), float("nan"))


# ---------------------------------------------------------------------------
# Timing
# ---------------------------------------------------------------------------

def test_cycles_from_the_logic_constants():
    assert search.rtl_constants() == {"FIRST_SETTLE_CYCLES": 8, "SELECT_WAIT_CYCLES": 1}
    assert search.search_cycles() == 41


def test_cycles_follow_other_constants(tmp_path):
    rtl = tmp_path / "cal.sv"
    rtl.write_text("localparam int FIRST_SETTLE_CYCLES = 3;\nlocalparam int SELECT_WAIT_CYCLES  = 2;\n")
    assert search.search_cycles(rtl) == 1 + 4 + 15 * 3 + 1


def test_cal_time_at_500_mhz():
    assert search.cal_time_s(500e6) == pytest.approx(82e-9)
    assert search.cal_time_s(250e6) == pytest.approx(2 * search.cal_time_s(500e6))


def test_missing_constant_and_bad_clock_fail(tmp_path):
    rtl = tmp_path / "cal.sv"
    rtl.write_text("localparam int FIRST_SETTLE_CYCLES = 8;\n")
    with pytest.raises(ValueError):
        search.search_cycles(rtl)
    with pytest.raises(ValueError):
        search.cal_time_s(0.0)
    with pytest.raises(ValueError):
        search.cal_time_s(-500e6)
