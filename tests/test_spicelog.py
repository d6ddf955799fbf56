"""measure/spicelog.py on ngspice logs in tests/cases/."""
from pathlib import Path

import pytest

from measure.spicelog import SpiceRunError, check_log

CASES = Path(__file__).resolve().parent / "cases"


def test_clean_log_passes():
    text = check_log(CASES / "ngspice_clean_tran.log")
    assert "tran_points = 59" in text


def test_ic_on_missing_node_fails():
    # ngspice 45 ignores such an .ic, warns and exits 0
    with pytest.raises(SpiceRunError, match="does not exist"):
        check_log(CASES / "ngspice_ic_nonexistent_node.log", 0)


def test_nodeset_on_missing_node_fails():
    with pytest.raises(SpiceRunError, match="nodeset names a node"):
        check_log(CASES / "ngspice_nodeset_nonexistent_node.log", 0)


@pytest.mark.parametrize("line", ["Error: no such vector v(q15)",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
                                  "Note: Starting true gmin stepping ... transient op"])
def test_fatal_lines_fail(tmp_path, line):
    log = tmp_path / "run.log"
    log.write_text((CASES / "ngspice_clean_tran.log").read_text() + line + "\n")
    with pytest.raises(SpiceRunError):
        check_log(log)


def test_missing_empty_or_nonzero_exit_fails(tmp_path):
    with pytest.raises(SpiceRunError, match="no ngspice log"):
        check_log(tmp_path / "absent.log")
    empty = tmp_path / "empty.log"
    empty.write_text("\n")
    with pytest.raises(SpiceRunError, match="empty"):
        check_log(empty)
    with pytest.raises(SpiceRunError, match="exited with 1"):
        check_log(CASES / "ngspice_clean_tran.log", 1)
