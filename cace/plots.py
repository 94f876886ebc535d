#!/usr/bin/env python3
import argparse
import os
import re
import sys
from contextlib import contextmanager

import matplotlib
import yaml
from matplotlib.figure import Figure

matplotlib.use("Agg")

UNITS = 128  # ladder resistors, so 129 taps and 255 levels
INL_LIMIT = 0.5  # LSB
SETTLE_LIMIT = 5.0  # ns
INL_ABSOLUTE_TOLERANCE = 1e-6  # LSB
INL_RELATIVE_TOLERANCE = 1e-4
MISMATCH_CORNERS = ("tt_mm", "ss_mm", "ff_mm")
CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
MARKERS = ("v", "o", "^", "s", "D")
INL_IMAGE = "ladder_inl_mismatch.png"
SETTLE_IMAGE = "ladder_settle_temperature.png"

# The pattern of bench/figures.tcl, because float() also takes nan, inf and 1_0
NUMBER = re.compile(r"[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?")
RUN_NAME = re.compile(r"run_([0-9]+)")


class PlotError(Exception):
    pass


@contextmanager
def errors_of(path):
    try:
        yield
    except PlotError:
        raise
    except Exception as error:
        raise PlotError(f"{path}: {type(error).__name__}: {error}") from error


# READING

def number(text, where):
    text = str(text)
    if not NUMBER.fullmatch(text):
        raise PlotError(f"{where}: '{text}' is not a number")
    return float(text)


def read_lines(path):
    with errors_of(path):
        with open(path) as file:
            text = file.read()
    lines = []
    for index, line in enumerate(text.split("\n"), 1):
        fields = line.split()
        if fields:
            lines.append((f"{path}:{index}", fields))
    if not lines:
        raise PlotError(f"{path} is empty")
    return lines


def read_taps(path):
    taps = []
    for where, fields in read_lines(path):
        if len(fields) != 2:
            raise PlotError(f"{where}: 2 fields expected, found {len(fields)}")
        tap, voltage = (number(field, where) for field in fields)
        if tap != round(tap) or int(tap) != len(taps):
            raise PlotError(f"{where}: tap {len(taps)} expected, found {fields[0]}")
        taps.append(voltage)
    if len(taps) != UNITS + 1:
        raise PlotError(f"{path}: {UNITS + 1} taps expected, found {len(taps)}")
    return taps


def read_data(path, count):
    lines = read_lines(path)
    if len(lines) != 1:
        raise PlotError(f"{path}: one line expected, found {len(lines)}")
    where, fields = lines[0]
    if len(fields) != count:
        raise PlotError(f"{where}: {count} fields expected, found {len(fields)}")
    return [number(field, where) for field in fields]


def read_conditions(folder, names):
    path = os.path.join(folder, "conditions.yaml")
    with errors_of(path):
        with open(path) as file:
            conditions = yaml.safe_load(file)
    if not isinstance(conditions, dict):
        raise PlotError(f"{path}: a mapping of conditions expected")
    values = []
    for name in names:
        if name not in conditions:
            raise PlotError(f"{path}: no condition {name}")
        values.append(conditions[name])
    return path, values


def run_folders(folder):
    if not os.path.isdir(folder):
        raise PlotError(f"{folder}: no such parameter folder")
    with errors_of(folder):
        names = os.listdir(folder)
    runs = sorted((int(match.group(1)), name) for name in names
                  if (match := RUN_NAME.fullmatch(name)) and os.path.isdir(os.path.join(folder, name)))
    if not runs:
        raise PlotError(f"{folder}: no run folder")
    return [os.path.join(folder, name) for _, name in runs]


def data_file(run):
    with errors_of(run):
        names = sorted(name for name in os.listdir(run) if name.endswith(".data"))
    if len(names) > 1:
        raise PlotError(f"{run}: more than one .data file ({', '.join(names)})")
    return os.path.join(run, names[0]) if names else None


# LINEARITY

