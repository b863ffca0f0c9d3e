# ============================================================================
# test_search.py    Known-answer tests of the search model
# ============================================================================

import numpy as np
import pytest

from piestack import calibration, search
from piestack.wavefile import MeasureError


def falling(untrimmed, step):
    """Width table that narrows by step points at each code on every phase."""
    return [[untrimmed - step * code for code in range(16)] for _ in range(4)]


# ---------------------------------------------------------------------------
# Codes
# ---------------------------------------------------------------------------

def test_boundary_code_is_raised_by_one():
    # 30.0 - 0.7 * 7 = 25.1 is the last width above 25%
    assert search.expected_codes(falling(30.0, 0.7), 0.0) == [8, 8, 8, 8]


def test_code_1_when_only_code_0_is_wide():
    # 25.3 at code 0, 24.7 at code 1
    assert search.expected_codes(falling(25.3, 0.6), 0.0) == [1, 1, 1, 1]
    assert not search.cal_error(falling(25.3, 0.6), 0.0)


def test_narrow_at_code_0_keeps_code_0_and_errs():
    assert search.expected_codes(falling(24.0, 0.5), 0.0) == [0, 0, 0, 0]
    assert search.cal_error(falling(24.0, 0.5), 0.0)


def test_code_15_reached_and_held():
    # 40 - 0.5 * 15 = 32.5 is still wide at code 15
    assert search.expected_codes(falling(40.0, 0.5), 0.0) == [15, 15, 15, 15]
    assert search.cal_error(falling(40.0, 0.5), 0.0)
    # 30 - 0.35 * 14 = 25.1 keeps 14, and the raise gives 15
    assert search.expected_codes(falling(30.0, 0.35), 0.0) == [15, 15, 15, 15]
    assert not search.cal_error(falling(30.0, 0.35), 0.0)


def test_phases_are_searched_apart():
    widths = [
        [30.0 - 0.7 * code for code in range(16)],
        [24.0 - 0.5 * code for code in range(16)],
        [40.0 - 0.5 * code for code in range(16)],
        [26.0 - 0.6 * code for code in range(16)],
    ]
    assert search.expected_codes(widths, 0.0) == [8, 0, 15, 2]
    assert search.expected_codes(widths[::-1], 0.0) == [2, 15, 0, 8]


# ---------------------------------------------------------------------------
# Out of range
# ---------------------------------------------------------------------------

def ends(code_0, code_15):
    return list(np.linspace(code_0, code_15, 16))


def test_error_at_code_0_is_on_the_narrow_side_of_25():
    assert not search.phase_error(ends(25.001, 18.0), 0.0)
    assert search.phase_error(ends(25.0, 18.0), 0.0)
    assert search.phase_error(ends(24.999, 18.0), 0.0)
    assert search.phase_code(ends(25.001, 18.0), 0.0) == 1
    assert search.phase_code(ends(24.999, 18.0), 0.0) == 0


def test_error_at_code_15_is_on_the_wide_side_of_25():
    assert search.phase_error(ends(32.0, 25.001), 0.0)
    assert not search.phase_error(ends(32.0, 25.0), 0.0)
    assert not search.phase_error(ends(32.0, 24.999), 0.0)
    assert search.phase_code(ends(32.0, 25.001), 0.0) == 15
    assert search.phase_code(ends(32.0, 25.0), 0.0) == 15


def test_offset_moves_the_error():
    assert not search.phase_error(ends(24.5, 18.0), 0.501)
    assert search.phase_error(ends(24.5, 18.0), 0.5)
    assert search.phase_error(ends(32.0, 25.5), -0.499)
    assert not search.phase_error(ends(32.0, 25.5), -0.5)


def test_one_phase_out_of_range_in_any_position():
    good = ends(30.0, 20.0)
    for phase in range(4):
        narrow = [good] * 4
        narrow[phase] = ends(24.0, 18.0)
        wide = [good] * 4
        wide[phase] = ends(40.0, 30.0)
        assert search.cal_error(narrow, 0.0)
        assert search.cal_error(wide, 0.0)
    assert not search.cal_error([good] * 4, 0.0)


def test_narrow_code_0_with_a_wide_code_further_down_is_no_error():
    widths = [24.9] + [24.0] * 7 + [26.0] * 4 + [24.0] * 4
    assert search.phase_code(widths, 0.0) == 12
    assert not search.phase_error(widths, 0.0)


def test_bad_tables_fail_for_cal_error():
    with pytest.raises(ValueError):
        search.cal_error(falling(30.0, 0.5)[:3], 0.0)
    with pytest.raises(ValueError):
        search.cal_error(falling(30.0, 0.5), float("inf"))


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
    assert search.rtl_constants() == {"FIRST_SETTLE_CYCLES": 2, "SELECT_WAIT_CYCLES": 1}
    assert search.search_cycles() == 44


def test_cycles_follow_other_constants(tmp_path):
    # synchroniser, code-0 round, first settle, 15 more decisions, fire and read
    assert search.cycles_for(1, 1) == 2 + 8 + 1 + 30 + 2
    rtl = tmp_path / "cal.sv"
    rtl.write_text("localparam int FIRST_SETTLE_CYCLES = 3;\nlocalparam int SELECT_WAIT_CYCLES  = 2;\n")
    assert search.search_cycles(rtl) == 2 + (1 + 3 * 3 + 1) + 3 + 15 * 3 + 2


def test_first_settle_shorter_than_select_wait_fails():
    with pytest.raises(ValueError):
        search.cycles_for(1, 2)
    with pytest.raises(ValueError):
        search.cycles_for(0, 1)


def test_cal_time_at_500_mhz():
    assert search.cal_time_s(500e6) == pytest.approx(88e-9)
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


# ---------------------------------------------------------------------------
# Averager settling
# ---------------------------------------------------------------------------

WEIGHTS = [[1.0] * 4, [2.0] * 4, [4.0] * 4, [8.0] * 4]


def test_settling_error_of_bit_2_after_13_ns():
    # bit 3 after 17 ns leaves 8 exp(-17/4.4), below bit 2's 4 exp(-13/4.4)
    error = calibration.settling_error_pts(WEIGHTS, 4.4e-9, 2, 1)
    assert error == pytest.approx(4 * np.exp(-13 / 4.4))


def test_settling_error_of_bit_3_after_15_ns():
    error = calibration.settling_error_pts(WEIGHTS, 4.4e-9, 1, 1)
    assert error == pytest.approx(8 * np.exp(-15 / 4.4))


def test_settling_error_takes_the_widest_phase():
    weights = np.array(WEIGHTS)
    weights[2] = [4.0, 4.0, 6.0, 4.0]
    assert calibration.settling_error_pts(weights, 4.4e-9, 2, 1) == pytest.approx(6 * np.exp(-13 / 4.4))
    weights[2] = [6.0, 4.0, 4.0, 4.0]
    assert calibration.settling_error_pts(weights, 4.4e-9, 2, 1) == pytest.approx(6 * np.exp(-13 / 4.4))


def test_settling_error_needs_a_time_constant():
    with pytest.raises(MeasureError):
        calibration.settling_error_pts(WEIGHTS, 0.0, 2, 1)
