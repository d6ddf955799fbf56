"""Static noise margin of a bit cell from its four half-cell transfer curves.

The ST-1 half-cell is hysteretic: its feedback NMOS follows its own output, so the curve that
a half traces depends on the state it starts from. Each half is therefore swept twice, with
its input rising (its output starts high) and falling (its output starts low). A lobe of the
butterfly protects one stored state, and is built from the branches of that state:

  lobe_l, state Q = 1 / QB = 0: the left half (input QB, output Q) swept up, together with
          the right half (input Q, output QB) swept down;
  lobe_r, state Q = 0 / QB = 1: the right half swept up, together with the left half swept
          down.

For one lobe, call "hi" the half whose output is 1 in that state and "lo" the other one.
In the plane x = input of hi = output of lo, y = output of hi = input of lo, the hi curve
bounds the lobe from above and the lo curve (mirrored) from below, and the lobe sits at the
top left. Both are non-increasing curves. In the coordinates rotated by 45 degrees,
u = (x - y)/sqrt(2), v = (x + y)/sqrt(2), each curve is a function v(u), and the largest
axis-parallel square between them has its diagonal along v: its side is
max over the lobe of (v_hi(u) - v_lo(u)) / sqrt(2). The lobe is the stretch of u where
v_hi > v_lo that ends at a crossing of the two curves (the metastable point). The read SNM
is the smaller of the two lobes.

Anything that does not give a bistable butterfly raises ButterflyError: a missing, empty or
garbled curve file, a sweep in the wrong direction, a curve that does not rise and fall
across the supply, or curves that never cross.
"""

import math
import sys
from pathlib import Path

import numpy as np

from measure.post import emit


class ButterflyError(Exception):
    """The curves do not give a noise margin."""


SQRT2 = math.sqrt(2.0)
GRID = 4001  # points of the common u grid of one lobe


def read_vtc(path):
    """(input, output) of one sweep from a whitespace table.

    The file is what ngspice's wrdata writes with wr_vecnames and wr_singlescale set: a header
    line of names, then rows of numbers. The last two columns are the forced input node and
    the output node; a first column (the sweep variable) is ignored.
    """
    path = Path(path)
    if not path.is_file():
        raise ButterflyError(f"{path}: no such file")
    rows, width = [], None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            if rows or number > 1:
                raise ButterflyError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
            continue  # the header line
        width = width or len(values)
        if len(values) < 2 or len(values) != width:
            raise ButterflyError(f"{path}:{number}: {len(values)} columns, expected {max(width, 2)}")
        if not all(map(math.isfinite, values)):
            raise ButterflyError(f"{path}:{number}: a value is not finite")
        rows.append(values[-2:])
    if len(rows) < 10:
        raise ButterflyError(f"{path}: {len(rows)} rows, too few for a transfer curve")
    table = np.array(rows)
    return table[:, 0], table[:, 1]


def _check_branch(name, vin, vout, rising):
    """A half-cell sweep that runs in the stated direction and flips its output."""
    vin, vout = np.asarray(vin, float), np.asarray(vout, float)
    if vin.shape != vout.shape or vin.ndim != 1 or len(vin) < 10:
        raise ButterflyError(f"{name}: input and output must be equal 1-D arrays of 10 or more points")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise ButterflyError(f"{name}: a value is not finite")
    span = vin.max() - vin.min()
    if span <= 0:
        raise ButterflyError(f"{name}: the input does not move")
    if (vin[-1] > vin[0]) != rising:
        raise ButterflyError(f"{name}: swept {'down' if rising else 'up'}, expected {'up' if rising else 'down'}")
    low, high = vout[np.argmax(vin)], vout[np.argmin(vin)]
    if not (high - low > 0.5 * span):
        raise ButterflyError(f"{name}: the output does not flip across the sweep (high {high:.4g}, low {low:.4g})")
    return vin, vout


def _rotated(x, y):
    """The curve as v(u), sorted by u; a non-increasing curve has u strictly rising along it."""
    u, v = (x - y) / SQRT2, (x + y) / SQRT2
    order = np.argsort(u, kind="stable")
    u, v = u[order], v[order]
    keep = np.concatenate(([True], np.diff(u) > 0))
    return u[keep], v[keep]


