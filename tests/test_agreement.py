# ============================================================================
# test_agreement.py    Known answers of the agreement bench's figures
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from piestack import agreement
from piestack.wavefile import MeasureError, read_table

FLO = 1.5e9
VDD = 1.2
STOP = agreement.SETTLE + agreement.WINDOW + agreement.MARGIN
STEP = 2e-12


# ---------------------------------------------------------------------------
# Synthetic tone run
# ---------------------------------------------------------------------------

def lo_wave(times, phase, end_pts, edge=10e-12):
    """Pulse train of one phase, rising at its slot start and falling end_pts after it."""
    period = 1 / FLO
    rise = phase * period / 4
    fall = rise + end_pts / 100 * period
    corners_t, corners_v = [], []
    for cycle in range(-1, int(times[-1] / period) + 2):
        start, end = rise + cycle * period, fall + cycle * period
        corners_t += [start - edge / 2, start + edge / 2, end - edge / 2, end + edge / 2]
        corners_v += [0.0, VDD, VDD, 0.0]
    return np.interp(times, corners_t, corners_v)


def tone_table(amplitude=40e-3, tau=5e-9, ends=(25.0, 25.0, 25.0, 25.0), lo_order=(0, 1, 2, 3),
               quad_ratio=1.0):
    times = np.arange(0, STOP + STEP / 2, STEP)
    level = amplitude * (1 - np.exp(-times / tau))
    angle = 2 * np.pi * agreement.OFFSET * times
    in_phase, quad = level * np.cos(angle), quad_ratio * level * np.sin(angle)
    table = {"time": times, "v(bb0)": in_phase, "v(bb1)": quad, "v(bb2)": -in_phase,
             "v(bb3)": -quad, "v(vth)": np.full_like(times, VDD / 2)}
    for phase in range(4):
        table[f"v(xdut.lo{lo_order[phase]})"] = lo_wave(times, lo_order[phase], ends[phase])
    return table


# ---------------------------------------------------------------------------
# Gain, bandwidth, clearance and widths
# ---------------------------------------------------------------------------

def test_gain_of_a_known_rise():
    figures = agreement.tone_figures(tone_table(amplitude=2 * agreement.EMF), FLO, VDD)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(2), abs=0.01)
    figures = agreement.tone_figures(tone_table(amplitude=agreement.EMF / 2), FLO, VDD)
    assert figures["gain_db"] == pytest.approx(-20 * np.log10(2), abs=0.01)


def test_gain_of_unequal_channels_is_their_mean():
    # I at 1.2 and Q at 0.8 of 2 EMF: the envelope of the window, where I
    # dominates, would read about 1.14, and the mean over the cycle is 1.0
    figures = agreement.tone_figures(tone_table(amplitude=2.4 * agreement.EMF, quad_ratio=2 / 3),
                                     FLO, VDD)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(2.0), abs=0.02)
    assert figures["image_db"] == pytest.approx(20 * np.log10(0.2), abs=0.2)


@pytest.mark.parametrize("tau", [5e-9, 8e-9, 12e-9])
def test_bandwidth_of_a_known_rise(tau):
    figures = agreement.tone_figures(tone_table(tau=tau), FLO, VDD)
    assert figures["bw_mhz"] == pytest.approx(1 / (2 * np.pi * tau) / 1e6, rel=0.02)


def test_clearance_is_the_worst_overlap_in_either_order():
    ends = (25.4, 24.0, 25.9, 24.8)
    figures = agreement.tone_figures(tone_table(ends=ends), FLO, VDD)
    assert figures["clearance_pts"] == pytest.approx(-0.9, abs=0.02)
    assert figures["widths_pct"] == pytest.approx(list(ends), abs=0.02)
    reversed_ends = tuple(reversed(ends))
    figures = agreement.tone_figures(tone_table(ends=reversed_ends), FLO, VDD)
    assert figures["clearance_pts"] == pytest.approx(-0.9, abs=0.02)
    assert figures["widths_pct"] == pytest.approx(list(reversed_ends), abs=0.02)


def test_all_gaps_give_a_positive_clearance():
    figures = agreement.tone_figures(tone_table(ends=(24.5, 24.0, 24.7, 24.2)), FLO, VDD)
    assert figures["clearance_pts"] == pytest.approx(0.3, abs=0.02)


def test_gain_error_is_absolute_in_both_orders():
    assert agreement.gain_error_db(4.6, 4.1) == pytest.approx(0.5)
    assert agreement.gain_error_db(4.1, 4.6) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        agreement.gain_error_db(np.nan, 4.1)
    with pytest.raises(MeasureError):
        agreement.gain_error_db(4.6, np.inf)


# ---------------------------------------------------------------------------
# Deck and mode
# ---------------------------------------------------------------------------

def test_tone_deck_holds_codes_and_tones():
    body = agreement.tone_body(Path("/root"), "tone", [11, 10, 11, 10], [(0.02, 1e6)], STOP)
    for line in (".param code0 = 11", ".param code3 = 10", ".param emf1 = 0.02",
                 ".param offset1 = 1000000", ".param emf2 = 0", "wrdata tone.dat"):
        assert line in body
    with pytest.raises(MeasureError):
        agreement.tone_body(Path("/root"), "tone", [0] * 4, [(0.02, 1e6)] * 3, STOP)


def test_unknown_option_is_refused():
    with pytest.raises(SystemExit) as refused:
        agreement.main(["--two-tones"])
    assert refused.value.code != 0


def test_run_without_its_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert agreement.main([]) == 1
    assert agreement.main(["--two-tone"]) == 1


# ---------------------------------------------------------------------------
# Missing or garbled input
# ---------------------------------------------------------------------------

def test_missing_column_fails():
    table = tone_table()
    del table["v(vth)"]
    with pytest.raises(MeasureError):
        agreement.tone_figures(table, FLO, VDD)


def test_short_record_fails():
    table = {name: values[: len(values) // 2] for name, values in tone_table().items()}
    with pytest.raises(MeasureError):
        agreement.tone_figures(table, FLO, VDD)


def test_garbled_or_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "tone.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" time v(bb0)\n 0 0\n 1e-12 nan\n 2e-12 x\n")
    with pytest.raises(MeasureError):
        read_table(garbled)


def test_no_lo_pulses_fails():
    table = tone_table()
    table["v(xdut.lo2)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        agreement.tone_figures(table, FLO, VDD)
