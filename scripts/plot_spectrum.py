#!/usr/bin/env python3
# Output spectrum of a model run

import argparse
import sys

import numpy as np

import sndr


def main():
    parser = argparse.ArgumentParser(description="Plot the windowed spectrum of a model output")
    parser.add_argument("file")
    parser.add_argument("png")
    parser.add_argument("--rate", type=float, required=True)
    parser.add_argument("--band", type=float, required=True)
    parser.add_argument("--skip", type=int, default=64)
    parser.add_argument("--points", type=int, default=4096)
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as pyplot
    except ImportError:
        print("plot_spectrum: matplotlib is not installed", file=sys.stderr)
        return 1

    # Window the record and scale it to dBFS (a full-scale sine reads 0 dB)
    try:
        codes = sndr.read_codes(arguments.file)
    except sndr.MeasurementError as error:
        print(f"plot_spectrum: {error}", file=sys.stderr)
        return 1
    record = np.asarray(codes[arguments.skip:arguments.skip + arguments.points], dtype=float) / 16
    if len(record) != arguments.points:
        print(f"plot_spectrum: {arguments.file} holds {len(record)} samples after the skip", file=sys.stderr)
        return 1
    window = np.hanning(arguments.points + 1)[:-1]
    spectrum = np.abs(np.fft.rfft(record * window)) / (np.sum(window) / 2)
    frequency = np.arange(len(spectrum)) * arguments.rate / arguments.points
    level = 20 * np.log10(np.maximum(spectrum, 1e-12))

    # Plot it with the band marked
    figure, axes = pyplot.subplots(figsize=(6, 4))
    axes.semilogx(frequency[1:], level[1:], linewidth=0.6)
    axes.axvline(arguments.band, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("level (dBFS, Hann window)")
    axes.set_ylim(-160, 5)
    axes.grid(True, which="both", linewidth=0.3)
    axes.set_title(arguments.title)
    figure.tight_layout()
    figure.savefig(arguments.png, dpi=100)
    print(f"plot_spectrum: wrote {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
