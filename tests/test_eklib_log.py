# ------------------------------------------------------------------------------------------
# test_eklib_log.py: the benches' reading of an ngspice log (benches/eklib.py)
# ------------------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import eklib  # noqa: E402

# --- a singular matrix stands only when operating-point stepping right after it completes


def test_singular_then_completed_gmin_stepping_stands():
    following = ["", "Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"]
    assert eklib.op_stepping_completes(following)


def test_singular_then_completed_source_stepping_stands():
    following = ["Note: Starting source stepping", "Note: Source stepping completed"]
    assert eklib.op_stepping_completes(following)


def test_singular_with_failed_stepping_fails():
    following = ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
                 "Note: Starting true gmin stepping", "Note: True gmin stepping completed"]
    assert not eklib.op_stepping_completes(following)


def test_singular_in_the_transient_fails():
    following = ["Warning: singular matrix:  check node x", "doAnalyses: TRAN:  Timestep too small"]
    assert not eklib.op_stepping_completes(following)


def test_singular_at_the_end_of_the_log_fails():
    assert not eklib.op_stepping_completes([])


# --- one rule for every bench's log: error_line


def test_error_line_passes_a_singular_matrix_that_stepping_resolves():
    lines = ["Warning: singular matrix:  check node x", "", "Note: Starting dynamic gmin stepping",
             "Note: Dynamic gmin stepping completed"]
    assert not eklib.error_line(lines, 0)


def test_error_line_fails_a_singular_matrix_without_stepping():
    lines = ["Warning: singular matrix:  check node x", "doAnalyses: TRAN:  Timestep too small"]
    assert eklib.error_line(lines, 0)
    assert eklib.error_line(lines, 1)


def test_error_line_reads_no_error_as_none():
    assert not eklib.error_line(["No error found"], 0)
    assert not eklib.error_line(["Note: Simulation executed from .control section"], 0)
