"""Post-processing of benches/blk_sa_offset.sp: input offset of the 30 katmar_sa instances.

Runs from the project's root after each run of the deck; the deck's table sa_offset.dat
(SAE source, input ramps, supply, SO and SOB of every instance) is in $SIGNOFF_DIR.
Prints each instance's trip point and the figures; exits non-zero, printing no figure,
when the table cannot be read or an instance has no single trip point.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.offset import measure_file  # noqa: E402
from measure.post import post_main  # noqa: E402
from measure.wave import WaveError  # noqa: E402

TABLE = "sa_offset.dat"
INSTANCES = 30    # katmar_sa instances in the deck
CYCLES = 40       # SAE cycles of the staircase
DELAY = 0.6e-9    # sample after the SAE source's mid-edge: 0.65 ns after its edge starts


def figures(folder):
    result = measure_file(folder / TABLE, INSTANCES, CYCLES, DELAY)
    lines = [f"sa {i}: offset {trip * 1e3:.4f} mV" for i, trip in enumerate(result["trips"], 1)]
    return lines + [("sa_offset_mean_mv", f"{result['mean'] * 1e3:.4f}"),
                    ("sa_offset_sigma_mv", f"{result['sigma'] * 1e3:.4f}"),
                    ("sa_offset_maxabs_mv", f"{result['maxabs'] * 1e3:.4f}"),
                    ("sa_vin_step_mv", f"{result['step'] * 1e3:.4f}"),
                    ("sa_unresolved", f"{result['unresolved']}"),
                    ("sa_unresolved_far", f"{result['far']}"),
                    ("sa_instances", f"{len(result['trips'])}")]


if __name__ == "__main__":
    sys.exit(post_main(figures, WaveError))
