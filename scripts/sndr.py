#!/usr/bin/env python3
# SNDR of a coherent tone

import argparse
import math
import sys

import numpy as np

DC_BINS = 3
FAILED = -1000.0


class MeasurementError(Exception):
    pass


def read_codes(path, column=None):
    try:
        with open(path) as stream:
            lines = stream.readlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}")

    # Take the column from the model's header, or the only column there is
    names = None
    rows = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            fields = text[1:].split()
            if fields and fields[0] == "clock":
                names = fields
            continue
        fields = text.split()
        if rows and len(fields) != len(rows[0]):
            raise MeasurementError(f"{path} line {number}: {len(fields)} fields, expected {len(rows[0])}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path} line {number}: not a number in '{text}'")
    if not rows:
        raise MeasurementError(f"{path} holds no samples")

    width = len(rows[0])
    if column is None:
        column = "y16" if width > 1 else None
    if column is None:
        index = 0
    elif names is not None:
        if column not in names:
            raise MeasurementError(f"{path} has no column {column}")
        index = names.index(column)
        if len(names) != width:
            raise MeasurementError(f"{path}: header names {len(names)} columns, rows hold {width}")
    else:
        raise MeasurementError(f"{path} has {width} columns and no header to name them")
    values = np.array([row[index] for row in rows])
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    return values


def sndr(samples, rate, band, tone_bin, full_scale=16.0):
    points = len(samples)
    if points < 64 or points & (points - 1):
        raise MeasurementError(f"the record has {points} samples, not a power of two of at least 64")
    band_bins = int(math.floor(band / rate * points))
    if not DC_BINS + 2 <= tone_bin <= band_bins - 2:
        raise MeasurementError(f"tone bin {tone_bin} is not inside the band (bins {DC_BINS + 2} to {band_bins - 2})")

    # Periodic Hann window, bins scaled to one-sided power
    window = 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(points) / points)
    spectrum = np.fft.rfft((samples - np.mean(samples)) * window)
    power = 2.0 * np.abs(spectrum) ** 2 / (points * np.sum(window ** 2))

    # The tone must be the largest in-band bin
    in_band = np.arange(DC_BINS, band_bins + 1)
    largest = int(in_band[np.argmax(power[in_band])])
    if largest != tone_bin:
        raise MeasurementError(f"the largest in-band bin is {largest}, not the tone bin {tone_bin}")

    # Signal in the tone's main lobe, noise extrapolated over the whole band
    signal_bins = np.arange(tone_bin - 1, tone_bin + 2)
    noise_bins = np.setdiff1d(in_band, signal_bins)
    signal = np.sum(power[signal_bins])
    noise = np.mean(power[noise_bins]) * band_bins
    if noise <= 0.0:
        raise MeasurementError("the in-band noise is zero")
    amplitude = math.sqrt(2.0 * signal) / full_scale
    return 10.0 * math.log10(signal / noise), 20.0 * math.log10(amplitude)


def worst(figures):
    values = [float(figure) for figure in figures]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasurementError("worst needs at least one finite figure")
    return min(values)


def main(argv):
    parser = argparse.ArgumentParser(description="SNDR of a coherent tone (periodic Hann window, "
                                     "tone over its three main-lobe bins)")
    commands = parser.add_subparsers(dest="command", required=True)
    measure = commands.add_parser("measure", help="measure one record")
    measure.add_argument("file", help="model output (column y16) or one column of codes")
    measure.add_argument("--rate", type=float, required=True, help="sample rate, Hz")
    measure.add_argument("--band", type=float, required=True, help="band edge, Hz")
    measure.add_argument("--bin", type=int, required=True, help="expected tone bin")
    measure.add_argument("--skip", type=int, default=0, help="samples dropped at the start")
    measure.add_argument("--points", type=int, help="record length (default: all after --skip)")
    measure.add_argument("--column", help="column name in a model output (default y16)")
    measure.add_argument("--full-scale", type=float, default=16.0, help="code of full scale")
    minimum = commands.add_parser("worst", help="the smallest of several figures")
    minimum.add_argument("figures", nargs="*")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "worst":
            print(f"sndr_db = {worst(arguments.figures):.2f}")
            return 0
        values = read_codes(arguments.file, arguments.column)
        if arguments.skip < 0:
            raise MeasurementError("--skip must not be negative")
        values = values[arguments.skip:]
        if arguments.points is not None:
            if len(values) < arguments.points:
                raise MeasurementError(f"{arguments.file} has {len(values)} samples after the skip, "
                                       f"{arguments.points} needed")
            values = values[:arguments.points]
        figure, level = sndr(values, arguments.rate, arguments.band, arguments.bin, arguments.full_scale)
        print(f"points = {len(values)}")
        print(f"signal_dbfs = {level:.2f}")
        print(f"sndr_db = {figure:.2f}")
        return 0
    except MeasurementError as error:
        print(f"sndr: {error}", file=sys.stderr)
        print(f"sndr_db = {FAILED:.0f}")
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
