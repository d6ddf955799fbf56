"""The frame shared by the benches' post-processing scripts and measure's own command lines.

A script computes its figures from the files of one run folder and prints them as
'name = value' lines. On any error of the kinds it names it prints the error on stderr and no
figure at all, and exits non-zero, so that a figure is never a default or a partial answer.
"""
import os
import sys
from pathlib import Path


def emit(compute, errors, *args):
    """Print compute(*args), a list of (name, text) pairs or of plain lines, and return 0;
    on an exception of the classes in `errors`, print it and no figure and return 1."""
    try:
        lines = compute(*args)
    except errors as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line if isinstance(line, str) else f"{line[0]} = {line[1]}")
    return 0


def post_main(compute, errors, argv=None):
    """emit() for the run folder: $SIGNOFF_DIR, else the first argument; 2 when neither."""
    argv = sys.argv[1:] if argv is None else argv
    folder = os.environ.get("SIGNOFF_DIR") or (argv[0] if argv else None)
    if not folder:
        print("error: no run folder ($SIGNOFF_DIR or an argument)", file=sys.stderr)
        return 2
    return emit(compute, errors, Path(folder))
