"""Post-processing of benches/snm.sp: read SNM (smaller lobe), both read lobes and hold SNM.

Runs from the project's root after each run of the deck; the curves are in $SIGNOFF_DIR.
Exits non-zero, printing no figure, when the curves do not give a bistable butterfly.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.butterfly import ButterflyError, from_files  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        print("error: no run folder ($SIGNOFF_DIR or an argument)", file=sys.stderr)
        return 2
    try:
        read = from_files(folder, "read")
        hold = from_files(folder, "hold")
    except ButterflyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"read_snm_mv = {read['snm'] * 1e3:.3f}")
    print(f"lobe_l_mv = {read['lobe_l'] * 1e3:.3f}")
    print(f"lobe_r_mv = {read['lobe_r'] * 1e3:.3f}")
    print(f"hold_snm_mv = {hold['snm'] * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
