"""Generator of staircase tables in the form that benches/blk_sa_offset.sp writes.

A table is what ngspice's wrdata writes with wr_vecnames and wr_singlescale set: time, the
SAE source v(sae_i), the input sources v(blsrc) and v(blbsrc), v(vdd), then v(soI) v(sobI)
for each instance. VDD = 1.2 V. SAE pulses every 2 ns with 100 ps edges, first edge starting
at 0.8 ns, high for 0.6 ns; vin = V(blbsrc) - V(blsrc) is linear in time, so that at the
mid-edge of cycle k it is exactly v_first + k * step. In each cycle an instance's SO (vin
above its trip) or SOB (vin below) falls 0.2 ns after the SAE mid-edge and rises again as
SAE falls; a cycle listed as undecided keeps both high, and a listed forced decision
overrides the trip. Run: python3 tests/cases/make_offset_cases.py [FOLDER] writes the
tables named in CASES into FOLDER (default: offset/ beside this script); the tests call
write_table into a temporary folder.
"""

import sys
from pathlib import Path

import numpy as np

VDD = 1.2
PERIOD = 2e-9
T_EDGE = 0.8e-9     # first SAE edge starts
EDGE = 0.1e-9
HIGH = 0.6e-9
DT = 10e-12


def sae(t):
    """The SAE source: PULSE(0 VDD 0.8n 0.1n 0.1n 0.6n 2n)."""
    ph = np.where(t >= T_EDGE, (t - T_EDGE) % PERIOD, -1.0)
    rise = np.clip(ph / EDGE, 0, 1)
    fall = np.clip((ph - EDGE - HIGH) / EDGE, 0, 1)
    return np.where(ph < 0, 0.0, VDD * (rise - fall))


def write_table(path, trips, cycles=40, v_first=0.05125, step=-0.0025, undecided=(),
                forced=None, instances=None):
    """Write a staircase table; trips in volts, one an instance.

    undecided: (instance, cycle) pairs (from 1 and 0) where both outputs stay high.
    forced: {(instance, cycle): +1 or -1}, a decision (SO or SOB) in place of the trip's.
    instances: columns to write (default len(trips)); fewer drops the last instances.
    """
    forced = forced or {}
    undecided = set(undecided)
    t_end = T_EDGE + (cycles - 1) * PERIOD + EDGE + HIGH + EDGE + 0.3e-9
    t = np.arange(0.0, t_end + DT / 2, DT)
    mid0 = T_EDGE + EDGE / 2
    vin = v_first + step * (t - mid0) / PERIOD
    blsrc = VDD - np.maximum(0.0, vin)     # vin > 0: BL is the lower bitline
    blbsrc = VDD - np.maximum(0.0, -vin)
    cols = {"v(sae_i)": sae(t), "v(blsrc)": blsrc, "v(blbsrc)": blbsrc, "v(vdd)": np.full_like(t, VDD)}
    n = len(trips) if instances is None else instances
    for i in range(1, n + 1):
        so = np.full_like(t, VDD)
        sob = np.full_like(t, VDD)
        for k in range(cycles):
            if (i, k) in undecided:
                continue
            vk = v_first + k * step
            d = forced.get((i, k), 1 if vk > trips[i - 1] else -1)
            mid = mid0 + k * PERIOD
            low = (t >= mid + 0.2e-9) & (t < mid + EDGE / 2 + HIGH + EDGE / 2)
            (so if d == 1 else sob)[low] = 0.0
        cols[f"v(so{i})"] = so
        cols[f"v(sob{i})"] = sob
    names = ["time"] + list(cols)
    lines = [" " + " ".join(f"{name:>16}" for name in names)]
    data = np.column_stack([t] + list(cols.values()))
    lines += [" " + " ".join(f"{x:16.9e}" for x in row) for row in data]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


# name: keyword arguments of write_table
CASES = {
    "known": dict(trips=[0.0075, -0.0075, 0.015, -0.0025]),
    "undecided_gap": dict(trips=[0.0075, -0.0075], undecided=[(1, 17), (1, 18), (2, 23)]),
    "undecided_far": dict(trips=[0.0075, -0.0075], undecided=[(1, 2), (2, 37)]),
    "never_changes": dict(trips=[0.0075, 0.2]),
    "changes_twice": dict(trips=[0.0075, -0.0075], forced={(2, k): 1 for k in range(30, 40)}),
    "swapped": dict(trips=[0.0075, -0.0075], forced={(2, k): 1 if k > 20 else -1 for k in range(40)}),
}


def make(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, kwargs in CASES.items():
        write_table(folder / f"{name}.dat", **kwargs)
    return folder


if __name__ == "__main__":
    make(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent / "offset")
