"""Datasheet plots from a capture run's capture.json (writes PNG files into doc/)."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from segtrace.reconstruct import SineFit


def capture_plot(capture, path):
    time_ns = np.array(capture["time_ns"])
    amplitude, phase, mean = capture["fit"]
    fit = SineFit(amplitude, phase, mean, capture.get("tone_hz", 100e6))
    fine = np.linspace(time_ns[0], time_ns[-1], 400)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(fine, fit(fine * 1e-9), color="0.6", label=f"{capture.get('tone_hz', 100e6) / 1e6:g} MHz fit")
    drawn = ", ".join(capture["extracted"]) or "none"
    axes.plot(time_ns, capture["vin"], "o", markersize=4, label=f"transistors (extracted: {drawn})")
    axes.plot(time_ns, capture["model_vin"], "x", markersize=4, label="model")
    axes.set_xlabel("delay from the table (ns)")
    axes.set_ylabel("reconstructed VIN (V)")
    axes.set_title(f"capture at {capture['corner']}, {capture['temp']:g} C")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def table_plot(capture, path):
    table = capture["table"]
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(table["vanalog"], table["delay_ns"], "o-")
    axes.set_xlabel("VANALOG (V)")
    axes.set_ylabel("ring stage delay (ns)")
    axes.set_title(f"delay table at VPLAGE 1.6 V, {capture['corner']}")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main():
    found = sorted(Path(sys.argv[1]).rglob("capture.json"))
    if not found:
        sys.exit(f"no capture.json under {sys.argv[1]}")
    capture = json.loads(found[0].read_text())
    capture_plot(capture, "doc/capture_tt.png")
    table_plot(capture, "doc/table_tt.png")


if __name__ == "__main__":
    main()
