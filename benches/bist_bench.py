#!/usr/bin/env python3
"""The self-test controller's Icarus benches: the March C- bench and the reset test.

    build/venv/bin/python benches/bist_bench.py [--tables DIR]

Prints failures = N and unknown_after_reset = N. Works in $SIGNOFF_DIR (else build/bist).
Exits non-zero on a compile error, a missing or malformed table, a time-out, a simulator
warning or error, or a figure line that is missing or unparsed.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
IVERILOG = "/usr/local/bin/iverilog"
VVP = "/usr/local/bin/vvp"
RTL = ["rtl/katmar_bist.sv"]
MODEL = ["tb/katmar_mem_model.sv"]
BENCHES = {
    "failures": ("tb_katmar_bist", ["tb/tb_katmar_bist.sv"]),
    "unknown_after_reset": ("tb_katmar_bist_reset", ["tb/tb_katmar_bist_reset.sv"]),
}
TABLES = ["nominal_tt.mem", "first5.mem", "first6.mem", "first7.mem", "never.mem"]
TABLE_WORDS = 8 * 16          # code * 16 + word
TIMEOUT_S = 300               # a guard only: each bench stops itself after a bounded cycle count


class BenchError(RuntimeError):
    """A bench could not produce its figure."""


def check_table(path):
    """A failing-bit table: // comments, then 128 lines of 8 hex digits."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"table missing: {path}")
    words = []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("//"):
            continue
        if not re.fullmatch(r"[0-9a-fA-F]{8}", text):
            raise BenchError(f"{path}:{n}: not 8 hex digits: {text!r}")
        words.append(int(text, 16))
    if len(words) != TABLE_WORDS:
        raise BenchError(f"{path}: {len(words)} data lines, expected {TABLE_WORDS}")
    return words


def parse_figure(text, name):
    """The one 'NAME = N' line of a bench log; a simulator warning or error voids the log."""
    values = []
    for line in text.splitlines():
        if re.search(r"\b(ERROR|WARNING|error|warning|sorry)\b", line):
            raise BenchError(f"simulator message: {line.strip()}")
        if line.startswith(name):
            m = re.fullmatch(rf"{re.escape(name)} = (\d+)", line.strip())
            if not m:
                raise BenchError(f"unparsed figure line: {line.strip()!r}")
            values.append(int(m.group(1)))
    if len(values) != 1:
        raise BenchError(f"{len(values)} lines '{name} = N' in the log, expected 1")
    return values[0]


def run(cmd, log, timeout):
    try:
        res = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise BenchError(f"time-out after {timeout} s: {' '.join(cmd)}") from exc
    text = res.stdout + res.stderr
    log.write_text(text)
    if res.returncode != 0:
        raise BenchError(f"exit {res.returncode}: {' '.join(cmd)} (log {log})")
    return text


def run_bench(figure, top, files, work, tables):
    vvp = work / f"{top}.vvp"
    run([IVERILOG, "-g2012", "-Wall", "-Wno-timescale", "-o", str(vvp), "-s", top,
         *RTL, *MODEL, *files], work / f"{top}.compile.log", 120)
    text = run([VVP, "-n", str(vvp), f"+tables={tables}"], work / f"{top}.log", TIMEOUT_S)
    for line in text.splitlines():
        if line.startswith(("case ", "FAIL", "reset test", "note")):
            print(line)
    return parse_figure(text, figure)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--tables", default="tests/cases/bist",
                    help="folder of the model's failing-bit tables (relative to the project)")
    args = ap.parse_args(argv)
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "bist")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    tables = (ROOT / args.tables).resolve()
    try:
        for name in TABLES:
            check_table(tables / name)
        figures = {fig: run_bench(fig, top, files, work, tables)
                   for fig, (top, files) in BENCHES.items()}
    except BenchError as exc:
        print(f"bist_bench: {exc}", file=sys.stderr)
        return 1
    for fig, value in figures.items():
        print(f"{fig} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
