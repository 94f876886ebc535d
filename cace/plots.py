#!/usr/bin/env python3
import argparse
import math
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

STATES = 8  # attenuator states, 0 dB to -21 dB
STEP_DB = 3.0
STEP_ERROR_LIMIT = 0.25  # dB
BANDWIDTH_LIMIT = 100.0  # MHz
FIRST_FREQUENCY = 1e6  # Hz, where the benches take each state's own gain
STEP_ERROR_TOLERANCE = 1e-5  # dB, the figure's last printed digit
BANDWIDTH_ABSOLUTE_TOLERANCE = 2e3  # Hz, the figure's printed kHz and the data file's six digits
BANDWIDTH_RELATIVE_TOLERANCE = 1e-5
TYPICAL = ("tt", 1.8, 27.0)
STATE_COLOURS = ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown", "tab:pink", "tab:olive")
GAIN_FREQUENCY_IMAGE = "attenuator_gain_frequency.png"
STEP_ERROR_IMAGE = "attenuator_step_error_mismatch.png"
BANDWIDTH_IMAGE = "attenuator_bandwidth_temperature.png"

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


# Runs told apart by corner and seed, or by corner, supply and temperature.
# Each returns the key and how a second run of it is named.
def seed_key(conditions, corner, seed):
    return (corner, str(seed)), f"{corner} seed {seed}"


def supply_key(conditions, corner, temperature, vdd):
    key = (corner, number(vdd, f"{conditions}: vdd"), number(temperature, f"{conditions}: temperature"))
    return key, f"{corner}, {vdd} V, {temperature} °C"


# Every finished run of a parameter, read by read(run, data path) and kept
# under its key. A run with no .data file did not finish. Where a finished run
# also writes the file beside, one without the other is refused.
def read_runs(folder, partial, corners, names, key_of, read, beside=None):
    results = {}
    skipped = 0
    for run in run_folders(folder):
        with errors_of(run):
            data_path = data_file(run)
            if beside is not None:
                has_beside = os.path.isfile(os.path.join(run, beside))
                if data_path is None and has_beside:
                    raise PlotError(f"{run}: {beside} but no .data file")
                if data_path is not None and not has_beside:
                    raise PlotError(f"{data_path}: no {beside} beside it")
            if data_path is None:
                if not partial:
                    raise PlotError(f"{run}: the run did not finish, as it holds no results (--partial skips it)")
                skipped += 1
                continue

            conditions, values = read_conditions(run, names)
            corner = values[0]
            if corner not in corners:
                raise PlotError(f"{conditions}: corner '{corner}' is not one of {', '.join(corners)}")
            key, name = key_of(conditions, *values)
            if key in results:
                raise PlotError(f"{conditions}: a second run of {name}")
            results[key] = read(run, data_path)

    if not results:
        raise PlotError(f"{folder}: no finished run")
    return results, skipped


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


def read_ladder_sample(run, data_path):
    taps_path = os.path.join(run, "taps.txt")
    try:
        inl = level_inl(read_taps(taps_path))
    except ValueError as error:
        raise PlotError(f"{taps_path}: {error}") from error
    worst = max(abs(value) for value in inl)
    recorded = read_data(data_path, 3)[0]
    if abs(worst - recorded) > INL_ABSOLUTE_TOLERANCE + INL_RELATIVE_TOLERANCE * abs(recorded):
        raise PlotError(f"{data_path}: inl {recorded:.10g} LSB, but {taps_path} gives {worst:.10g} LSB")
    return inl


def read_mismatch(folder, partial):
    return read_runs(folder, partial, MISMATCH_CORNERS, ("corner", "seed"), seed_key, read_ladder_sample,
                     beside="taps.txt")


# SETTLING

def read_settle(folder, partial):
    return read_runs(folder, partial, CORNERS, ("corner", "temperature", "vdd"), supply_key,
                     lambda run, data_path: read_data(data_path, 1)[0] * 1e9)


# ATTENUATOR

# A wrdata file of the benches: a line of names, the frequency first, then
# one line a point
def read_sweep(path):
    lines = read_lines(path)
    where, names = lines[0]
    if len(names) != 2 or names[0] != "frequency":
        raise PlotError(f"{where}: the names 'frequency' and one column expected, found '{' '.join(names)}'")
    frequencies = []
    values = []
    for where, fields in lines[1:]:
        if len(fields) != 2:
            raise PlotError(f"{where}: 2 fields expected, found {len(fields)}")
        frequency, value = (number(field, where) for field in fields)
        if frequencies and not frequency > frequencies[-1]:
            raise PlotError(f"{where}: {fields[0]} Hz does not follow {frequencies[-1]:.10g} Hz")
        if not value > 0:
            raise PlotError(f"{where}: {names[1]} is {fields[1]}, not above 0")
        frequencies.append(frequency)
        values.append(value)
    if not frequencies:
        raise PlotError(f"{path}: no point")
    if abs(frequencies[0] - FIRST_FREQUENCY) > 1:
        raise PlotError(f"{path}: the sweep starts at {frequencies[0]:.10g} Hz, not {FIRST_FREQUENCY:g} Hz")
    return frequencies, values


