"""Post-processing of benches/snm.sp: read SNM (smaller lobe), both read lobes and hold SNM.

Runs from the project's root after each run of the deck; the curves are in $SIGNOFF_DIR.
Exits non-zero, printing no figure, when the curves do not give a bistable butterfly.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.butterfly import ButterflyError, from_files  # noqa: E402
from measure.post import post_main  # noqa: E402


def figures(folder):
    read = from_files(folder, "read")
    hold = from_files(folder, "hold")
    return [("read_snm_mv", f"{read['snm'] * 1e3:.3f}"),
            ("lobe_l_mv", f"{read['lobe_l'] * 1e3:.3f}"),
            ("lobe_r_mv", f"{read['lobe_r'] * 1e3:.3f}"),
            ("hold_snm_mv", f"{hold['snm'] * 1e3:.3f}")]


if __name__ == "__main__":
    sys.exit(post_main(figures, ButterflyError))
