"""Datasheet curves from the typical lpf and tuning runs"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

import gcmeas  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUN = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/lpf/spec"
LPF = RUN / "lpf/tt"
TUNING = RUN / "tuning/tt"
OUT = ROOT / "doc/img"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
CODES = (0, 9, 18, 27, 36, 45, 54, 63)
NOTE = "extracted core, lpf bench at tt"


def save(figure, name):
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=90)
    plt.close(figure)
    print(f"plot: wrote doc/img/{name}")


def response():
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        ac = gcmeas.read_table(RUN / "lpf" / corner / "ac.txt", 2)
        axis.semilogx(ac[:, 0], 20 * np.log10(ac[:, 1] / ac[0, 1]), label=corner, linewidth=1)
    axis.axhline(-3, color="grey", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_ylim(-60, 5)
    axis.legend(fontsize=8)
    axis.set_title("Response at the calibrated code (extracted core, lpf bench)", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    save(figure, "response_corners.png")


def calibration():
    tran = gcmeas.read_table(LPF / "tran.txt", 8)
    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.plot(tran[:, 0] * 1e6, tran[:, 1] * 1e3, label="OUTP - OUTN (mV)")
    axis.plot(tran[:, 0] * 1e6, tran[:, 2] * 100, label="DONE (x100)")
    axis.set_xlabel("time (us)")
    axis.set_xlim(0, tran[-1, 0] * 1e6)
    axis.legend(fontsize=8)
    axis.set_title(f"Enable, calibration and tone ({NOTE})", fontsize=9)
    axis.grid(True, linewidth=0.3)
    save(figure, "calibration_tt.png")


def noise():
    data = gcmeas.read_table(LPF / "noise.txt", 2)
    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.loglog(data[:, 0], data[:, 1] * 1e9)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.set_title(f"Differential output noise ({NOTE})", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    save(figure, "noise_tt.png")


def tuning():
    values = []
    for code in CODES:
        ac = gcmeas.read_table(TUNING / f"ac_{code}", 2)
        values.append(gcmeas.f3db(ac[:, 0], ac[:, 1]) / 1e6)
    slope, offset = np.polyfit(CODES, values, 1)
    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.plot(CODES, values, "o", label="-3 dB frequency")
    axis.plot(CODES, slope * np.array(CODES) + offset, "-", linewidth=0.8, label="fitted line")
    axis.set_xlabel("code")
    axis.set_ylabel("f3dB (MHz)")
    axis.legend(fontsize=8)
    axis.set_title("Cutoff against code (extracted core, tuning bench at tt)", fontsize=9)
    axis.grid(True, linewidth=0.3)
    save(figure, "tuning_tt.png")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        response()
        calibration()
        noise()
        tuning()
    except gcmeas.MeasureError as error:
        print(f"error: {error}; run make signoff first")
        sys.exit(1)


if __name__ == "__main__":
    main()
