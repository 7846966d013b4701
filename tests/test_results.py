# ------------------------------------------------------------------------------
# test_results.py: results table from sign-off values
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from epiq import results

CASES = Path(__file__).resolve().parent / "cases"
DUTY = {"min": 40, "max": 60, "unit": "%", "stretch": False}
RNEG = {"min": 200, "max": None, "unit": "kohm", "stretch": False}


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_figure_nearest_either_limit(order):
    figures = [("tt", 49.0, "extracted"), ("ss_cold", 57.5, "extracted"), ("ff_hot", 41.0, "extracted")][::order]
    assert results.worst(figures, DUTY) == ("ff_hot", 41.0, "extracted", pytest.approx(1.0))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_lone_minimum_is_the_smallest(order):
    figures = [("tt", 320.0, "extracted"), ("ss_hot", 290.0, "extracted")][::order]
    assert results.worst(figures, RNEG)[:2] == ("ss_hot", 290.0)


def test_a_missed_figure_has_a_negative_margin():
    assert results.margin(63.0, DUTY) == pytest.approx(-3.0)
    assert results.margin(180.0, RNEG) == pytest.approx(-20.0)


def test_table_puts_both_runs_side_by_side(tmp_path):
    extracted = results.values(write_values(tmp_path / "e.csv", ["rneg,tt,310,kohm,extracted",
                                                                 "rneg,ss_hot,280,kohm,extracted"]))
    schematic = results.values(write_values(tmp_path / "s.csv", ["rneg,tt,320,kohm,schematic"]))
    lines = results.table({"rneg": RNEG, "duty": DUTY}, extracted, schematic)
    assert lines[2] == "| rneg | >= 200 | kohm | 280 (ss_hot) | 80 | 320 (tt) | 120 |"
    assert lines[3].startswith("| duty | 40 to 60 | % | none |")


def test_locked_limits_are_read():
    rows = results.limits()
    assert rows["rneg"]["min"] == 200 and rows["idd"]["max"] == 750 and rows["jitter"]["stretch"]


@pytest.mark.parametrize("case, words", [("values_garbled.csv", "no number"), ("empty.txt", "not a values file"),
                                         ("missing.csv", "no such file")])
def test_bad_values_files_fail(case, words):
    with pytest.raises(results.ResultsError, match=words):
        results.values(CASES / case)
