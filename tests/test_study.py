# ============================================================================
# test_study.py    shared steps of the study scripts
# ============================================================================

import pytest

from nilwatt import NilwattError
from nilwatt.files import read_text
from nilwatt.study import paragraph, study_main


def test_paragraph_keeps_a_literal_on_one_line():
    literal = "``PYTHONPATH=src python3 design/linearity.py``"
    lines = paragraph("word " * 14, f"then {literal} made it", "in a few runs.")
    assert all(len(line) <= 79 for line in lines)
    assert any(literal in line for line in lines)
    assert lines[-1] == ""


def test_study_main_prints_the_lines(capsys):
    assert study_main("study.py", [], lambda: ["first", "second"]) == 0
    assert capsys.readouterr().out == "first\nsecond\n"


def test_study_main_refuses_arguments(capsys):
    assert study_main("study.py", ["--fast"], lambda: ["never"]) == 2
    captured = capsys.readouterr()
    assert "takes no arguments, not --fast" in captured.err and captured.out == ""


def test_study_main_fails_on_an_error(capsys):
    def broken():
        raise NilwattError("the sweep is missing")
    assert study_main("study.py", [], broken) == 1
    assert capsys.readouterr().err == "study.py: the sweep is missing\n"


def test_read_text_names_a_missing_file_with_the_given_class(tmp_path):
    class SweepError(NilwattError):
        pass

    with pytest.raises(SweepError, match="sweep.txt is missing"):
        read_text(tmp_path / "sweep.txt", SweepError)
    (tmp_path / "sweep.txt").write_text("0 1 2\n")
    assert read_text(tmp_path / "sweep.txt") == "0 1 2\n"
