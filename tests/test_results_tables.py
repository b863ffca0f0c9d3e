# ============================================================================
# test_results_tables.py    Results tables from small written run folders
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "results_tables", Path(__file__).parents[1] / "tools" / "results_tables.py")
results_tables = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results_tables)

CONFIG = """\
kind = "models"

[[spec]]
name   = "gain"
about  = "Voltage gain per path"
figure = "mixer.gain_db"
min    = 3.0
unit   = "dB"

[[spec]]
name   = "power"
about  = "Supply power"
figure = "mixer.power_mw"
max    = 12.0
unit   = "mW"

[[spec]]
name    = "trim_untrimmed"
about   = "Untrimmed pulse-width error, worst phase, printed"
figure  = "trim.untrimmed_error_pts"
unit    = "points"
stretch = true
samples = 3
"""

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"

SIGNOFF_TABLE = HEADER + """\
| Voltage gain per path | at least 3 | 4.1512 | dB | fast_hot flo=1.5e9 | 4.1512 | 5.02 | met on the schematic |
| Supply power | at most 12 | 8.9812 | mW | tt flo=1.5e9 | 8.9812 | 8.9812 | met on the schematic |
| Untrimmed pulse-width error, worst phase, printed | no limit | 5.88 | points | slow_cold flo=1.5e9 sample 1 | 5.88 | 7.93 | measured on the schematic (stretch) |
"""

SIGNOFF_VALUES = """\
row,where,value,unit,netlist
gain,fast_hot flo=1.5e9,4.1512,dB,extracted
power,tt flo=1.5e9,8.9812,mW,extracted
trim_untrimmed,slow_cold flo=1.5e9 sample 1,5.88,points,extracted
trim_untrimmed,slow_cold flo=1.5e9 sample 2,7.93,points,extracted
trim_untrimmed,slow_cold flo=1.5e9 sample 3,6.41,points,extracted
"""

POWER_TABLE = HEADER + """\
| Voltage gain per path | at least 3 | 4.36 | dB | tt flo=1.5e9 | 4.36 | 4.36 | met on the schematic |
| Supply power | at most 12 | 10.0412 | mW | tt flo=1.5e9 | 10.0412 | 10.0412 | met on the schematic |
"""


@pytest.fixture
def run(tmp_path):
    config = tmp_path / "piestack.toml"
    config.write_text(CONFIG)
    signoff = tmp_path / "signoff"
    signoff.mkdir()
    (signoff / "table.md").write_text(SIGNOFF_TABLE)
    (signoff / "values.csv").write_text(SIGNOFF_VALUES)
    power = tmp_path / "power"
    power.mkdir()
    (power / "table.md").write_text(POWER_TABLE)
    return config, signoff, power


def summarised(run):
    """Rows of the written run folders by name, and the merged power figure."""
    config, signoff, power = run
    rows, merged = results_tables.summary([config], [signoff], power)
    return {row[0]: row for row in rows}, merged


def test_row_without_limit_takes_its_largest_figure_and_place(run):
    row = summarised(run)[0]["trim_untrimmed"]
    assert row[3] == "7.93"
    assert row[5] == "slow_cold, 1.5 GHz, sample 2"


def test_rows_with_a_limit_keep_their_worst_figure(run):
    row = summarised(run)[0]["gain"]
    assert row[3] == "4.15"
    assert row[6] == results_tables.MERGED


def test_power_row_comes_from_the_drawn_extraction(run):
    rows, merged = summarised(run)
    row = rows["power"]
    assert row[3] == "10.04"
    assert row[5] == "tt, 1.5 GHz"
    assert row[6] == results_tables.DRAWN
    assert merged == "8.98"
    words = results_tables.introduction("run A", "run B", merged)
    assert "run B" in words and "8.98 mW" in words


def test_power_folder_without_a_power_row_fails(run):
    config, signoff, power = run
    (power / "table.md").write_text(HEADER)
    with pytest.raises(SystemExit):
        results_tables.summary([config], [signoff], power)


def test_row_without_limit_and_without_values_fails(run):
    config, signoff, power = run
    (signoff / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(SystemExit):
        results_tables.summary([config], [signoff], power)


def test_blocks_replace_only_the_marked_text(run, tmp_path):
    config, signoff, power = run
    rows, merged = results_tables.summary([config], [signoff], power)
    readme = tmp_path / "README.md"
    readme.write_text(f"head\n<!-- {results_tables.BEGIN} -->\nformer block\n<!-- {results_tables.END} -->\ntail\n")
    results_tables.replace_block(readme, results_tables.BEGIN, results_tables.END,
                                 results_tables.markdown(rows, "run A", "run B", merged))
    text = readme.read_text()
    assert text.startswith("head\n") and text.endswith("tail\n")
    assert "former block" not in text
    assert "| trim_untrimmed | no limit | 7.93 | points | slow_cold, 1.5 GHz, sample 2 |" in text
