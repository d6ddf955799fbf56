"""The self-test bench's failing-bit tables (tests/cases/bist/*.mem) from the model.

    build/venv/bin/python model/make_bist_tables.py SOURCE [OUTDIR]

SOURCE: a model bench run's output (its command.log, or a run folder holding exactly one),
or a file of typed-in inputs in the same 'name = value' form. One fixed-seed draw of the 16
columns' SA offsets and the 256 cells' read currents, SNM and write margins goes through the
model: a bit fails at a code when its column's offset exceeds its own split in the direction
of the read. The nominal table uses the inputs as they are; the others move one input (the SA
offset mean or the array cells' current scale) so that the first passing code is 5, 6, 7 or
none. Exits non-zero on a missing or garbled input or a table that misses its first pass.
"""
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import katmar_model as km  # noqa: E402

WORDS = 16
COLS = 16
SEED = 16
OUTDIR = ROOT / "tests" / "cases" / "bist"
NEVER = km.CODES


class Draw:
    """One part: per-column offsets and per-cell currents, SNM and WM as standard normals."""

    def __init__(self, seed=SEED):
        rng = np.random.default_rng(seed)
        self.z_offset = rng.standard_normal(COLS)
        self.z_current = rng.standard_normal((WORDS, COLS))
        self.z_snm = rng.standard_normal((WORDS, COLS))
        self.z_wm = rng.standard_normal((WORDS, COLS))


def splits(p, draw, code, scale=1.0):
    """Each bit's split at SAE and read current, [word, column]. `scale` multiplies the
    array cells' current and with it the whole split, SAE's part too, which the SA draws
    from the cell's split (the replica's delay stays)."""
    current = p.i_cell + p.i_cell_sigma * draw.z_current               # per cell
    return scale * km.dv(p, code, i_cell=current), scale * current


def fails(p, draw, code, scale=1.0):
    """(fail holding 0, fail holding 1), each [word, column] bool, at one code."""
    offset = p.offset_mean + p.offset_sigma * draw.z_offset            # per column
    split, current = splits(p, draw, code, scale)
    broken = ((p.snm_mean + p.snm_sigma * draw.z_snm < 0)
              | (p.wm_mean + p.wm_sigma * draw.z_wm < 0) | (current <= 0))
    return (offset[None, :] > split) | broken, (-offset[None, :] > split) | broken


def worst(p, draw, code, scale=1.0):
    """Largest (offset in the read's direction minus the bit's split) over the array, V."""
    offset = p.offset_mean + p.offset_sigma * draw.z_offset
    split, _ = splits(p, draw, code, scale)
    return float(np.max(np.abs(offset)[None, :] - split))


def first_pass(p, draw, scale=1.0):
    for c in range(km.CODES):
        f0, f1 = fails(p, draw, c, scale)
        if not (f0.any() or f1.any()):
            return c
    return NEVER


def rows(p, draw, scale=1.0):
    """128 words: code*16 + word; bits [31:16] fail holding 0, [15:0] fail holding 1."""
    out = []
    for c in range(km.CODES):
        f0, f1 = fails(p, draw, c, scale)
        for w in range(WORDS):
            m0 = sum(1 << b for b in range(COLS) if f0[w, b])
            m1 = sum(1 << b for b in range(COLS) if f1[w, b])
            out.append((m0 << 16) | m1)
    return out


def offset_root(p, draw, code):
    """Offset mean (V, > 0) at which the worst bit sits exactly at its split at `code`."""
    def g(mu):
        return worst(replace(p, offset_mean=mu), draw, code)
    hi = 2.0 * p.vdd
    if g(0.0) >= 0 or g(hi) <= 0:
        raise km.ModelError(f"no offset mean puts code {code} at its edge")
    return brentq(g, 0.0, hi, xtol=1e-9)