def decibels(value):
    return 20 * math.log10(value)


# The first frequency at which the response is 3 dB below its first point,
# interpolated in dB against log frequency as bench/figures.tcl does
def corner_frequency(frequencies, values):
    target = decibels(values[0]) - 10 * math.log10(2)
    for index in range(1, len(values)):
        level = decibels(values[index])
        if level <= target:
            previous = decibels(values[index - 1])
            fraction = (previous - target) / (previous - level)
            low, high = math.log10(frequencies[index - 1]), math.log10(frequencies[index])
            return 10 ** (low + fraction * (high - low))
    raise ValueError(f"the response does not fall 3 dB by {frequencies[-1]:.10g} Hz")


# Signed gain(k) - gain(k+1) - 3 dB of every step, step 0 to 1 first
def step_errors(gains_db):
    return [near - far - STEP_DB for near, far in zip(gains_db[:-1], gains_db[1:])]


def read_gain_sample(run, data_path):
    gains = []
    for state in range(STATES):
        path = os.path.join(run, f"gain_{state}.txt")
        frequencies, values = read_sweep(path)
        if len(values) != 1:
            raise PlotError(f"{path}: one point expected, found {len(values)}")
        gains.append(decibels(values[0]))
    errors = step_errors(gains)
    worst = max(abs(error) for error in errors)
    recorded = read_data(data_path, 1)[0]
    if abs(worst - recorded) > STEP_ERROR_TOLERANCE:
        raise PlotError(f"{data_path}: step_error {recorded:.10g} dB, but the gain files give {worst:.10g} dB")
    return errors


def read_gain_mismatch(folder, partial):
    return read_runs(folder, partial, MISMATCH_CORNERS, ("corner", "seed"), seed_key, read_gain_sample)


# Each state's -3 dB frequency is held to the run's figures
def read_bandwidth_run(run, data_path):
    recorded = read_data(data_path, STATES + 1)
    sweeps = []
    for state in range(STATES):
        path = os.path.join(run, f"bandwidth_{state}.txt")
        sweep = read_sweep(path)
        try:
            frequency = corner_frequency(*sweep)
        except ValueError as error:
            raise PlotError(f"{path}: {error}") from error
        figure = recorded[state + 1]
        if abs(frequency - figure) > BANDWIDTH_ABSOLUTE_TOLERANCE + BANDWIDTH_RELATIVE_TOLERANCE * abs(figure):
            raise PlotError(f"{data_path}: bandwidth_{state} {figure:.10g} Hz, but {path} gives {frequency:.10g} Hz")
        sweeps.append(sweep)
    if recorded[0] != min(recorded[1:]):
        raise PlotError(f"{data_path}: bandwidth {recorded[0]:.10g} Hz is not the least of the states")
    return recorded[0], recorded[1:], sweeps


def read_bandwidth(folder, partial):
    return read_runs(folder, partial, CORNERS, ("corner", "temperature", "vdd"), supply_key, read_bandwidth_run)


# PLOTS

def title(text, skipped):
    if skipped:
        text += f", {skipped} unfinished run{'s' if skipped != 1 else ''} skipped"
    return text


def largest(values):
    return max(abs(value) for value in values)


# The mismatch sample of largest |value| at a corner, the greater key on a tie
def worst_sample(samples, corner):
    keys = [key for key in samples if key[0] == corner]
    return max(keys, key=lambda key: (largest(samples[key]), key))


# One panel a mismatch corner that has samples, sharing both axes
def corner_panels(samples, height):
    corners = [corner for corner in MISMATCH_CORNERS if any(key[0] == corner for key in samples)]
    figure = Figure(figsize=(7.0, 1.0 + height * len(corners)), layout="constrained")
    axes = figure.subplots(len(corners), 1, sharex=True, sharey=True, squeeze=False)[:, 0]
    return figure, corners, axes


def plot_inl(samples, skipped, path):
    worst = max(abs(value) for inl in samples.values() for value in inl)
    reach = max(1.2 * INL_LIMIT, 1.1 * worst)
    codes = range(1, 2 * UNITS)
    text = title("Ladder INL with mismatch", skipped)

    figure, corners, axes = corner_panels(samples, 2.2)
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


