# ============================================================================
# logic_cases.py    Width tables and expected codes for the logic bench
# ============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

from . import search

# Widths and offsets are kept on a grid of 1/1024 point, which doubles hold
# exactly, so the model's sums and the bench's integer sums agree at the
# 25% boundary.
UNITS_PER_POINT = 1024
SEED            = 20261221
RANDOM_CASES    = 48
PERIOD_PS       = 2000
RELEASE_PS      = -1000
CASES           = Path(__file__).resolve().parent.parent / "tests" / "cases" / "piestack_cal_cases.txt"


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def on_grid(values):
    return np.round(np.asarray(values, dtype=float) * UNITS_PER_POINT) / UNITS_PER_POINT


def falling(untrimmed, steps):
    """Widths that start at untrimmed and narrow by each step in turn."""
    return on_grid(untrimmed - np.concatenate(([0.0], np.cumsum(steps))))


def crossing_at(code, step=0.6, margin=0.1):
    """Widths whose last code above 25% is code, narrowing by step."""
    untrimmed = search.TARGET_PCT + margin + step * code
    return falling(untrimmed, np.full(search.CODES - 1, step))


def at_ends(code_0, code_15):
    """Widths from code_0 at code 0 to code_15 at code 15 in equal steps."""
    return on_grid(np.linspace(code_0, code_15, search.CODES))


def named_cases():
    cases = []

    def add(name, phases, offset=0.0, release=RELEASE_PS):
        cases.append((name, np.array(phases), float(on_grid(offset)), release))

    unit = 1.0 / UNITS_PER_POINT
    target = search.TARGET_PCT

    # Codes at the ends of the range
    add("all_one", [crossing_at(0, margin=0.1 + 0.1 * k) for k in range(4)])
    add("last_above_14", [crossing_at(14, step=0.4) for _ in range(4)])
    add("ends_mixed", [crossing_at(0), crossing_at(14, step=0.4),
                       crossing_at(0, margin=0.3), crossing_at(14, step=0.45)])
    add("ends_swapped", [crossing_at(14, step=0.4), crossing_at(0),
                         crossing_at(14, step=0.45), crossing_at(0, margin=0.3)])

    # Out of range on every phase or on one
    add("all_narrow", [falling(24.5 - k, np.full(15, 0.5)) for k in range(4)])
    add("all_wide", [falling(40.0 + k, np.full(15, 0.5)) for k in range(4)])
    add("narrow_phase_2", [crossing_at(5), crossing_at(9), falling(24.0, np.full(15, 0.5)),
                           crossing_at(2)])
    add("wide_phase_1", [crossing_at(5), falling(40.0, np.full(15, 0.5)), crossing_at(9),
                         crossing_at(2)])
    add("narrow_and_wide", [falling(40.0, np.full(15, 0.5)), crossing_at(7), crossing_at(7),
                            falling(24.0, np.full(15, 0.5))])

    # Phases close to 25% at code 0 and at code 15
    add("zero_one_unit_above", [at_ends(target + unit, 18.0 - k) for k in range(4)])
    add("zero_at_target", [at_ends(target, 18.0 - k) for k in range(4)])
    add("zero_one_unit_below", [at_ends(target - unit, 18.0 - k) for k in range(4)])
    add("zero_lifted_by_offset", [at_ends(24.5 + unit, 18.0) for _ in range(4)], offset=+0.5)
    add("zero_at_target_by_offset", [at_ends(24.5, 18.0) for _ in range(4)], offset=+0.5)
    add("fifteen_one_unit_above", [at_ends(32.0 + k, target + unit) for k in range(4)])
    add("fifteen_at_target", [at_ends(32.0 + k, target) for k in range(4)])
    add("fifteen_one_unit_below", [at_ends(32.0 + k, target - unit) for k in range(4)])
    add("fifteen_lowered_by_offset", [at_ends(32.0, 25.5) for _ in range(4)], offset=-0.5)
    add("zero_and_fifteen_close", [at_ends(target + unit, 18.0), at_ends(target - unit, 18.0),
                                   at_ends(32.0, target), at_ends(32.0, target + unit)])

    # Narrow at code 0 but wide again further down, followed as the model reads it
    later = np.concatenate(([24.9], np.full(7, 24.0), np.full(4, 26.0), np.full(4, 24.0)))
    add("narrow_zero_wide_later", [on_grid(later - 0.1 * k) for k in range(4)])

    # Equal widths on every phase
    for code in (3, 7, 10):
        add(f"equal_{code}", [crossing_at(code) for _ in range(4)])

    # A width exactly at 25%, with and without an offset that brings it there
    exact = falling(28.0, np.full(15, 0.5))
    add("exact_target", [exact for _ in range(4)])
    add("exact_with_offset", [falling(27.5, np.full(15, 0.5)) for _ in range(4)], offset=+0.5)
    add("one_unit_above", [crossing_at(k + 5, margin=unit) for k in range(4)])

    # Phases on both sides of 25% untrimmed
    add("both_sides", [crossing_at(0, step=0.3), falling(26.5, np.full(15, 0.3)),
                       falling(24.9, np.full(15, 0.3)), falling(31.0, np.full(15, 0.6))])

    # Offsets of both signs on one table
    shared = [crossing_at(k + 6) for k in range(4)]
    for offset in (-2.0, -0.75, +0.75, +2.0):
        label = f"offset_{'minus' if offset < 0 else 'plus'}_{abs(offset):g}".replace(".", "p")
        add(label, shared, offset=offset)

    # Reset released at several offsets from a rising edge of clk
    staggered = [crossing_at(k + 4) for k in range(4)]
    for release in (-1999, -1000, -500, -3, -1, 0, 1, 3, 500, 1999):
        label = f"release_{'minus' if release < 0 else 'plus'}_{abs(release)}ps"
        add(label, staggered, release=release)

    # A table that widens again, followed by the search as the model reads it
    add("not_monotonic", [on_grid(25.0 + np.resize([1.0, -1.0, 0.5, -0.5], 16) + 0.1 * k) for k in range(4)])
    return cases