def scale_root(p, draw, code):
    """Array current scale (< 1) at which the worst bit sits exactly at its split at `code`."""
    def g(k):
        return worst(p, draw, code, scale=k)
    if g(1.0) >= 0 or g(1e-9) <= 0:
        raise km.ModelError(f"no current scale puts code {code} at its edge")
    return brentq(g, 1e-9, 1.0, xtol=1e-12)


def moved_offset(p, draw, target):
    """An offset mean midway between the edges of `target`'s first pass."""
    if target == NEVER:
        a, b = offset_root(p, draw, NEVER - 2), offset_root(p, draw, NEVER - 1)
        return b + 0.5 * (b - a)
    return 0.5 * (offset_root(p, draw, target - 1) + offset_root(p, draw, target))


def moved_scale(p, draw, target):
    """An array current scale midway (geometric) between the edges of `target`'s first pass."""
    if target == NEVER:
        a, b = scale_root(p, draw, NEVER - 2), scale_root(p, draw, NEVER - 1)
        return b * (b / a) ** 0.5
    return float(np.sqrt(scale_root(p, draw, target - 1) * scale_root(p, draw, target)))


# file, intended first pass, moved input
TABLES = [("nominal_tt.mem", 0, None), ("first5.mem", 5, "offset"),
          ("first6.mem", 6, "scale"), ("first7.mem", 7, "offset"),
          ("never.mem", NEVER, "scale")]


def source_text(path):
    """The text of a run's command.log (a file, or a folder holding exactly one)."""
    path = Path(path)
    if path.is_dir():
        logs = sorted(path.rglob("command.log"))
        if len(logs) != 1:
            raise km.ModelError(f"{path}: {len(logs)} command.log files, name one")
        path = logs[0]
    if not path.is_file():
        raise km.ModelError(f"{path}: no such file")
    return path, path.read_text(errors="replace")


def describe(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def make(source, outdir=OUTDIR, seed=SEED):
    """Write every table; return {file: (first pass, moved text)}."""
    path, text = source_text(source)
    p = km.params_from_text(text)
    notes = [line[1:].strip().replace(f"{ROOT}/", "") for line in text.splitlines()
             if line.startswith("# run:") or line.startswith("# typed in")]
    draw = Draw(seed)
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    done = {}
    for name, target, what in TABLES:
        q, scale, moved = p, 1.0, "none (the inputs as read)"
        if what == "offset":
            mu = moved_offset(p, draw, target)
            q = replace(p, offset_mean=mu)
            moved = (f"sa_offset_mean_mv = {mu * 1e3:.4f} "
                     f"(read: {p.offset_mean * 1e3:.4f})")
        elif what == "scale":
            scale = moved_scale(p, draw, target)
            moved = (f"array cell current and split scale = {scale:.6f} "
                     "(read: 1; the replica's unchanged)")
        got = first_pass(q, draw, scale)
        if got != target:
            raise km.ModelError(f"{name}: first pass {got}, intended {target}")
        want = "none" if target == NEVER else str(target)
        head = [f"// generated by model/make_bist_tables.py from {describe(path)}; do not edit",
                *(f"// {n}" for n in notes),
                f"// first passing code: {want}",
                f"// moved input: {moved}",
                f"// draw: seed {seed}; 16 column SA offsets, 256 cell currents, SNM and WM",
                "// line code*16 + word; [31:16] bits read wrong holding 0, [15:0] holding 1"]
        body = [f"{v:08x}" for v in rows(q, draw, scale)]
        (outdir / name).write_text("\n".join(head + body) + "\n")
        done[name] = (got, moved)
    return done


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit(__doc__)
    outdir = argv[2] if len(argv) == 3 else OUTDIR
    try:
        done = make(argv[1], outdir)
    except (km.ModelError, OSError) as exc:
        print(f"make_bist_tables: {exc}", file=sys.stderr)
        return 1
    for name, (got, moved) in done.items():
        print(f"{name}: first pass {'none' if got == NEVER else got}; moved {moved}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
