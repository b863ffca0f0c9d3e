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


def phase_code(widths_of_phase, offset_pts):
    """Code that the search leaves on one phase."""
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if reads_wider(widths_of_phase[trial], offset_pts):
            code = trial
    return min(code + 1, CODES - 1)


def expected_codes(widths, offset_pts):
    """Four codes that piestack_cal must find.

    widths[phase][code] is the 50% width in percent, and offset_pts is the
    comparator's input offset in points of duty, positive when it reads a
    pulse wider.
    """
    table = width_table(widths)
    offset = float(offset_pts)
    if not np.isfinite(offset):
        raise ValueError("offset is not a finite number")
    return [phase_code(table[phase], offset) for phase in range(PHASES)]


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

    One edge sets the first trial bits, the first decision waits for the
    first settle and every later one for the select wait, each decision
    takes one more edge to fire, and a last edge raises done.
    """
    if first_settle < 1 or select_wait < 1:
        raise ValueError("wait counts must be at least one cycle")
    decisions = PHASES * BITS
    return 1 + (first_settle + 1) + (decisions - 1) * (select_wait + 1) + 1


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
