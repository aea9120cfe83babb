import pytest

from oshen_tile.studies.common import StudyError, read_results


def test_results_are_read():
    log = "Circuit: bench\nRESULT wm1_level = 0.61\n  RESULT pa = 2.2e-10\n"
    assert read_results(log, ("wm1_level", "pa")) == {"wm1_level": pytest.approx(0.61), "pa": pytest.approx(2.2e-10)}


@pytest.mark.parametrize("line", ["RESULT pa = 2.2e-1O", "RESULT pa = 2.2e-10 3e-10", "RESULT pa = "])
def test_unreadable_result_fails(line):
    with pytest.raises(StudyError, match="unreadable result line"):
        read_results(f"RESULT q = 0.0\n{line}\n", ("q", "pa"))


def test_missing_result_fails():
    with pytest.raises(StudyError, match="the run printed no pa"):
        read_results("RESULT q = 0.0\n", ("q", "pa"))


def test_result_printed_twice_fails():
    with pytest.raises(StudyError, match="pa is printed twice"):
        read_results("RESULT q = 0.0\nRESULT pa = 1e-10\nRESULT pa = 2e-10\n", ("q", "pa"))


def test_none_reads_only_for_an_optional_name():
    assert read_results("RESULT q = none\nRESULT pa = 1e-10\n", ("q", "pa"), optional=("q",))["q"] is None
    with pytest.raises(StudyError, match="unreadable result line"):
        read_results("RESULT q = none\nRESULT pa = 1e-10\n", ("q", "pa"))


@pytest.mark.parametrize("text", ["nan", "inf", "-inf"])
def test_result_that_is_not_finite_fails(text):
    with pytest.raises(StudyError, match="q is not finite"):
        read_results(f"RESULT q = {text}\nRESULT pa = 1e-10\n", ("q", "pa"), optional=("q",))