# One line a corner and supply, against temperature, with the limit dashed
def plot_against_temperature(ax, values, limit, unit):
    supplies = sorted({key[1] for key in values})
    for corner in CORNERS:
        for order, vdd in enumerate(supplies):
            series = sorted((temperature, value) for (name, supply, temperature), value in values.items()
                            if name == corner and supply == vdd)
            if not series:
                continue
            ax.plot([point[0] for point in series], [point[1] for point in series],
                    marker=MARKERS[order % len(MARKERS)], linewidth=1.0, color=COLOURS[corner],
                    linestyle=("-", "--", ":", "-.")[order % 4], label=f"{corner}, {vdd:g} V")

    ax.axhline(limit, color="black", linestyle="--", linewidth=0.8, label=f"limit {limit:g} {unit}")
    ax.set_ylim(0, 1.15 * max(limit, max(values.values())))
    ax.set_xticks(sorted({key[2] for key in values}))
    ax.set_xlabel("Temperature (°C)")
    ax.grid(True, linewidth=0.3)


def plot_settle(points, skipped, path):
    text = title("Ladder settling time", skipped)
    figure = Figure(figsize=(6.4, 4.2), layout="constrained")
    ax = figure.subplots()
    plot_against_temperature(ax, points, SETTLE_LIMIT, "ns")
    ax.set_ylabel("Settling time (ns)")
    ax.legend(fontsize=7, ncol=3, loc="lower center")
    ax.set_title(text, fontsize=10)
    figure.savefig(path, dpi=120, metadata={"Title": text})


def condition_name(key):
    corner, vdd, temperature = key
    return f"{corner}, {vdd:g} V, {temperature:g} °C"


def plot_gain_frequency(runs, path):
    least = min(runs, key=lambda key: (runs[key][0], key))
    keys = [TYPICAL] + ([least] if least != TYPICAL else [])
    text = "Attenuator gain against frequency"

    figure = Figure(figsize=(7.0, 1.0 + 3.0 * len(keys)), layout="constrained")
    axes = figure.subplots(len(keys), 1, sharex=True, sharey=True, squeeze=False)[:, 0]
    for ax, key in zip(axes, keys):
        bandwidth, bandwidths, sweeps = runs[key]
        for state, ((frequencies, values), corner) in enumerate(zip(sweeps, bandwidths)):
            levels = [decibels(value) for value in values]
            colour = STATE_COLOURS[state % len(STATE_COLOURS)]
            ax.semilogx(frequencies, levels, linewidth=1.0, color=colour,
                        label=f"state {state} ({-round(STEP_DB * state)} dB), {corner / 1e6:.0f} MHz")
            ax.plot([corner], [levels[0] - 10 * math.log10(2)], marker="o", markersize=3.5, color=colour)
        ax.axvline(BANDWIDTH_LIMIT * 1e6, color="black", linestyle="--", linewidth=0.8)
        label = "typical" if key == TYPICAL else "least bandwidth"
        ax.set_title(f"{condition_name(key)} ({label}), least bandwidth {bandwidth / 1e6:.1f} MHz", fontsize=9)
        ax.set_ylabel("Gain (dB)")
        ax.grid(True, which="both", linewidth=0.3)
        ax.legend(fontsize=7, ncol=2, loc="lower left")
    axes[-1].set_xlabel("Frequency (Hz)")
    axes[-1].set_ylim(-36, 3)
    figure.suptitle(f"{text} (dots at -3 dB, limit {BANDWIDTH_LIMIT:g} MHz dashed)", fontsize=10)
    figure.savefig(path, dpi=120, metadata={"Title": text})
    return len(keys)


# Returns the worst sample of each corner as (corner, seed, largest |error|)
def plot_step_error(samples, skipped, path):
    text = title("Attenuator step error with mismatch", skipped)
    reach = max(1.2 * STEP_ERROR_LIMIT, 1.1 * max(largest(errors) for errors in samples.values()))
    steps = range(STATES - 1)

    figure, corners, axes = corner_panels(samples, 2.0)
    worst = []
    for ax, corner in zip(axes, corners):
        keys = sorted(key for key in samples if key[0] == corner)
        for key in keys:
            ax.plot(steps, samples[key], linewidth=0.6, alpha=0.6, color=COLOURS[corner[:2]], marker=".", markersize=3)
        worst_key = worst_sample(samples, corner)
        worst.append((corner, worst_key[1], largest(samples[worst_key])))
        ax.plot(steps, samples[worst_key], linewidth=1.2, color="black", marker="o", markersize=3.5,
                label=f"worst, seed {worst_key[1]}, largest |error| {worst[-1][2]:.3f} dB")
        for limit in (STEP_ERROR_LIMIT, -STEP_ERROR_LIMIT):
            ax.axhline(limit, color="black", linestyle="--", linewidth=0.8)
        ax.set_title(f"{corner}, {len(keys)} samples", fontsize=9)
        ax.grid(True, linewidth=0.3)
        ax.legend(fontsize=8, loc="lower right")
    axes[-1].set_ylim(-reach, reach)
    axes[-1].set_xticks(list(steps), [f"{step} to {step + 1}" for step in steps])
    axes[-1].set_xlabel("Step (state)")
    figure.supylabel("gain(k) - gain(k+1) - 3 dB (dB)", fontsize=10)
    figure.suptitle(f"{text} (limit ±{STEP_ERROR_LIMIT:g} dB dashed)", fontsize=10)
    figure.savefig(path, dpi=120, metadata={"Title": text})
    return worst


