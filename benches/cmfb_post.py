"""Phase margins of the common-mode loops, the master's in each state of the search"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import gcmeas  # noqa: E402

CODES = (0, 32, 63)
MASTER_STATES = {"m": (0, 1), "preset": (2,)}


def margin(folder, name):
    data = gcmeas.read_table(folder / name, 3)
    return gcmeas.phase_margin_deg(data[:, 0], data[:, 1] + 1j * data[:, 2])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    margins = {}
    for loop in ("x", "y"):
        margins[loop] = min(margin(folder, f"loop_{loop}_{code}.txt") for code in CODES)
    for loop, states in MASTER_STATES.items():
        margins[loop] = min(
            margin(folder, f"loop_m{state}_{code}.txt") for state in states for code in CODES
        )
    for loop, value in margins.items():
        print(f"pm_{loop}_deg = {value:.3f}")
    print(f"phase_margin_deg = {min(margins.values()):.3f}")


if __name__ == "__main__":
    gcmeas.run_post(main)