def lobe(hi, lo, name="lobe"):
    """Side of the largest square of one lobe, in the units of the curves.

    hi = (vin, vout) of the half whose output is 1 in this state, swept up (input rising);
    lo = (vin, vout) of the half whose output is 0 in this state, swept down (input falling).
    """
    hi_in, hi_out = _check_branch(f"{name}: hi half", *hi, rising=True)
    lo_in, lo_out = _check_branch(f"{name}: lo half", *lo, rising=False)
    u_hi, v_hi = _rotated(hi_in, hi_out)
    u_lo, v_lo = _rotated(lo_out, lo_in)  # mirrored: x = output of lo, y = its input
    start, stop = max(u_hi[0], u_lo[0]), min(u_hi[-1], u_lo[-1])
    if not stop > start:
        raise ButterflyError(f"{name}: the two curves have no common range")
    u = np.union1d(np.linspace(start, stop, GRID), np.concatenate((u_hi, u_lo)))
    u = u[(u >= start) & (u <= stop)]
    gap = np.interp(u, u_hi, v_hi) - np.interp(u, u_lo, v_lo)
    # A lobe is a stretch where the hi curve lies outside the lo curve, closed on the far side
    # by a crossing: the gap must turn clearly negative after it (curves that only touch where
    # they end, at the rails, do not close a lobe). Where it begins at the start of the common
    # range, the curves must meet there (the stored state) rather than be cut off.
    tol = 1e-3 * (hi_in.max() - hi_in.min())
    inside = gap > 0
    edges = np.flatnonzero(np.diff(inside.astype(int)))
    bounds = np.concatenate(([0], edges + 1, [len(u)]))
    best, unclosed = None, False
    for first, end in zip(bounds[:-1], bounds[1:]):
        if not inside[first]:
            continue
        size = gap[first:end].max()
        if size <= tol:
            continue  # a sliver where the curves run together, not a lobe
        if end == len(u) or gap[end:].min() > -tol:
            unclosed = True
            continue
        if first == 0 and gap[0] > max(tol, 0.05 * size):
            raise ButterflyError(f"{name}: the curves do not meet at the stored state (cut-off sweep?)")
        best = size if best is None else max(best, size)
    if best is None:
        if unclosed:
            raise ButterflyError(f"{name}: the curves do not cross, so the cell is not bistable")
        raise ButterflyError(f"{name}: no lobe, the state is not stable")
    return best / SQRT2


def butterfly(left_up, left_down, right_up, right_down):
    """{'lobe_l', 'lobe_r', 'snm'} from the four sweeps, each (vin, vout).

    left: input QB, output Q; right: input Q, output QB; up = input rising.
    """
    lobe_l = lobe(left_up, right_down, "lobe_l (Q = 1)")
    lobe_r = lobe(right_up, left_down, "lobe_r (Q = 0)")
    return {"lobe_l": lobe_l, "lobe_r": lobe_r, "snm": min(lobe_l, lobe_r)}


def from_files(folder, prefix):
    """butterfly() of the files PREFIX_lu, _ld, _ru, _rd (.dat) in folder."""
    folder = Path(folder)
    curves = [read_vtc(folder / f"{prefix}_{part}.dat") for part in ("lu", "ld", "ru", "rd")]
    return butterfly(*curves)


def main(argv=None):
    """python3 -m measure.butterfly FOLDER PREFIX [NAME]: prints NAME_mv, lobe_l_mv, lobe_r_mv."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (2, 3):
        print("usage: python3 -m measure.butterfly FOLDER PREFIX [NAME]", file=sys.stderr)
        return 2
    name = argv[2] if len(argv) == 3 else "snm"

    def figures(folder, prefix):
        result = from_files(folder, prefix)
        return [(f"{name}_mv", f"{result['snm'] * 1e3:.3f}"),
                ("lobe_l_mv", f"{result['lobe_l'] * 1e3:.3f}"),
                ("lobe_r_mv", f"{result['lobe_r'] * 1e3:.3f}")]

    return emit(figures, ButterflyError, argv[0], argv[1])


if __name__ == "__main__":
    sys.exit(main())
