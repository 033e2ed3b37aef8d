"""Datasheet curves on transistors at one corner, from the files of the model and wakeup benches: run `make plots`."""

import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dolf import measure  # noqa: E402

RANGES = ((0, "low range"), (1, "high range"))


def responses(folder):
    """The whole filter's responses at the model bench's five VTUNE per range."""
    points = json.loads((folder / "model.json").read_text())["points"]
    found = {0: [], 1: []}
    for high in (0, 1):
        vtunes = [point["vtune"] for point in points if point["high"] == high]
        for number, vtune in enumerate(vtunes):
            data = measure.read_wrdata(folder / f"filter_{high}_{number}.txt", 3)
            found[high].append((vtune, data[:, 0], np.abs(data[:, 1] + 1j * data[:, 2])))
    return found


def response_plot(folder, out, corner):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100, sharey=True)
    for axis, (high, label) in zip(axes, RANGES):
        for vtune, freq, gain in responses(folder)[high]:
            axis.semilogx(freq / 1e6, 20 * np.log10(gain / gain[0]), label=f"{vtune:.3f} V")
        axis.set(xlim=(0.01, 100), ylim=(-50, 3), xlabel="frequency (MHz)", title=label)
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7, title="VTUNE", title_fontsize=7)
    axes[0].set_ylabel("gain (dB)")
    figure.tight_layout()
    figure.savefig(out / f"response_{corner}.png")


def wakeup_plot(folder, out, corner):
    data = measure.read_wrdata(folder / "wakeup.txt", 4)
    time, output, vga, vgb = data.T
    figure, axes = plt.subplots(2, 1, figsize=(5, 4), dpi=100, sharex=True)
    axes[0].plot(time * 1e6, output * 1e3)
    axes[0].set(ylabel="OUTP - OUTN (mV)")
    axes[1].plot(time * 1e6, vga, label="VGA")
    axes[1].plot(time * 1e6, vgb, label="VGB")
    axes[1].set(xlabel="time (us)", ylabel="gate lines (V)")
    axes[1].legend(fontsize=7)
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / f"wakeup_{corner}.png")


def main(model_folder, wakeup_folder, out):
    corner = model_folder.name
    response_plot(model_folder, out, corner)
    wakeup_plot(wakeup_folder, out, corner)


if __name__ == "__main__":
    main(Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3]))
