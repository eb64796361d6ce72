#!/usr/bin/env python3
"""Draws the datasheet's curves from the raw files of the ac and calib benches."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from diptune_meas import rawfile

CODE_NODES = [f"v(code{bit})" for bit in range(5, -1, -1)]


def response(ends_raw, near_raw, png):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    ends = [plot for plot in rawfile.read(ends_raw) if plot.name.lower().startswith("ac")]
    near = [plot for plot in rawfile.read(near_raw) if plot.name.lower().startswith("ac")]
    for plot, label in zip(ends, ("code 0", "code 63")):
        frequency = plot["frequency"].real
        axes.semilogx(frequency / 1e3, 20 * np.log10(np.abs(plot["v(out)"])), color="0.6", label=label)
    middle = near[len(near) // 2]
    frequency = middle["frequency"].real
    axes.semilogx(frequency / 1e3, 20 * np.log10(np.abs(middle["v(out)"])), color="C0", label="code nearest 38 kHz")
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("gain OUT/inp (dB)")
    axes.set_ylim(-10, 25)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=90)


def calibration(calib_raw, vdd, png):
    plot = rawfile.last(calib_raw, "Transient")
    time = plot["time"].real * 1e3
    code = sum((plot[node].real > vdd / 2).astype(int) << (5 - index) for index, node in enumerate(CODE_NODES))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    top.plot(time, plot["v(out)"].real, linewidth=0.5)
    top.set_ylabel("OUT (V)")
    top.grid(True, linewidth=0.3)
    bottom.step(time, code, where="post")
    bottom.plot(time, 64 * (plot["v(xdut.osc_en)"].real > vdd / 2), color="0.6", linewidth=0.8, label="osc_en")
    bottom.set_ylabel("code")
    bottom.set_xlabel("time (ms)")
    bottom.grid(True, linewidth=0.3)
    bottom.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(png, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: plot_datasheet.py AC_ENDS_RAW AC_NEAR_RAW CALIB_RAW OUTDIR")
    ends_raw, near_raw, calib_raw, outdir = sys.argv[1:]
    response(ends_raw, near_raw, Path(outdir) / "response.png")
    calibration(calib_raw, 1.2, Path(outdir) / "calibration.png")
