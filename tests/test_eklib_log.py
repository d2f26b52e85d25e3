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
