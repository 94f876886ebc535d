#!/usr/bin/env python3
import importlib.util
import itertools
import math
import os
import shutil
import struct
import subprocess
import sys
import tempfile

import yaml

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "cace", "plots.py")
RESULTS = os.path.join(ROOT, "cace", "results.tcl")
TIMEOUT = 120  # seconds for one run of the script

UNITS = 128
VREFP = 0.5
LSB = VREFP / (2 * UNITS)
INL_IMAGE = "ladder_inl_mismatch.png"
SETTLE_IMAGE = "ladder_settle_temperature.png"

# Made-up mismatch samples as (corner, seed, tap, bump in LSB). A single bump
# on tap k gives a largest |INL| of exactly the bump, at level index 2k - 1.
SAMPLES = [
    ("tt_mm", 1, 10, 0.1), ("tt_mm", 2, 20, -0.2), ("tt_mm", 3, 30, 0.3),
    ("ss_mm", 1, 40, -0.15), ("ss_mm", 2, 50, 0.3), ("ss_mm", 3, 60, -0.45),
]
SETTLE_CORNERS = ("tt", "ss")
SUPPLIES = (1.62, 1.8)
TEMPERATURES = (-40, 27, 125)

STATES = 8
FREQUENCIES = [1e6 * 10 ** (point / 40) for point in range(161)]
ATTENUATOR_IMAGES = ("attenuator_gain_frequency.png", "attenuator_step_error_mismatch.png",
                     "attenuator_bandwidth_temperature.png")
ATTENUATOR_TITLES = ("Attenuator gain against frequency", "Attenuator step error with mismatch",
                     "Attenuator bandwidth")
ATTENUATOR_COUNTS = (2, 6, 12)

# Made-up mismatch samples as (corner, seed, state, bump in dB). A bump on one
# state of straight 3 dB steps gives a largest step error of exactly the bump.
# The worst sample is the first run of tt_mm and ss_mm and the second of ff_mm.
GAIN_SAMPLES = [
    ("tt_mm", 1, 3, 0.12), ("tt_mm", 2, 5, -0.07), ("ss_mm", 1, 0, 0.2),
    ("ss_mm", 2, 7, -0.15), ("ff_mm", 1, 2, 0.09), ("ff_mm", 2, 4, -0.11),
]
WORST_LINES = (
    "worst tt_mm sample: seed 1, largest |step error| 0.1200 dB",
    "worst ss_mm sample: seed 1, largest |step error| 0.2000 dB",
    "worst ff_mm sample: seed 2, largest |step error| 0.1100 dB",
)

# Set by main, where the attenuator's run is built once and copied for each case
scratch_folder = None


# FAKE RUN FOLDERS

def straight_taps(bumps=()):
    taps = [2 * LSB * tap for tap in range(UNITS + 1)]
    for tap, bump in bumps:
        taps[tap] += bump * LSB
    return taps


def write(path, text):
    with open(path, "w") as file:
        file.write(text)


def lines_of(path):
    with open(path) as file:
        return file.readlines()


def fields_of(path):
    with open(path) as file:
        return file.read().split()


# Every corner, supply and temperature of the settle and bandwidth runs, with
# the run's index
def supply_conditions():
    return enumerate(itertools.product(SETTLE_CORNERS, SUPPLIES, TEMPERATURES))


def conditions(corner, **others):
    values = {"N": 0, "corner": corner, "seed": "1", "temperature": "27", "vdd": "1.8", "vrefp": "0.5"}
    values.update({name: str(value) for name, value in others.items()})
    return yaml.safe_dump(values)


def mismatch_run(folder, index, corner, seed, taps, inl):
    run = os.path.join(folder, "parameters", "linearity_mismatch", f"run_{index:02d}")
    os.makedirs(run)
    write(os.path.join(run, "conditions.yaml"), conditions(corner, seed=seed))
    write(os.path.join(run, "taps.txt"), "".join(f"{tap} {voltage!r}\n" for tap, voltage in enumerate(taps)))
    write(os.path.join(run, f"ladder_linearity_{index}.data"), f"{inl} 0.0123 0.000145\n")
    return run


def settle_run(folder, index, corner, vdd, temperature, seconds):
    run = os.path.join(folder, "parameters", "settle", f"run_{index:02d}")
    os.makedirs(run)
    write(os.path.join(run, "conditions.yaml"), conditions(corner, vdd=vdd, temperature=temperature))
    # N differs from the folder number so that the script must find the file
    write(os.path.join(run, f"ladder_settle_{40 - index}.data"), f"{seconds}\n")
    return run


