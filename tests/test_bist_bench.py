"""benches/bist_bench.py: the figure lines of the Icarus logs and the failing-bit tables."""
from pathlib import Path

import pytest

import bist_bench as bb

CASES = Path(__file__).resolve().parent / "cases"


def test_clean_logs():
    assert bb.parse_figure((CASES / "bist_bench_clean.log").read_text(), "failures") == 0
    assert bb.parse_figure((CASES / "bist_reset_clean.log").read_text(), "unknown_after_reset") == 0


def test_failing_log_gives_its_count():
    # the March-order fault: four mismatches in one coupling case
    assert bb.parse_figure((CASES / "bist_bench_march_order.log").read_text(), "failures") == 4


def test_figure_names_not_confused():
    text = (CASES / "bist_bench_clean.log").read_text()
    with pytest.raises(bb.BenchError, match="0 lines"):
        bb.parse_figure(text, "unknown_after_reset")


@pytest.mark.parametrize("line", ["failures = O", "failures = ", "failures = -1", "failures = 1.5",
                                  "failures=0"])
def test_garbled_figure_fails(line):
    text = (CASES / "bist_bench_clean.log").read_text().replace("failures = 0", line)
    with pytest.raises(bb.BenchError):
        bb.parse_figure(text, "failures")


def test_two_figure_lines_fail():
    text = (CASES / "bist_bench_clean.log").read_text()
    with pytest.raises(bb.BenchError, match="2 lines"):
        bb.parse_figure(text + "failures = 0\n", "failures")


def test_missing_figure_fails():
    text = (CASES / "bist_bench_clean.log").read_text()
    cut = "\n".join(line for line in text.splitlines() if not line.startswith("failures"))
    with pytest.raises(bb.BenchError, match="0 lines"):
        bb.parse_figure(cut, "failures")
    with pytest.raises(bb.BenchError):
        bb.parse_figure("", "failures")


def test_simulator_error_voids_log():
    # tables not found: Icarus says ERROR and the bench still prints a count
    text = (CASES / "bist_bench_no_table.log").read_text()
    with pytest.raises(bb.BenchError, match="Unable to open"):
        bb.parse_figure(text, "failures")


def test_table_read(tmp_path):
    table = tmp_path / "t.mem"
    table.write_text("// head\n" + "".join(f"{i:08x}\n" for i in range(128)))
    words = bb.check_table(table)
    assert len(words) == 128 and words[0] == 0 and words[127] == 127


@pytest.mark.parametrize("body", ["".join("00000000\n" for _ in range(127)),
                                  "".join("00000000\n" for _ in range(129)),
                                  "0000000\n" + "".join("00000000\n" for _ in range(127)),
                                  "0000000g\n" + "".join("00000000\n" for _ in range(127))])
def test_bad_table_fails(tmp_path, body):
    table = tmp_path / "t.mem"
    table.write_text("// head\n" + body)
    with pytest.raises(bb.BenchError):
        bb.check_table(table)


def test_missing_table_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(bb.BenchError, match="missing"):
        bb.check_table(tmp_path / "absent.mem")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bb.main(["--tables", str(tmp_path)]) != 0
    assert "table missing" in capsys.readouterr().err