def random_cases(rng, count):
    cases = []
    for index in range(count):
        phases = []
        for _ in range(search.PHASES):
            untrimmed = rng.uniform(24.5, 35.0)
            steps = rng.uniform(0.25, 1.2, search.CODES - 1)
            phases.append(falling(untrimmed, steps))
        offset = float(on_grid(rng.uniform(-2.0, 2.0)))
        release = int(rng.integers(-PERIOD_PS + 1, PERIOD_PS))
        cases.append((f"random_{index:02d}", np.array(phases), offset, release))
    return cases


def all_cases():
    rng = np.random.default_rng(SEED)
    return named_cases() + random_cases(rng, RANDOM_CASES)


# ---------------------------------------------------------------------------
# File
# ---------------------------------------------------------------------------

def units(value):
    return int(round(value * UNITS_PER_POINT))


def case_text():
    cases = all_cases()
    lines = [
        "# piestack_cal cases from python3 -m piestack.logic_cases, seed " + str(SEED),
        f"# widths and offsets in 1/{UNITS_PER_POINT} point of duty, 25% is {units(search.TARGET_PCT)}",
        "# line: name, reset release in ps from a rising edge of clk, offset,",
        "# widths of phase 0 codes 0 to 15, then phases 1 to 3, the four codes, cal_error",
        f"cycles {search.search_cycles()}",
    ]
    reached = set()
    errors = set()
    for name, widths, offset, release in cases:
        if not -PERIOD_PS < release < PERIOD_PS:
            raise ValueError(f"{name}: release {release} ps is not within a period of an edge")
        codes = search.expected_codes(widths, offset)
        error = search.cal_error(widths, offset)
        reached.update(codes)
        errors.add(error)
        fields = [name, str(release), str(units(offset))]
        fields += [str(units(width)) for width in widths.flatten()]
        fields += [str(code) for code in codes]
        fields.append(str(int(error)))
        lines.append(" ".join(fields))
    for code in (0, 1, 15):
        if code not in reached:
            raise ValueError(f"no case ends at code {code}")
    if errors != {False, True}:
        raise ValueError("the cases must hold searches with and without cal_error")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the logic bench's cases")
    parser.add_argument("--out", type=Path, default=CASES)
    parser.add_argument("--check", action="store_true", help="compare with the file instead of writing it")
    args = parser.parse_args(argv)

    text = case_text()
    if args.check:
        if not args.out.is_file() or args.out.read_text() != text:
            print(f"{args.out} differs from the model's cases", file=sys.stderr)
            return 1
        return 0
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
