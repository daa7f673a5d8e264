import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("datasheet_table", ROOT / "scripts" / "datasheet_table.py")
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)

OFFSET = {"name": "offset_after_cal", "max": 1.0}
MARGIN = {"name": "ota1_pm", "min": 55}


def test_worst_sample_in_either_order():
    values = table.read_values(CASES / "datasheet_values.csv")
    assert table.worst(OFFSET, values["offset_after_cal"]["tt"]) == 0.9
    assert table.worst(OFFSET, values["offset_after_cal"]["ss_cold"]) == 0.9
    assert table.worst(MARGIN, [70, 50]) == 50
    assert table.worst(MARGIN, [50, 70]) == 50


def test_margin_is_negative_where_a_row_is_missed():
    assert table.cell(MARGIN, [50.0]) == "50 (-5)"
    assert table.cell(MARGIN, [70.0]) == "70 (+15)"
    assert table.cell(OFFSET, [0.9]) == "0.9 (+0.1)"


def test_missing_or_garbled_values_fail():
    with pytest.raises(table.TableError):
        table.read_values(CASES / "no_such_values.csv")
    with pytest.raises(table.TableError):
        table.read_values(CASES / "datasheet_values_garbled.csv")
