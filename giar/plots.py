"""The datasheet's curves from the model's long records (make model-long writes them to build/)."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from giar import design  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast")


def load(corner):
    path = ROOT / f"build/model_long_{corner}.npz"
    if not path.exists():
        raise SystemExit(f"giar.plots: {path} is missing; run make model-long first")
    return np.load(path)


def main():
    records = {corner: load(corner) for corner in CORNERS}
    doc = ROOT / "doc"

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner, data in records.items():
        axis.plot(1e3 * data["sweep"], data["residues"], ".", markersize=1, label=corner)
    for threshold in design.THRESHOLDS:
        axis.axhline(threshold, color="grey", linewidth=0.5)
    axis.set_xlabel("input (mV)")
    axis.set_ylabel("held residue x2 (V)")
    axis.legend(markerscale=8, fontsize=8)
    figure.tight_layout()
    figure.savefig(doc / "residue.png")

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    data = records["tt"]
    values = data["spectrum"] - np.mean(data["spectrum"])
    window = np.hanning(values.size)
    power = np.abs(np.fft.rfft(values * window)) ** 2
    full_scale = (design.FULL_SCALE * np.sum(window) / 2) ** 2
    rate = 1 / (design.N * design.T)
    frequency = np.arange(power.size) * rate / values.size
    axis.plot(1e-3 * frequency[1:], 10 * np.log10(power[1:] / full_scale), linewidth=0.5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-160, 0)
    figure.tight_layout()
    figure.savefig(doc / "spectrum.png")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    for corner, data in records.items():
        top.plot(1e3 * data["sweep"], data["inl"], linewidth=0.5, label=corner)
        bottom.plot(1e3 * data["sweep"][1:], data["dnl"], linewidth=0.5, label=corner)
    top.set_ylabel("INL (LSB12)")
    bottom.set_ylabel("DNL (LSB12)")
    bottom.set_xlabel("input (mV)")
    top.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(doc / "linearity.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