def plot_bandwidth(runs, skipped, path):
    text = title("Attenuator bandwidth", skipped)
    figure = Figure(figsize=(6.4, 4.8), layout="constrained")
    ax = figure.subplots()
    plot_against_temperature(ax, {key: run[0] / 1e6 for key, run in runs.items()}, BANDWIDTH_LIMIT, "MHz")
    ax.set_ylabel("Least bandwidth of the eight states (MHz)")
    figure.legend(fontsize=7, ncol=4, loc="outside lower center")
    ax.set_title(text, fontsize=10)
    figure.savefig(path, dpi=120, metadata={"Title": text})


# MAIN

# Each parameter folder with its reader, every one read before the skipped
# runs are reported. Returns the folder, results and skipped count of each.
def read_parameters(parameters, partial, readers):
    results = []
    for name, read in readers:
        folder = os.path.join(parameters, name)
        results.append((folder, *read(folder, partial)))
    for folder, _, skipped in results:
        if skipped:
            print(f"skipped {skipped} unfinished run{'s' if skipped != 1 else ''} in {folder}")
    return results


def make_image_folder(folder):
    with errors_of(folder):
        os.makedirs(folder, exist_ok=True)


def ladder_plots(parameters, image_folder, partial):
    (_, samples, mismatch_skipped), (_, points, settle_skipped) = read_parameters(
        parameters, partial, (("linearity_mismatch", read_mismatch), ("settle", read_settle)))

    make_image_folder(image_folder)
    inl_path = os.path.join(image_folder, INL_IMAGE)
    settle_path = os.path.join(image_folder, SETTLE_IMAGE)
    with errors_of(inl_path):
        plot_inl(samples, mismatch_skipped, inl_path)
    print(f"wrote {inl_path}: {len(samples)} runs")
    with errors_of(settle_path):
        plot_settle(points, settle_skipped, settle_path)
    print(f"wrote {settle_path}: {len(points)} runs")


def attenuator_plots(parameters, image_folder, partial):
    (bandwidth_folder, runs, bandwidth_skipped), (_, samples, mismatch_skipped) = read_parameters(
        parameters, partial, (("bandwidth", read_bandwidth), ("gain_mismatch", read_gain_mismatch)))

    # The typical run must be there before any image is written
    if TYPICAL not in runs:
        raise PlotError(f"{bandwidth_folder}: no finished run at {condition_name(TYPICAL)}")

    make_image_folder(image_folder)
    frequency_path = os.path.join(image_folder, GAIN_FREQUENCY_IMAGE)
    step_path = os.path.join(image_folder, STEP_ERROR_IMAGE)
    bandwidth_path = os.path.join(image_folder, BANDWIDTH_IMAGE)
    with errors_of(frequency_path):
        count = plot_gain_frequency(runs, frequency_path)
    print(f"wrote {frequency_path}: {count} runs")
    with errors_of(step_path):
        worst = plot_step_error(samples, mismatch_skipped, step_path)
    print(f"wrote {step_path}: {len(samples)} runs")
    for corner, seed, error in worst:
        print(f"worst {corner} sample: seed {seed}, largest |step error| {error:.4f} dB")
    with errors_of(bandwidth_path):
        plot_bandwidth(runs, bandwidth_skipped, bandwidth_path)
    print(f"wrote {bandwidth_path}: {len(runs)} runs")


def main(arguments):
    parser = argparse.ArgumentParser(prog="cace/plots.py")
    parser.add_argument("run_folder")
    parser.add_argument("image_folder")
    parser.add_argument("--block", choices=("ladder", "attenuator"), default="ladder", help="the datasheet of the run")
    parser.add_argument("--partial", action="store_true", help="skip runs that did not finish")
    options = parser.parse_args(arguments)

    if not os.path.isdir(options.run_folder):
        raise PlotError(f"{options.run_folder}: no such run folder")
    parameters = os.path.join(options.run_folder, "parameters")
    if options.block == "ladder":
        ladder_plots(parameters, options.image_folder, options.partial)
    else:
        attenuator_plots(parameters, options.image_folder, options.partial)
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