def build_run(folder, samples=SAMPLES):
    os.makedirs(os.path.join(folder, "parameters", "linearity_mismatch"))
    write(os.path.join(folder, "parameters", "linearity_mismatch", "ladder_linearity.sch"), "v {}\n")
    mismatch = []
    for index, (corner, seed, tap, bump) in enumerate(samples):
        mismatch.append(mismatch_run(folder, index, corner, seed, straight_taps([(tap, bump)]), f"{abs(bump):.6g}"))
    settle = []
    for index, (corner, vdd, temperature) in supply_conditions():
        seconds = (3.0 + 0.5 * SETTLE_CORNERS.index(corner) + (1.8 - vdd) + temperature / 100) * 1e-9
        settle.append(settle_run(folder, index, corner, vdd, temperature, f"{seconds:.5g}"))
    return mismatch, settle


def data_path(run):
    return os.path.join(run, next(name for name in os.listdir(run) if name.endswith(".data")))


# The data file is written by cace/results.tcl from the wrdata files, as in a
# CACE run, so that the script is held to bench/figures.tcl
def write_results(run, kind, data, figures):
    result = subprocess.run(["tclsh", RESULTS, kind, data] + figures, cwd=run, capture_output=True,
                            text=True, timeout=TIMEOUT)
    if result.returncode != 0:
        raise RuntimeError(f"cace/results.tcl {kind} failed in {run}: {' '.join(result.stderr.split())}")


def sweep_text(name, points):
    return f" frequency         {name}\n" + "".join(f" {frequency:.10e}  {value:.10e}\n" for frequency, value in points)


def pole(state, corner, vdd, temperature):
    return 1e6 * (300 + 20 * state - 40 * SETTLE_CORNERS.index(corner) + 100 * (vdd - 1.8) - 0.3 * temperature)


def response(state, frequency, pole_frequency):
    return 10 ** (-3 * state / 20) / (1 + (frequency / pole_frequency) ** 2) ** 0.5


def make_attenuator_run(folder):
    mismatch = os.path.join(folder, "parameters", "gain_mismatch")
    for index, (corner, seed, bumped, bump) in enumerate(GAIN_SAMPLES):
        run = os.path.join(mismatch, f"run_{index:02d}")
        os.makedirs(run)
        write(os.path.join(run, "conditions.yaml"), conditions(corner, seed=seed))
        for state in range(STATES):
            gain = 10 ** ((-3 * state + (bump if state == bumped else 0)) / 20)
            write(os.path.join(run, f"gain_{state}.txt"), sweep_text("gain", [(1e6, gain)]))
        write_results(run, "gain", f"attenuator_gain_{index}.data", ["step_error_db"])

    bandwidth = os.path.join(folder, "parameters", "bandwidth")
    for index, (corner, vdd, temperature) in supply_conditions():
        run = os.path.join(bandwidth, f"run_{index:02d}")
        os.makedirs(run)
        write(os.path.join(run, "conditions.yaml"), conditions(corner, vdd=vdd, temperature=temperature))
        for state in range(STATES):
            corner_frequency = pole(state, corner, vdd, temperature)
            points = [(frequency, response(state, frequency, corner_frequency)) for frequency in FREQUENCIES]
            write(os.path.join(run, f"bandwidth_{state}.txt"), sweep_text("response", points))
        figures = ["bandwidth_mhz"] + [f"bandwidth_{state}_mhz" for state in range(STATES)]
        write_results(run, "bandwidth", f"attenuator_bandwidth_{index}.data", figures)


def runs_of(folder, parameter):
    parent = os.path.join(folder, "parameters", parameter)
    return [os.path.join(parent, name) for name in sorted(os.listdir(parent))]


# Returns the mismatch runs and the bandwidth runs, the typical one (tt,
# 1.8 V, 27 C) at index 4 and the one of least bandwidth (ss, 1.62 V, 125 C)
# at index 8
def build_attenuator_run(folder):
    template = os.path.join(scratch_folder, "attenuator_run")
    if not os.path.isdir(template):
        shutil.rmtree(template + "_partial", ignore_errors=True)
        make_attenuator_run(template + "_partial")
        os.rename(template + "_partial", template)
    shutil.copytree(template, folder)
    return runs_of(folder, "gain_mismatch"), runs_of(folder, "bandwidth")


# RUNNING THE SCRIPT

def run_script(run, images, partial=False, block=None):
    command = [sys.executable, SCRIPT, run, images] + (["--partial"] if partial else [])
    command += ["--block", block] if block else []
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    return result.returncode, result.stdout, result.stderr


