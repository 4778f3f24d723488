import os

from measure import report

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def rows_by_name(tmp_path=None, reverse=False):
    source = os.path.join(CASES, "values.csv")
    if reverse:
        lines = open(source).read().splitlines()
        source = str(tmp_path / "reversed.csv")
        with open(source, "w") as handle:
            handle.write("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    cwd = os.getcwd()
    os.chdir(ROOT)
    try:
        text = report.table(source)
    finally:
        os.chdir(cwd)
    return {line.split("|")[1].strip(): line for line in text.splitlines()[2:]}


def test_a_corner_below_the_limit_marks_the_row_missed():
    line = rows_by_name()["gain"]
    assert "| 9.5 |" in line and line.rstrip().endswith("| missed |")


def test_the_worst_sample_is_shown_in_either_order(tmp_path):
    for reverse in (False, True):
        line = rows_by_name(tmp_path, reverse)["image_rejection"]
        assert "26.5 (worst of 2)" in line and line.rstrip().endswith("| met |")


def test_a_two_sided_row_shows_the_sample_nearest_a_limit_in_either_order(tmp_path):
    for reverse in (False, True):
        line = rows_by_name(tmp_path, reverse)["model_agreement_mismatch"]
        assert "1.6 (worst of 3)" in line and line.rstrip().endswith("| met |")


def test_chain_figures_of_the_model_testbench_name_the_transistors():
    line = rows_by_name()["suppression_mismatch"]
    assert "24.5 (worst of 2)" in line and "| extracted core |" in line and "model" not in line


def test_a_row_without_values_is_not_counted_as_met():
    assert rows_by_name()["wake_up"].rstrip().endswith("| no figure |")


def test_rows_of_a_receiver_with_a_drawn_core_name_the_extracted_core():
    line = rows_by_name()["gain"]
    assert "| extracted core |" in line


def test_model_rows_name_the_model():
    line = rows_by_name()["model_agreement"]
    assert "| model (extracted core) |" in line and line.rstrip().endswith("| met |")


def test_the_datasheet_form_holds_the_same_cells():
    cwd = os.getcwd()
    os.chdir(ROOT)
    try:
        text = report.table(os.path.join(CASES, "values.csv"))
    finally:
        os.chdir(cwd)
    rst = report.rst_table(text)
    assert rst.startswith(".. list-table::")
    block = rst.split("   * - gain\n", 1)[1].split("   * - ", 1)[0]
    assert "     - 9.5\n" in block and block.rstrip().endswith("- missed")
