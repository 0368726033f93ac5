#!/usr/bin/env python3
# Figures from model runs

import argparse
import cmath
import csv
import math
import sys

import numpy as np

COLUMNS = "clock u v1 v2 coarse fine y16 unit_select clear overload data valid us".split()


def load(path):
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip() and not line.startswith("#")]
    except OSError as error:
        sys.exit(f"model_figures: cannot read {path}: {error.strerror}")
    if not lines or any(len(fields) != len(COLUMNS) for fields in lines):
        sys.exit(f"model_figures: {path} is empty or has rows without {len(COLUMNS)} columns")
    table = np.array(lines)
    rows = {}
    for index, name in enumerate(COLUMNS):
        if name == "unit_select":
            rows[name] = np.array([int(value, 2) for value in table[:, index]])
        else:
            rows[name] = table[:, index].astype(float)
    return rows


def shaped(values):
    return values[2:] - 2 * values[1:-1] + values[:-2]


def dr3(arguments):
    # Y - X - (1 - z^-1)^2 E2, with X the input as the two sampling instants take it
    rows = load(arguments.file)
    first = arguments.first
    y = rows["y16"][first:] / 16
    u = rows["u"][first:]
    us = rows["us"][first:]
    w = rows["v2"][first:] / (arguments.vref / 2)
    if np.any(rows["clear"][first:]):
        sys.exit("model_figures: the record holds a clear")
    e2 = y - w
    x = shaped(u) + 2 * us[1:-1] - us[:-2]
    deviation = y[2:] - x - shaped(e2)
    skew = y[2:] - u[2:] - shaped(e2)
    print(f"clocks = {len(deviation)}")
    print(f"dr3_max_deviation = {np.max(np.abs(deviation)):.3e}")
    print(f"dr3_skew_max = {np.max(np.abs(skew)):.4f}")
    print(f"e2_max_lsb = {16 * np.max(np.abs(e2)):.4f}")
    print(f"v1_peak_v = {np.max(np.abs(rows['v1'][first:])):.4f}")
    print(f"v2_peak_v = {np.max(np.abs(rows['v2'][first:])):.4f}")
    return 0 if np.max(np.abs(deviation)) < arguments.limit else 1


def stf(arguments):
    # Ratio of the output's and the input's coherent bins
    rows = load(arguments.file)
    y = rows["y16"][arguments.skip:arguments.skip + arguments.points] / 16
    u = rows["u"][arguments.skip:arguments.skip + arguments.points]
    if len(y) != arguments.points:
        sys.exit(f"model_figures: {arguments.file} is short")
    phase = np.exp(-2j * np.pi * arguments.bin * np.arange(arguments.points) / arguments.points)
    transfer = np.sum(y * phase) / np.sum(u * phase)
    omega = 2 * np.pi * arguments.bin / arguments.points
    z = cmath.exp(1j * omega)
    expected = (1 - 1 / z) ** 2 + (2 / z - 1 / z ** 2) * cmath.exp(0.5j * omega)
    print(f"stf {arguments.label}: {abs(transfer):.4f} ({20 * math.log10(abs(transfer)):+.2f} dB, "
          f"{math.degrees(cmath.phase(transfer)):+.1f} deg), half-clock skew predicts "
          f"{abs(expected):.4f} ({math.degrees(cmath.phase(expected)):+.1f} deg)")
    return 0


def overload(arguments):
    # First clock after the burst from which the quantizer stays in range and no clear acts
    rows = load(arguments.file)
    end = arguments.burst_start + arguments.burst_clocks
    e2 = np.abs(rows["y16"] - 16 * rows["v2"] / (arguments.vref / 2))
    bad = (e2 > arguments.e2_limit) | (rows["clear"] > 0)
    bad_after = np.nonzero(bad[end:])[0]
    if len(rows["y16"]) < end + 64:
        sys.exit("model_figures: the record ends too soon after the burst")
    recovery = 0 if len(bad_after) == 0 else int(bad_after[-1]) + 1
    if recovery > len(rows["y16"]) - end - 32:
        print("overload_recovery_clocks = 1000")
        return 1
    flags = int(np.sum(rows["overload"][arguments.burst_start:] > 0))
    clears = int(np.sum(np.diff(rows["clear"][arguments.burst_start:]) > 0))
    print(f"overload_clears = {clears}")
    print(f"overload_flag_clocks = {flags}")
    print(f"overload_recovery_clocks = {recovery}")
    return 0


def mean_error(arguments):
    rows = load(arguments.file)
    y = rows["y16"][arguments.skip:] / 16
    print(f"dc {arguments.level:+.4f}: mean output {np.mean(y):+.5f}, error {np.mean(y) - arguments.level:+.5f} "
          f"of full scale, overload clocks {int(np.sum(rows['overload'][arguments.skip:] > 0))}")
    return 0


def plot(arguments):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as pyplot
    except ImportError:
        print("model_figures: matplotlib is not installed, no plot made")
        return 1
    curves = {}
    with open(arguments.csv) as stream:
        for row in csv.DictReader(stream):
            curves.setdefault(row["band"], []).append((float(row["amplitude_dbfs"]), float(row["sndr_db"])))
    figure, axes = pyplot.subplots(figsize=(6, 4))
    for band, points in sorted(curves.items()):
        points.sort()
        axes.plot([p[0] for p in points], [p[1] for p in points], marker="o", label=band)
    axes.axhline(64, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("input amplitude (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_ylim(bottom=0)
    axes.grid(True, linewidth=0.3)
    axes.legend()
    axes.set_title(arguments.title)
    figure.tight_layout()
    figure.savefig(arguments.png, dpi=100)
    print(f"model_figures: wrote {arguments.png}")
    return 0


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("dr3")
    command.add_argument("file")
    command.add_argument("--first", type=int, default=4)
    command.add_argument("--vref", type=float, default=0.8)
    command.add_argument("--limit", type=float, default=1e-6)
    command.set_defaults(run=dr3)
    command = commands.add_parser("stf")
    command.add_argument("file")
    command.add_argument("--bin", type=int, required=True)
    command.add_argument("--skip", type=int, default=64)
    command.add_argument("--points", type=int, default=4096)
    command.add_argument("--label", default="")
    command.set_defaults(run=stf)
    command = commands.add_parser("overload")
    command.add_argument("file")
    command.add_argument("--burst-start", type=int, required=True)
    command.add_argument("--burst-clocks", type=int, required=True)
    command.add_argument("--vref", type=float, default=0.8)
    command.add_argument("--e2-limit", type=float, default=1.25)
    command.set_defaults(run=overload)
    command = commands.add_parser("mean")
    command.add_argument("file")
    command.add_argument("--level", type=float, required=True)
    command.add_argument("--skip", type=int, default=64)
    command.set_defaults(run=mean_error)
    command = commands.add_parser("plot")
    command.add_argument("csv")
    command.add_argument("png")
    command.add_argument("--title", default="")
    command.set_defaults(run=plot)
    arguments = parser.parse_args()
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