def png_title(path):
    with open(path, "rb") as file:
        content = file.read()
    if content[:8] != b"\x89PNG\r\n\x1a\n":
        return None
    position = 8
    while position + 8 <= len(content):
        length, kind = struct.unpack(">I4s", content[position:position + 8])
        data = content[position + 8:position + 8 + length]
        if kind == b"tEXt":
            keyword, _, text = data.partition(b"\0")
            if keyword == b"Title":
                return text.decode("latin-1")
        position += 12 + length
    return None


def expect_lines(stdout, expected):
    lines = stdout.splitlines()
    for line in expected:
        if line not in lines:
            return f"no line '{line}' in: {' | '.join(lines)}"
    return None


def expect_images(images, stdout, counts, titles, names=(INL_IMAGE, SETTLE_IMAGE)):
    for name, count, title in zip(names, counts, titles):
        path = os.path.join(images, name)
        problem = expect_lines(stdout, [f"wrote {path}: {count} runs"])
        if problem:
            return problem
        found = png_title(path) if os.path.isfile(path) else None
        if found is None:
            return f"{name} is missing or is not a PNG with a title"
        if found != title:
            return f"{name} has the title '{found}', expected '{title}'"
    return None


def expect_pass(result, images, counts=(6, 12), titles=("Ladder INL with mismatch", "Ladder settling time"),
                names=(INL_IMAGE, SETTLE_IMAGE)):
    code, stdout, stderr = result
    if code != 0:
        return f"expected exit 0, got {code}: {' '.join(stderr.split()) or 'no stderr'}"
    return expect_images(images, stdout, counts, titles, names)


def expect_attenuator_pass(result, images, counts=ATTENUATOR_COUNTS, titles=ATTENUATOR_TITLES):
    return expect_pass(result, images, counts, titles, ATTENUATOR_IMAGES)


def run_attenuator(run, images, partial=False):
    return run_script(run, images, partial, block="attenuator")


def expect_failure(result, images, path, reason):
    code, stdout, stderr = result
    said = " ".join(stderr.split()) or "no stderr"
    if code != 1:
        return f"expected exit 1, got {code}: {said}"
    if "Traceback" in stderr:
        return f"the script crashed: {said}"
    if not stderr.startswith(f"plots: {path}"):
        return f"the message does not begin with {path}: {said}"
    if reason not in stderr:
        return f"the message does not say '{reason}': {said}"
    if os.path.isdir(images) and os.listdir(images):
        return f"images were written although the run failed: {', '.join(os.listdir(images))}"
    return None


