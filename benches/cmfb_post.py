"""Phase margins of the three common-mode loops"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import gcmeas  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    margins = {}
    for loop in ("x", "y", "m"):
        data = gcmeas.read_table(folder / f"loop_{loop}.txt", 3)
        margins[loop] = gcmeas.phase_margin_deg(data[:, 0], data[:, 1] + 1j * data[:, 2])
        print(f"pm_{loop}_deg = {margins[loop]:.3f}")
    print(f"phase_margin_deg = {min(margins.values()):.3f}")


if __name__ == "__main__":
    gcmeas.run_post(main)