# Level 2k is tap k and level 2k - 1 the midpoint of taps k - 1 and k, counting
# levels from 1 as bench/figures.tcl does. Returns the signed INL of every
# level, level 1 first.
def level_inl(taps):
    lsb = (taps[-1] - taps[0]) / (2.0 * UNITS)
    if lsb <= 0:
        raise ValueError(f"tap {UNITS} ({taps[-1]} V) is not above tap 0 ({taps[0]} V)")

    levels = []
    for low, high in zip(taps[:-1], taps[1:]):
        levels += [(low + high) / 2.0, high]
    levels = levels[:-1]

    first = levels[0]
    step = (levels[-1] - first) / (len(levels) - 1)
    return [(level - first - index * step) / lsb for index, level in enumerate(levels)]


def read_mismatch(folder, partial):
    samples = {}
    skipped = 0
    for run in run_folders(folder):
        with errors_of(run):
            taps_path = os.path.join(run, "taps.txt")
            has_taps = os.path.isfile(taps_path)
            data_path = data_file(run)
            if not has_taps and data_path is None:
                if not partial:
                    raise PlotError(f"{run}: the run did not finish, as it holds no results (--partial skips it)")
                skipped += 1
                continue
            if data_path is None:
                raise PlotError(f"{run}: taps.txt but no .data file")
            if not has_taps:
                raise PlotError(f"{data_path}: no taps.txt beside it")

            conditions, (corner, seed) = read_conditions(run, ("corner", "seed"))
            if corner not in MISMATCH_CORNERS:
                raise PlotError(f"{conditions}: corner '{corner}' is not one of {', '.join(MISMATCH_CORNERS)}")
            if (corner, str(seed)) in samples:
                raise PlotError(f"{conditions}: a second run of {corner} seed {seed}")

            try:
                inl = level_inl(read_taps(taps_path))
            except ValueError as error:
                raise PlotError(f"{taps_path}: {error}") from error
            worst = max(abs(value) for value in inl)
            recorded = read_data(data_path, 3)[0]
            if abs(worst - recorded) > INL_ABSOLUTE_TOLERANCE + INL_RELATIVE_TOLERANCE * abs(recorded):
                raise PlotError(f"{data_path}: inl {recorded:.10g} LSB, but {taps_path} gives {worst:.10g} LSB")
            samples[(corner, str(seed))] = inl

    if not samples:
        raise PlotError(f"{folder}: no finished run")
    return samples, skipped


# SETTLING

def read_settle(folder, partial):
    points = {}
    skipped = 0
    for run in run_folders(folder):
        with errors_of(run):
            data_path = data_file(run)
            if data_path is None:
                if not partial:
                    raise PlotError(f"{run}: the run did not finish, as it holds no results (--partial skips it)")
                skipped += 1
                continue

            conditions, (corner, temperature, vdd) = read_conditions(run, ("corner", "temperature", "vdd"))
            if corner not in CORNERS:
                raise PlotError(f"{conditions}: corner '{corner}' is not one of {', '.join(CORNERS)}")
            key = (corner, number(vdd, f"{conditions}: vdd"), number(temperature, f"{conditions}: temperature"))
            if key in points:
                raise PlotError(f"{conditions}: a second run of {corner}, {vdd} V, {temperature} °C")
            points[key] = read_data(data_path, 1)[0] * 1e9

    if not points:
        raise PlotError(f"{folder}: no finished run")
    return points, skipped


# PLOTS

def title(text, skipped):
    if skipped:
        text += f", {skipped} unfinished run{'s' if skipped != 1 else ''} skipped"
    return text