def load_plots():
    spec = importlib.util.spec_from_file_location("plots", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# CASES

def case_good(folder, images):
    build_run(folder)
    return expect_pass(run_script(folder, images), images)


def case_hand_calculated(plots):
    # Levels 126 and 128 move by half an LSB and level 127 by a whole one
    inl = plots.level_inl(straight_taps([(64, 1.0)]))
    if len(inl) != 2 * UNITS - 1:
        return f"{len(inl)} levels, expected 255"
    worst = max(range(len(inl)), key=lambda index: abs(inl[index]))
    if worst != 127 or abs(inl[127] - 1.0) > 1e-12:
        return f"largest |INL| {abs(inl[worst])} LSB at level index {worst}, expected 1.0 at 127"
    if abs(inl[126] - 0.5) > 1e-12 or abs(inl[128] - 0.5) > 1e-12 or abs(inl[0]) > 1e-12 or abs(inl[-1]) > 1e-12:
        return f"levels 0, 126, 128, 254 give {inl[0]}, {inl[126]}, {inl[128]}, {inl[-1]} LSB, expected 0, 0.5, 0.5, 0"
    return None


def case_hand_calculated_run(folder, images):
    build_run(folder, [("tt_mm", 1, 64, 1.0)] + SAMPLES[1:])
    return expect_pass(run_script(folder, images), images)


def case_worst_order(plots):
    for bumps, index in (([(20, 0.3), (100, -0.7)], 199), ([(20, -0.7), (100, 0.3)], 39)):
        inl = plots.level_inl(straight_taps(bumps))
        worst = max(range(len(inl)), key=lambda level: abs(inl[level]))
        if worst != index or abs(abs(inl[worst]) - 0.7) > 1e-12:
            return f"bumps {bumps}: largest |INL| {abs(inl[worst])} LSB at {worst}, expected 0.7 at {index}"
    return None


def case_inl_disagrees(folder, images):
    mismatch, _ = build_run(folder)
    write(data_path(mismatch[4]), "0.25 0.0123 0.000145\n")
    return expect_failure(run_script(folder, images), images, data_path(mismatch[4]), "inl 0.25 LSB")


def case_inl_inside_tolerance(folder, images):
    # True INL 1.0 LSB, so the tolerance is 1.0001e-4 LSB
    mismatch, _ = build_run(folder, [("tt_mm", 1, 64, 1.0)])
    write(data_path(mismatch[0]), "1.0001 0.0123 0.000145\n")
    return expect_pass(run_script(folder, images), images, counts=(1, 12))


def case_inl_past_tolerance(folder, images):
    mismatch, _ = build_run(folder, [("tt_mm", 1, 64, 1.0)])
    write(data_path(mismatch[0]), "1.000102 0.0123 0.000145\n")
    return expect_failure(run_script(folder, images), images, data_path(mismatch[0]), "inl 1.000102 LSB")


def case_inl_past_tolerance_below(folder, images):
    mismatch, _ = build_run(folder, [("tt_mm", 1, 64, 1.0)])
    write(data_path(mismatch[0]), "0.999898 0.0123 0.000145\n")
    return expect_failure(run_script(folder, images), images, data_path(mismatch[0]), "inl 0.999898 LSB")


def case_taps_128_lines(folder, images):
    mismatch, _ = build_run(folder)
    path = os.path.join(mismatch[2], "taps.txt")
    lines = lines_of(path)
    write(path, "".join(lines[:-1]))
    return expect_failure(run_script(folder, images), images, path, "129 taps expected, found 128")


def case_taps_unparsed_line(folder, images):
    mismatch, _ = build_run(folder)
    path = os.path.join(mismatch[1], "taps.txt")
    lines = lines_of(path)
    lines[64] = "64 v(xdut.t64)\n"
    write(path, "".join(lines))
    return expect_failure(run_script(folder, images), images, f"{path}:65", "'v(xdut.t64)' is not a number")


def case_data_garbled(folder, images):
    mismatch, _ = build_run(folder)
    write(data_path(mismatch[3]), "0.15 nan 0.000145\n")
    return expect_failure(run_script(folder, images), images, data_path(mismatch[3]), "'nan' is not a number")


def case_settle_garbled(folder, images):
    _, settle = build_run(folder)
    write(data_path(settle[5]), "4.1e-09s\n")
    return expect_failure(run_script(folder, images), images, data_path(settle[5]), "'4.1e-09s' is not a number")


def case_settle_empty(folder, images):
    _, settle = build_run(folder)
    write(data_path(settle[7]), "\n")
    return expect_failure(run_script(folder, images), images, data_path(settle[7]), "is empty")


def case_taps_reversed(folder, images):
    mismatch, _ = build_run(folder)
    path = os.path.join(mismatch[0], "taps.txt")
    taps = straight_taps()[::-1]
    write(path, "".join(f"{tap} {voltage!r}\n" for tap, voltage in enumerate(taps)))
    return expect_failure(run_script(folder, images), images, path, "is not above tap 0")


def case_mismatch_corner(folder, images):
    mismatch, _ = build_run(folder)
    path = os.path.join(mismatch[3], "conditions.yaml")
    write(path, conditions("ss", seed=1))
    return expect_failure(run_script(folder, images), images, path, "corner 'ss' is not one of")


def case_settle_two_lines(folder, images):
    _, settle = build_run(folder)
    write(data_path(settle[2]), "4.2e-09\n4.3e-09\n")
    return expect_failure(run_script(folder, images), images, data_path(settle[2]), "one line expected, found 2")


def case_settle_two_data_files(folder, images):
    _, settle = build_run(folder)
    write(os.path.join(settle[6], "ladder_settle_99.data"), "4.2e-09\n")
    return expect_failure(run_script(folder, images), images, settle[6], "more than one .data file")


def case_taps_without_data(folder, images):
    mismatch, _ = build_run(folder)
    os.remove(data_path(mismatch[2]))
    return expect_failure(run_script(folder, images), images, mismatch[2], "taps.txt but no .data file")


def case_data_without_taps(folder, images):
    mismatch, _ = build_run(folder)
    os.remove(os.path.join(mismatch[5], "taps.txt"))
    return expect_failure(run_script(folder, images), images, data_path(mismatch[5]), "no taps.txt beside it")


def case_conditions_garbled(folder, images):
    _, settle = build_run(folder)
    path = os.path.join(settle[3], "conditions.yaml")
    write(path, "corner: [tt\n")
    return expect_failure(run_script(folder, images), images, path, "ParserError")


def case_settle_duplicate(folder, images):
    _, settle = build_run(folder)
    path = os.path.join(settle[4], "conditions.yaml")
    write(path, conditions("tt", vdd=1.62, temperature=27))
    return expect_failure(run_script(folder, images), images, path, "a second run of tt, 1.62 V, 27")


def unfinished(folder):
    mismatch, settle = build_run(folder)
    os.remove(data_path(mismatch[4]))
    os.remove(os.path.join(mismatch[4], "taps.txt"))
    for run in settle[0], settle[11]:
        os.remove(data_path(run))
    return mismatch, settle


def case_unfinished(folder, images):
    mismatch, _ = unfinished(folder)
    return expect_failure(run_script(folder, images), images, mismatch[4], "did not finish")


def case_unfinished_partial(folder, images):
    mismatch, settle = unfinished(folder)
    result = run_script(folder, images, partial=True)
    problem = expect_pass(result, images, counts=(5, 10),
                          titles=("Ladder INL with mismatch, 1 unfinished run skipped",
                                  "Ladder settling time, 2 unfinished runs skipped"))
    return problem or expect_lines(result[1], [
        f"skipped {count} in {os.path.join(folder, 'parameters', parameter)}"
        for count, parameter in (("1 unfinished run", "linearity_mismatch"), ("2 unfinished runs", "settle"))])


def case_no_mismatch_finished(folder, images):
    mismatch, _ = build_run(folder)
    for run in mismatch:
        os.remove(data_path(run))
        os.remove(os.path.join(run, "taps.txt"))
    return expect_failure(run_script(folder, images, partial=True), images,
                          os.path.join(folder, "parameters", "linearity_mismatch"), "no finished run")


def case_no_settle_finished(folder, images):
    _, settle = build_run(folder)
    for run in settle:
        os.remove(data_path(run))
    return expect_failure(run_script(folder, images, partial=True), images,
                          os.path.join(folder, "parameters", "settle"), "no finished run")


def case_missing_run_folder(folder, images):
    missing = os.path.join(folder, "RUN_missing")
    return expect_failure(run_script(missing, images), images, missing, "no such run folder")


def case_missing_parameter_folder(folder, images):
    build_run(folder)
    shutil.rmtree(os.path.join(folder, "parameters", "settle"))
    return expect_failure(run_script(folder, images), images, os.path.join(folder, "parameters", "settle"),
                          "no such parameter folder")


# ATTENUATOR CASES

def case_corner_frequency(plots):
    # 3.0103 dB into a 6 dB fall over the decade from 100 MHz
    found = plots.corner_frequency([1e6, 1e8, 1e9], [1.0, 1.0, 10 ** (-6 / 20)])
    expected = 10 ** (8 + 10 * math.log10(2) / 6)
    if abs(found - expected) > 1e-6 * expected:
        return f"{found} Hz, expected {expected} Hz"
    try:
        plots.corner_frequency([1e6, 1e7], [1.0, 0.8])
    except ValueError as error:
        if "does not fall 3 dB" not in str(error):
            return f"a sweep that does not fall 3 dB gave '{error}'"
        return None
    return "a sweep that does not fall 3 dB gave a frequency"


def case_step_errors(plots):
    errors = plots.step_errors([0.0, -3.1, -6.0, -8.95, -12.0])
    expected = [0.1, -0.1, -0.05, 0.05]
    if any(abs(error - value) > 1e-12 for error, value in zip(errors, expected)) or len(errors) != 4:
        return f"{errors}, expected {expected}"
    return None


def case_worst_sample(plots):
    # The larger ss_mm sample must not count at tt_mm
    for first, second, expected in (([0.1, -0.3], [0.2], "1"), ([0.2], [0.1, -0.3], "2")):
        samples = {("tt_mm", "1"): first, ("tt_mm", "2"): second, ("ss_mm", "1"): [0.9]}
        found = plots.worst_sample(samples, "tt_mm")
        if found != ("tt_mm", expected):
            return f"tt_mm seeds 1 and 2 at {first} and {second}: worst {found}, expected seed {expected}"
    return None


def case_attenuator_good(folder, images):
    build_attenuator_run(folder)
    result = run_attenuator(folder, images)
    return expect_attenuator_pass(result, images) or expect_lines(result[1], WORST_LINES)


def case_attenuator_typical_least(folder, images):
    # Only the runs above the typical one are left, so the gain plot has one panel
    _, bandwidth = build_attenuator_run(folder)
    for run in bandwidth[1], bandwidth[2], *bandwidth[5:]:
        shutil.rmtree(run)
    return expect_attenuator_pass(run_attenuator(folder, images), images, counts=(1, 6, 3))


def case_bandwidth_disagrees(folder, images):
    _, bandwidth = build_attenuator_run(folder)
    path = data_path(bandwidth[3])
    fields = fields_of(path)
    fields[4] = f"{float(fields[4]) * 1.01:.6g}"
    write(path, " ".join(fields) + "\n")
    return expect_failure(run_attenuator(folder, images), images, path, "bandwidth_3")


def case_bandwidth_not_least(folder, images):
    _, bandwidth = build_attenuator_run(folder)
    path = data_path(bandwidth[2])
    fields = fields_of(path)
    fields[0] = "1e+09"
    write(path, " ".join(fields) + "\n")
    return expect_failure(run_attenuator(folder, images), images, path, "is not the least of the states")


def case_bandwidth_fields(folder, images):
    _, bandwidth = build_attenuator_run(folder)
    path = data_path(bandwidth[5])
    fields = fields_of(path)
    write(path, " ".join(fields[:-1]) + "\n")
    return expect_failure(run_attenuator(folder, images), images, path, "9 fields expected, found 8")


def case_sweep_garbled(folder, images):
    _, bandwidth = build_attenuator_run(folder)
    path = os.path.join(bandwidth[4], "bandwidth_2.txt")
    lines = lines_of(path)
    lines[30] = f" {FREQUENCIES[29]:.10e}  nan\n"
    write(path, "".join(lines))
    return expect_failure(run_attenuator(folder, images), images, f"{path}:31", "'nan' is not a number")


def case_sweep_missing(folder, images):
    _, bandwidth = build_attenuator_run(folder)
    path = os.path.join(bandwidth[1], "bandwidth_5.txt")
    os.remove(path)
    return expect_failure(run_attenuator(folder, images), images, path, "FileNotFoundError")


def case_sweep_flat(folder, images):
    _, bandwidth = build_attenuator_run(folder)
    path = os.path.join(bandwidth[0], "bandwidth_6.txt")
    write(path, sweep_text("response", [(frequency, 0.125) for frequency in FREQUENCIES]))
    return expect_failure(run_attenuator(folder, images), images, path, "does not fall 3 dB")


def case_sweep_start(folder, images):
    _, bandwidth = build_attenuator_run(folder)
    path = os.path.join(bandwidth[7], "bandwidth_1.txt")
    lines = lines_of(path)
    write(path, lines[0] + "".join(lines[2:]))
    return expect_failure(run_attenuator(folder, images), images, path, "not 1e+06 Hz")


def case_sweep_header(folder, images):
    _, bandwidth = build_attenuator_run(folder)
    path = os.path.join(bandwidth[9], "bandwidth_0.txt")
    lines = lines_of(path)
    write(path, "".join(lines[1:]))
    return expect_failure(run_attenuator(folder, images), images, f"{path}:1", "'frequency' and one column expected")


def case_gain_garbled(folder, images):
    mismatch, _ = build_attenuator_run(folder)
    path = os.path.join(mismatch[2], "gain_4.txt")
    write(path, sweep_text("gain", [(1e6, 0.25)]).replace("2.5000000000e-01", "2.5e-01.3"))
    return expect_failure(run_attenuator(folder, images), images, f"{path}:2", "'2.5e-01.3' is not a number")


def case_gain_missing(folder, images):
    mismatch, _ = build_attenuator_run(folder)
    path = os.path.join(mismatch[1], "gain_6.txt")
    os.remove(path)
    return expect_failure(run_attenuator(folder, images), images, path, "FileNotFoundError")


def case_gain_two_points(folder, images):
    mismatch, _ = build_attenuator_run(folder)
    path = os.path.join(mismatch[3], "gain_0.txt")
    write(path, sweep_text("gain", [(1e6, 1.0), (2e6, 1.0)]))
    return expect_failure(run_attenuator(folder, images), images, path, "one point expected, found 2")


def case_step_error_disagrees(folder, images):
    mismatch, _ = build_attenuator_run(folder)
    write(data_path(mismatch[1]), "0.3\n")
    return expect_failure(run_attenuator(folder, images), images, data_path(mismatch[1]), "step_error 0.3 dB")


def case_step_error_disagrees_ff(folder, images):
    mismatch, _ = build_attenuator_run(folder)
    write(data_path(mismatch[5]), "0.2\n")
    return expect_failure(run_attenuator(folder, images), images, data_path(mismatch[5]),
                          "step_error 0.2 dB, but the gain files give 0.1")


def case_step_error_inside_tolerance(folder, images):
    mismatch, _ = build_attenuator_run(folder)
    write(data_path(mismatch[0]), "0.120009\n")
    return expect_attenuator_pass(run_attenuator(folder, images), images)


def case_step_error_past_tolerance(folder, images):
    mismatch, _ = build_attenuator_run(folder)
    write(data_path(mismatch[0]), "0.120011\n")
    return expect_failure(run_attenuator(folder, images), images, data_path(mismatch[0]), "step_error 0.120011 dB")


def case_step_error_past_tolerance_below(folder, images):
    mismatch, _ = build_attenuator_run(folder)
    write(data_path(mismatch[0]), "0.119989\n")
    return expect_failure(run_attenuator(folder, images), images, data_path(mismatch[0]), "step_error 0.119989 dB")


def case_no_typical_run(folder, images):
    _, bandwidth = build_attenuator_run(folder)
    shutil.rmtree(bandwidth[4])
    return expect_failure(run_attenuator(folder, images), images, os.path.join(folder, "parameters", "bandwidth"),
                          "no finished run at tt, 1.8 V, 27 °C")


def case_gain_mismatch_corner(folder, images):
    mismatch, _ = build_attenuator_run(folder)
    path = os.path.join(mismatch[2], "conditions.yaml")
    write(path, conditions("tt", seed=3))
    return expect_failure(run_attenuator(folder, images), images, path,
                          "corner 'tt' is not one of tt_mm, ss_mm, ff_mm")


def case_gain_mismatch_other_corner(folder, images):
    mismatch, _ = build_attenuator_run(folder)
    path = os.path.join(mismatch[5], "conditions.yaml")
    write(path, conditions("sf_mm", seed=2))
    return expect_failure(run_attenuator(folder, images), images, path, "corner 'sf_mm' is not one of")


def case_gain_mismatch_duplicate(folder, images):
    mismatch, _ = build_attenuator_run(folder)
    path = os.path.join(mismatch[3], "conditions.yaml")
    write(path, conditions("tt_mm", seed=1))
    return expect_failure(run_attenuator(folder, images), images, path, "a second run of tt_mm seed 1")


def case_gain_mismatch_no_seed(folder, images):
    mismatch, _ = build_attenuator_run(folder)
    path = os.path.join(mismatch[3], "conditions.yaml")
    write(path, yaml.safe_dump({"N": 0, "corner": "ss_mm", "temperature": "27", "vdd": "1.8"}))
    return expect_failure(run_attenuator(folder, images), images, path, "no condition seed")


def case_gain_mismatch_duplicate_later(folder, images):
    # The first ff_mm run takes seed 2, so the second is the one refused
    mismatch, _ = build_attenuator_run(folder)
    write(os.path.join(mismatch[4], "conditions.yaml"), conditions("ff_mm", seed=2))
    return expect_failure(run_attenuator(folder, images), images, os.path.join(mismatch[5], "conditions.yaml"),
                          "a second run of ff_mm seed 2")


def case_bandwidth_duplicate(folder, images):
    _, bandwidth = build_attenuator_run(folder)
    path = os.path.join(bandwidth[4], "conditions.yaml")
    write(path, conditions("tt", vdd=1.8, temperature=-40))
    return expect_failure(run_attenuator(folder, images), images, path, "a second run of tt, 1.8 V, -40")


def case_attenuator_unfinished(folder, images):
    _, bandwidth = build_attenuator_run(folder)
    os.remove(data_path(bandwidth[2]))
    return expect_failure(run_attenuator(folder, images), images, bandwidth[2], "did not finish")


def case_attenuator_unfinished_partial(folder, images):
    mismatch, bandwidth = build_attenuator_run(folder)
    os.remove(data_path(bandwidth[2]))
    os.remove(data_path(mismatch[3]))
    result = run_attenuator(folder, images, partial=True)
    titles = (ATTENUATOR_TITLES[0], f"{ATTENUATOR_TITLES[1]}, 1 unfinished run skipped",
              f"{ATTENUATOR_TITLES[2]}, 1 unfinished run skipped")
    problem = expect_attenuator_pass(result, images, counts=(2, 5, 11), titles=titles)
    return problem or expect_lines(result[1], [
        f"skipped 1 unfinished run in {os.path.join(folder, 'parameters', parameter)}"
        for parameter in ("bandwidth", "gain_mismatch")])


def case_attenuator_missing_parameter_folder(folder, images):
    build_attenuator_run(folder)
    shutil.rmtree(os.path.join(folder, "parameters", "gain_mismatch"))
    return expect_failure(run_attenuator(folder, images), images, os.path.join(folder, "parameters", "gain_mismatch"),
                          "no such parameter folder")


FOLDER_CASES = [
    ("good", case_good),
    ("hand_calculated_run", case_hand_calculated_run),
    ("inl_disagrees", case_inl_disagrees),
    ("inl_inside_tolerance", case_inl_inside_tolerance),
    ("inl_past_tolerance", case_inl_past_tolerance),
    ("inl_past_tolerance_below", case_inl_past_tolerance_below),
    ("taps_128_lines", case_taps_128_lines),
    ("taps_unparsed_line", case_taps_unparsed_line),
    ("data_garbled", case_data_garbled),
    ("settle_garbled", case_settle_garbled),
    ("settle_empty", case_settle_empty),
    ("taps_reversed", case_taps_reversed),
    ("mismatch_corner", case_mismatch_corner),
    ("settle_two_lines", case_settle_two_lines),
    ("settle_two_data_files", case_settle_two_data_files),
    ("taps_without_data", case_taps_without_data),
    ("data_without_taps", case_data_without_taps),
    ("conditions_garbled", case_conditions_garbled),
    ("settle_duplicate", case_settle_duplicate),
    ("unfinished", case_unfinished),
    ("unfinished_partial", case_unfinished_partial),
    ("no_mismatch_finished", case_no_mismatch_finished),
    ("no_settle_finished", case_no_settle_finished),
    ("missing_run_folder", case_missing_run_folder),
    ("missing_parameter_folder", case_missing_parameter_folder),
    ("attenuator_good", case_attenuator_good),
    ("attenuator_typical_least", case_attenuator_typical_least),
    ("bandwidth_disagrees", case_bandwidth_disagrees),
    ("bandwidth_not_least", case_bandwidth_not_least),
    ("bandwidth_fields", case_bandwidth_fields),
    ("sweep_garbled", case_sweep_garbled),
    ("sweep_missing", case_sweep_missing),
    ("sweep_flat", case_sweep_flat),
    ("sweep_start", case_sweep_start),
    ("sweep_header", case_sweep_header),
    ("gain_garbled", case_gain_garbled),
    ("gain_missing", case_gain_missing),
    ("gain_two_points", case_gain_two_points),
    ("step_error_disagrees", case_step_error_disagrees),
    ("step_error_inside_tolerance", case_step_error_inside_tolerance),
    ("step_error_past_tolerance", case_step_error_past_tolerance),
    ("step_error_past_tolerance_below", case_step_error_past_tolerance_below),
    ("step_error_disagrees_ff", case_step_error_disagrees_ff),
    ("no_typical_run", case_no_typical_run),
    ("gain_mismatch_corner", case_gain_mismatch_corner),
    ("gain_mismatch_other_corner", case_gain_mismatch_other_corner),
    ("gain_mismatch_duplicate", case_gain_mismatch_duplicate),
    ("gain_mismatch_duplicate_later", case_gain_mismatch_duplicate_later),
    ("gain_mismatch_no_seed", case_gain_mismatch_no_seed),
    ("bandwidth_duplicate", case_bandwidth_duplicate),
    ("attenuator_unfinished", case_attenuator_unfinished),
    ("attenuator_unfinished_partial", case_attenuator_unfinished_partial),
    ("attenuator_missing_parameter_folder", case_attenuator_missing_parameter_folder),
]
MODULE_CASES = [
    ("hand_calculated", case_hand_calculated),
    ("worst_order", case_worst_order),
    ("corner_frequency", case_corner_frequency),
    ("step_errors", case_step_errors),
    ("worst_sample", case_worst_sample),
]


def report(name, problem):
    print(f"FAIL: {name}: {problem}" if problem else f"PASS: {name}")
    return 1 if problem else 0


def main():
    global scratch_folder
    failures = 0
    scratch = tempfile.mkdtemp(prefix="cace_plots_")
    scratch_folder = scratch
    try:
        # LEVEL INL, CORNER FREQUENCY, STEP ERRORS AND WORST SAMPLE
        try:
            plots = load_plots()
        except Exception as error:
            plots = None
            failures += report("load", f"cannot load {SCRIPT}: {type(error).__name__}: {error}")
        for name, case in MODULE_CASES:
            if plots is None:
                failures += report(name, "the script could not be loaded")
                continue
            try:
                problem = case(plots)
            except Exception as error:
                problem = f"case could not run: {type(error).__name__}: {error}"
            failures += report(name, problem)

        # RUN FOLDERS
        for name, case in FOLDER_CASES:
            folder = os.path.join(scratch, name, "RUN")
            images = os.path.join(scratch, name, "images")
            os.makedirs(os.path.dirname(folder))
            try:
                problem = case(folder, images)
            except subprocess.TimeoutExpired:
                problem = f"the script ran past {TIMEOUT} s"
            except Exception as error:
                problem = f"case could not run: {type(error).__name__}: {error}"
            failures += report(name, problem)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
        print("DONE")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
