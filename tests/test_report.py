import os

from measure import report

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def rows_by_name():
    cwd = os.getcwd()
    os.chdir(ROOT)
    try:
        text = report.table(os.path.join(CASES, "values.csv"))
    finally:
        os.chdir(cwd)
    return {line.split("|")[1].strip(): line for line in text.splitlines()[2:]}


def test_a_corner_below_the_limit_marks_the_row_missed():
    line = rows_by_name()["gain"]
    assert "| 9.5 |" in line and line.rstrip().endswith("| missed |")


def test_the_worst_sample_is_shown_whatever_the_order():
    line = rows_by_name()["image_rejection"]
    assert "26.5 (worst of 2)" in line and line.rstrip().endswith("| met |")


def test_a_row_without_values_is_not_counted_as_met():
    assert rows_by_name()["wake_up"].rstrip().endswith("| no figure |")