def plot_inl(samples, skipped, path):
    corners = [corner for corner in MISMATCH_CORNERS if any(key[0] == corner for key in samples)]
    worst = max(abs(value) for inl in samples.values() for value in inl)
    reach = max(1.2 * INL_LIMIT, 1.1 * worst)
    codes = range(1, 2 * UNITS)
    text = title("Ladder INL with mismatch", skipped)

    figure = Figure(figsize=(7.0, 1.0 + 2.2 * len(corners)), layout="constrained")
    axes = figure.subplots(len(corners), 1, sharex=True, sharey=True, squeeze=False)[:, 0]
    for ax, corner in zip(axes, corners):
        curves = [inl for key, inl in sorted(samples.items()) if key[0] == corner]
        for inl in curves:
            ax.plot(codes, inl, linewidth=0.5, alpha=0.7, color=COLOURS[corner[:2]])
        for limit in (INL_LIMIT, -INL_LIMIT):
            ax.axhline(limit, color="black", linestyle="--", linewidth=0.8)
        corner_worst = max(abs(value) for inl in curves for value in inl)
        ax.set_title(f"{corner}, {len(curves)} samples, largest |INL| {corner_worst:.3f} LSB", fontsize=9)
        ax.set_ylabel("INL (LSB)")
        ax.grid(True, linewidth=0.3)
    axes[-1].set_xlabel("Code")
    axes[-1].set_xlim(0, 2 * UNITS)
    axes[-1].set_xticks(range(0, 2 * UNITS + 1, 32))
    axes[-1].set_ylim(-reach, reach)
    figure.suptitle(f"{text} (limit ±{INL_LIMIT:g} LSB)", fontsize=10)
    figure.savefig(path, dpi=120, metadata={"Title": text})


def plot_settle(points, skipped, path):
    text = title("Ladder settling time", skipped)
    figure = Figure(figsize=(6.4, 4.2), layout="constrained")
    ax = figure.subplots()

    supplies = sorted({key[1] for key in points})
    for corner in CORNERS:
        for order, vdd in enumerate(supplies):
            series = sorted((temperature, value) for (name, supply, temperature), value in points.items()
                            if name == corner and supply == vdd)
            if not series:
                continue
            ax.plot([point[0] for point in series], [point[1] for point in series],
                    marker=MARKERS[order % len(MARKERS)], linewidth=1.0, color=COLOURS[corner],
                    linestyle=("-", "--", ":", "-.")[order % 4], label=f"{corner}, {vdd:g} V")

    ax.axhline(SETTLE_LIMIT, color="black", linestyle="--", linewidth=0.8, label=f"limit {SETTLE_LIMIT:g} ns")
    ax.set_ylim(0, 1.15 * max(SETTLE_LIMIT, max(points.values())))
    ax.set_xticks(sorted({key[2] for key in points}))
    ax.set_xlabel("Temperature (°C)")
    ax.set_ylabel("Settling time (ns)")
    ax.grid(True, linewidth=0.3)
    ax.legend(fontsize=7, ncol=3, loc="lower center")
    ax.set_title(text, fontsize=10)
    figure.savefig(path, dpi=120, metadata={"Title": text})


# MAIN

def main(arguments):
    parser = argparse.ArgumentParser(prog="cace/plots.py")
    parser.add_argument("run_folder")
    parser.add_argument("image_folder")
    parser.add_argument("--partial", action="store_true", help="skip runs that did not finish")
    options = parser.parse_args(arguments)

    if not os.path.isdir(options.run_folder):
        raise PlotError(f"{options.run_folder}: no such run folder")
    parameters = os.path.join(options.run_folder, "parameters")
    mismatch_folder = os.path.join(parameters, "linearity_mismatch")
    settle_folder = os.path.join(parameters, "settle")
    samples, mismatch_skipped = read_mismatch(mismatch_folder, options.partial)
    points, settle_skipped = read_settle(settle_folder, options.partial)

    for folder, skipped in ((mismatch_folder, mismatch_skipped), (settle_folder, settle_skipped)):
        if skipped:
            print(f"skipped {skipped} unfinished run{'s' if skipped != 1 else ''} in {folder}")

    with errors_of(options.image_folder):
        os.makedirs(options.image_folder, exist_ok=True)
    inl_path = os.path.join(options.image_folder, INL_IMAGE)
    settle_path = os.path.join(options.image_folder, SETTLE_IMAGE)
    with errors_of(inl_path):
        plot_inl(samples, mismatch_skipped, inl_path)
    print(f"wrote {inl_path}: {len(samples)} runs")
    with errors_of(settle_path):
        plot_settle(points, settle_skipped, settle_path)
    print(f"wrote {settle_path}: {len(points)} runs")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
    except Exception as error:
        print(f"plots: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
