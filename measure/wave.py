"""Waveform measurements of the Katmar macro benches: reading ngspice's wrdata tables and
taking crossings, samples and per-cycle checks from them.

Every function fails loudly (WaveError) on an input it cannot read or a measurement that
does not exist; none returns a zero or a default in place of a missing figure.
"""
from pathlib import Path

import numpy as np


class WaveError(RuntimeError):
    """A waveform file or a measurement on it is missing or malformed."""


def read_wrdata(path, names=None):
    """Read a table written by ngspice `wrdata` with wr_singlescale and wr_vecnames set.

    Returns a dict: 'time' and one array per vector, keyed by the vector's name as ngspice
    wrote it, lower-cased (for example 'v(q15)'). Fails on a missing or empty file, a row of
    the wrong length, a value that is not a number, a time that goes backwards, or any name
    of `names` that is not in the table.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")
    lines = [ln for ln in path.read_text().splitlines() if ln.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two data rows")
    head = lines[0].split()
    if not head or head[0].lower() != "time":
        raise WaveError(f"{path}: the first column is not time (wr_vecnames not set?)")
    head = [h.lower() for h in head]
    if len(set(head)) != len(head):
        raise WaveError(f"{path}: repeated column names (wr_singlescale not set?)")
    rows = []
    for k, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(head):
            raise WaveError(f"{path}:{k}: {len(parts)} values, expected {len(head)}")
        try:
            rows.append([float(p) for p in parts])
        except ValueError as exc:
            raise WaveError(f"{path}:{k}: not a number ({exc})") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: a value is not finite")
    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        raise WaveError(f"{path}: time goes backwards")
    table = {h: data[:, i] for i, h in enumerate(head)}
    for name in names or ():
        if name.lower() not in table:
            raise WaveError(f"{path}: no vector {name}")
    return table


def crossing(t, v, level, edge, after=None, before=None):
    """Time at which v crosses `level` going `edge` ('rise' or 'fall'), the first such in
    (after, before], linearly interpolated. Raises WaveError when there is none."""
    if edge not in ("rise", "fall"):
        raise WaveError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.shape != v.shape or t.size < 2:
        raise WaveError("time and value differ in length or have fewer than two points")
    above = v > level
    if edge == "rise":
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    for i in idx:
        t0, t1, v0, v1 = t[i], t[i + 1], v[i], v[i + 1]
        tc = t0 if v1 == v0 else t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if after is not None and tc <= after:
            continue
        if before is not None and tc > before:
            break
        return float(tc)
    raise WaveError(f"no {edge} through {level:g} between {after} and {before}")


def sample(t, v, at):
    """Value of v at time `at`, linearly interpolated; `at` must lie inside the record."""
    t = np.asarray(t, float)
    if not t[0] <= at <= t[-1]:
        raise WaveError(f"time {at:g} lies outside the record {t[0]:g}..{t[-1]:g}")
    return float(np.interp(at, t, np.asarray(v, float)))


def high_spans(t, v, level, start, stop):
    """True when v exceeds `level` anywhere in [start, stop]."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if start < t[0] or stop > t[-1] or stop <= start:
        raise WaveError(f"window {start:g}..{stop:g} lies outside the record")
    inside = (t >= start) & (t <= stop)
    vals = np.concatenate(([sample(t, v, start), sample(t, v, stop)], v[inside]))
    return bool(np.max(vals) > level)


def word_value(bits):
    """Integer from a list of 0/1 bits, bit 0 first."""
    return sum(int(b) << i for i, b in enumerate(bits))
