# ============================================================================
# test_corner_table.py  datasheet corner table
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import corner_table  # noqa: E402


@pytest.mark.parametrize("values", [[1.0, 3.0], [3.0, 1.0]])
def test_worst_of_a_minimum_is_the_least(values):
    assert corner_table.worst(values, {"min": 0.5}) == 1.0


@pytest.mark.parametrize("values", [[1.0, 3.0], [3.0, 1.0]])
def test_worst_of_a_maximum_is_the_greatest(values):
    assert corner_table.worst(values, {"max": 5.0}) == 3.0


@pytest.mark.parametrize("values", [[-13.9, 16.5], [16.5, -13.9]])
def test_worst_of_a_window_is_farthest_from_its_middle(values):
    assert corner_table.worst(values, {"min": -25.0, "max": 25.0}) == 16.5


def test_values_group_by_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "swing,tt temp=-40,0.8,Vppd,schematic\n"
                    "swing,tt temp=105,0.7,Vppd,schematic\n"
                    "swing,ss_hot,0.65,Vppd,schematic\n"
                    'offset,"tt, 3sigma of 16 samples",16.5,mV,schematic\n')
    values = corner_table.read_values(path)
    assert values["swing"] == {"tt": [0.8, 0.7], "ss_hot": [0.65]}
    assert values["offset"] == {"tt": [16.5]}


@pytest.mark.parametrize("text", ["", "row,where\nswing,tt\n", "row,where,value\nswing,nokit_corner,1\n",
                                  "row,where,value\nswing,tt,abc\n"])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        corner_table.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(OSError):
        corner_table.read_values(tmp_path / "none.csv")
