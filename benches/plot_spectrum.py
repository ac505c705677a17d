"""Spectrum at the 50 ohm load from a main bench run, as a PNG."""

import sys
from pathlib import Path

import numpy as np

from measure.waveform import read_wrdata, resample_uniform

from .main import RECORD, STOP, WINDOW


def spectrum(folder):
    record = read_wrdata(Path(folder) / "main.txt", names=RECORD)
    grid, samples = resample_uniform(record.time, record["rfout"], STOP - WINDOW, STOP, 2 ** 13)
    window = np.hanning(samples.size)
    amplitude = 2 * np.abs(np.fft.rfft(samples * window)) / window.sum()
    frequency = np.fft.rfftfreq(samples.size, grid[1] - grid[0])
    return frequency, 10 * np.log10(np.maximum(amplitude, 1e-9) ** 2 / (2 * 50) / 1e-3)


def main():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder, output = sys.argv[1], sys.argv[2]
    frequency, power = spectrum(folder)
    keep = frequency <= 80e9
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(frequency[keep] / 1e9, power[keep], linewidth=1)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("power into 50 ohm (dBm)")
    axes.set_ylim(-100, 0)
    axes.grid(True, linewidth=0.3)
    axes.set_title("RFOUT, whole circuit, extracted vco_core, tt, VTUNE 0.55 V", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    print(f"spectrum written to {output}")


if __name__ == "__main__":
    main()
