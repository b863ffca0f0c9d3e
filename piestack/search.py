# ============================================================================
# search.py    Model of the start-up pulse-width search
# ============================================================================

import re
from pathlib import Path

import numpy as np

PHASES      = 4
CODES       = 16
BITS        = 4
TARGET_PCT  = 25.0
SYNC_STAGES = 2
RTL         = Path(__file__).resolve().parent.parent / "rtl" / "piestack_cal.sv"
CONSTANTS   = ("FIRST_SETTLE_CYCLES", "SELECT_WAIT_CYCLES")


# ---------------------------------------------------------------------------
# Codes
# ---------------------------------------------------------------------------

def reads_wider(width_pct, offset_pts):
    """Comparator decision: the sensed pulse is wider than 25%."""
    return width_pct + offset_pts > TARGET_PCT


def width_table(widths):
    table = np.asarray(widths, dtype=float)
    if table.shape != (PHASES, CODES):
        raise ValueError(f"widths must be {PHASES} phases by {CODES} codes, not {table.shape}")
    if not np.all(np.isfinite(table)):
        raise ValueError("widths hold a value that is not a finite number")
    return table


def phase_search(widths_of_phase, offset_pts):
    """Code that the search leaves on one phase, and whether it is out of range.

    A phase is out of range when it still reads wider at code 15, or when
    it reads narrower at every trial and at code 0. It keeps code 0 in the
    second case.
    """
    wide_at_zero = reads_wider(widths_of_phase[0], offset_pts)
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if reads_wider(widths_of_phase[trial], offset_pts):
            code = trial
    if code == CODES - 1:
        return code, True
    if code == 0 and not wide_at_zero:
        return 0, True
    return code + 1, False


def phase_code(widths_of_phase, offset_pts):
    """Code that the search leaves on one phase."""
    return phase_search(widths_of_phase, offset_pts)[0]


def phase_error(widths_of_phase, offset_pts):
    """True when one phase cannot reach 25% within its codes."""
    return phase_search(widths_of_phase, offset_pts)[1]


def checked(widths, offset_pts):
    table = width_table(widths)
    offset = float(offset_pts)
    if not np.isfinite(offset):
        raise ValueError("offset is not a finite number")
    return table, offset


def expected_codes(widths, offset_pts):
    """Four codes that piestack_cal must find.

    widths[phase][code] is the 50% width in percent, and offset_pts is the
    comparator's input offset in points of duty, positive when it reads a
    pulse wider.
    """
    table, offset = checked(widths, offset_pts)
    return [phase_code(table[phase], offset) for phase in range(PHASES)]


def cal_error(widths, offset_pts):
    """True when piestack_cal must raise cal_error and keep done low."""
    table, offset = checked(widths, offset_pts)
    return any(phase_error(table[phase], offset) for phase in range(PHASES))


# ---------------------------------------------------------------------------
# Timing
# ---------------------------------------------------------------------------

def rtl_constants(path=RTL):
    """Wait counts of the search, read from its SystemVerilog."""
    text = Path(path).read_text()
    values = {}
    for name in CONSTANTS:
        found = re.findall(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
        if len(found) != 1:
            raise ValueError(f"{path}: {name} is defined {len(found)} times")
        values[name] = int(found[0])
        if values[name] < 1:
            raise ValueError(f"{path}: {name} must be at least 1")
    return values


def cycles_for(first_settle, select_wait):
    """Rising clock edges from reset release to done for the given wait counts.

    Two edges pass the release through the synchroniser, and the next one
    strobes the code-0 comparison of phase 0. Every comparison fires one
    edge after its strobe and is read one edge later. The other code-0
    comparisons follow one every select_wait + 1 edges, the first of the
    16 trial comparisons waits first_settle edges after the last code-0
    comparison fires, the other 15 follow one every select_wait + 1, and
    done rises as the last decision is read.
    """
    if first_settle < 1 or select_wait < 1:
        raise ValueError("wait counts must be at least one cycle")
    if first_settle < select_wait:
        raise ValueError("the first settle must be at least the select wait")
    decisions = PHASES * BITS
    zero_round = 1 + (PHASES - 1) * (select_wait + 1) + 1
    trials = first_settle + (decisions - 1) * (select_wait + 1) + 1
    return SYNC_STAGES + zero_round + trials + 1


def search_cycles(path=RTL):
    """Rising clock edges from reset release to done, from the RTL's constants."""
    constants = rtl_constants(path)
    return cycles_for(constants["FIRST_SETTLE_CYCLES"], constants["SELECT_WAIT_CYCLES"])


def cal_time_s(f_cal, path=RTL):
    """Time from reset release to done at calibration clock f_cal."""
    frequency = float(f_cal)
    if not np.isfinite(frequency) or frequency <= 0:
        raise ValueError(f"calibration clock must be a positive frequency, not {f_cal!r}")
    return search_cycles(path) / frequency
