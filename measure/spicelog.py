"""Reading an ngspice batch log: a run that stopped, erred, or reached its operating point only
by the transient fallback (which leaves latches wherever they fell) is a failed run."""
import re
from pathlib import Path

FATAL = [
    (re.compile(r"timestep too small", re.I), "timestep too small"),
    (re.compile(r"simulation\(s\) aborted", re.I), "simulation aborted"),
    (re.compile(r"transient op", re.I), "operating point reached only by the transient fallback"),
    (re.compile(r"^\s*error\b", re.I), "ngspice error"),
    (re.compile(r"\berror:", re.I), "ngspice error"),
    (re.compile(r"no such vector", re.I), "a vector the bench needs is missing"),
    (re.compile(r"could not find a valid modelname", re.I), "a device size with no model"),
    (re.compile(r"unknown subckt", re.I), "a subcircuit is missing"),
    # a preset on a renamed node (flat extracted netlist): ngspice only warns
    (re.compile(r"IC on non-existent node", re.I), "an .ic names a node that does not exist"),
    (re.compile(r"Nodeset on non-existent node", re.I), "a .nodeset names a node that does not exist"),
]


class SpiceRunError(RuntimeError):
    """An ngspice run did not finish cleanly."""


def check_log(path, returncode=0):
    """Raise SpiceRunError naming the first problem in the log at `path`; return its text."""
    path = Path(path)
    if not path.is_file():
        raise SpiceRunError(f"{path}: no ngspice log")
    text = path.read_text(errors="replace")
    for line in text.splitlines():
        for pattern, what in FATAL:
            if pattern.search(line):
                raise SpiceRunError(f"{path}: {what}: {line.strip()}")
    if returncode != 0:
        raise SpiceRunError(f"{path}: ngspice exited with {returncode}")
    if not text.strip():
        raise SpiceRunError(f"{path}: empty ngspice log")
    return text
