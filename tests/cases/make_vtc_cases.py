"""Generator of the transfer-curve files that tests/test_butterfly.py reads.

The curves are ideal piecewise-linear half-cell transfer curves at VDD = 1.2 V: output VDD
below input a, 0 above input b, a straight line between. Each file is written in the form of
the snm bench (ngspice wrdata with a header of names; sweep, input, output), in the sweep's
direction. Run: python3 tests/cases/make_vtc_cases.py [FOLDER] (default: a folder
vtc/ beside this script); the tests run it into a temporary folder.
"""

import sys
from pathlib import Path

import numpy as np

VDD = 1.2


def pwl(a, b, rising, points=601):
    """(input, output) of a PWL half-cell curve, swept up (rising) or down; a and b are samples."""
    vin = np.union1d(np.linspace(0.0, VDD, points), [a, b])
    vout = np.interp(vin, [0.0, a, b, VDD], [VDD, VDD, 0.0, 0.0])
    if not rising:
        vin, vout = vin[::-1], vout[::-1]
    return vin, vout


def write(path, vin, vout):
    lines = [" v-sweep  v(in)  v(out)"]
    lines += [f" {x:.10e}  {x:.10e}  {y:.10e}" for x, y in zip(vin, vout)]
    path.write_text("\n".join(lines) + "\n")


# Case name: (left up, left down, right up, right down), each (a, b) of its PWL curve.
# Expected lobes (V), from the largest square of each lobe, worked out in tests/test_butterfly.py.
CASES = {
    # a plain inverter pair: all four sweeps agree; both lobes 0.4
    "plain": ((0.4, 0.8), (0.4, 0.8), (0.4, 0.8), (0.4, 0.8)),
    # hysteresis: each half trips at 0.5-0.7 swept up, 0.3-0.5 swept down; both lobes 3.7/7
    "hyst": ((0.5, 0.7), (0.3, 0.5), (0.5, 0.7), (0.3, 0.5)),
    # unequal halves: left trips low, right high; lobe_l 2.3/7, lobe_r 3.7/7
    "left_small": ((0.3, 0.5), (0.3, 0.5), (0.5, 0.7), (0.5, 0.7)),
    # the same, swapped: lobe_l 3.7/7, lobe_r 2.3/7
    "right_small": ((0.5, 0.7), (0.5, 0.7), (0.3, 0.5), (0.3, 0.5)),
}


def make(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, (lu, ld, ru, rd) in CASES.items():
        for part, (a, b), rising in (("lu", lu, True), ("ld", ld, False), ("ru", ru, True), ("rd", rd, False)):
            write(folder / f"{name}_{part}.dat", *pwl(a, b, rising))
    return folder


if __name__ == "__main__":
    make(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent / "vtc")
