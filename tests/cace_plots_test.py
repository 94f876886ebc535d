#!/usr/bin/env python3
import importlib.util
import os
import shutil
import struct
import subprocess
import sys
import tempfile

import yaml

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "cace", "plots.py")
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


# FAKE RUN FOLDERS

def straight_taps(bumps=()):
    taps = [2 * LSB * tap for tap in range(UNITS + 1)]
    for tap, bump in bumps:
        taps[tap] += bump * LSB
    return taps


def write(path, text):
    with open(path, "w") as file:
        file.write(text)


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
    index = 0
    for corner in SETTLE_CORNERS:
        for vdd in SUPPLIES:
            for temperature in TEMPERATURES:
                seconds = (3.0 + 0.5 * SETTLE_CORNERS.index(corner) + (1.8 - vdd) + temperature / 100) * 1e-9
                settle.append(settle_run(folder, index, corner, vdd, temperature, f"{seconds:.5g}"))
                index += 1
    return mismatch, settle


def data_path(run):
    return os.path.join(run, next(name for name in os.listdir(run) if name.endswith(".data")))


# RUNNING THE SCRIPT

def run_script(run, images, partial=False):
    command = [sys.executable, SCRIPT, run, images] + (["--partial"] if partial else [])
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


def expect_images(images, stdout, counts, titles):
    for name, count, title in zip((INL_IMAGE, SETTLE_IMAGE), counts, titles):
        path = os.path.join(images, name)
        if f"wrote {path}: {count} runs" not in stdout.splitlines():
            return f"no line 'wrote {path}: {count} runs' in: {' | '.join(stdout.splitlines())}"
        found = png_title(path) if os.path.isfile(path) else None
        if found is None:
            return f"{name} is missing or is not a PNG with a title"
        if found != title:
            return f"{name} has the title '{found}', expected '{title}'"
    return None


def expect_pass(result, images, counts=(6, 12), titles=("Ladder INL with mismatch", "Ladder settling time")):
    code, stdout, stderr = result
    if code != 0:
        return f"expected exit 0, got {code}: {' '.join(stderr.split()) or 'no stderr'}"
    return expect_images(images, stdout, counts, titles)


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
    with open(path) as file:
        lines = file.readlines()
    write(path, "".join(lines[:-1]))
    return expect_failure(run_script(folder, images), images, path, "129 taps expected, found 128")


def case_taps_unparsed_line(folder, images):
    mismatch, _ = build_run(folder)
    path = os.path.join(mismatch[1], "taps.txt")
    with open(path) as file:
        lines = file.readlines()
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
    if problem:
        return problem
    lines = result[1].splitlines()
    for count, parameter in (("1 unfinished run", "linearity_mismatch"), ("2 unfinished runs", "settle")):
        expected = f"skipped {count} in {os.path.join(folder, 'parameters', parameter)}"
        if expected not in lines:
            return f"no line '{expected}' in: {' | '.join(lines)}"
    return None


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
]
MODULE_CASES = [
    ("hand_calculated", case_hand_calculated),
    ("worst_order", case_worst_order),
]


def report(name, problem):
    print(f"FAIL: {name}: {problem}" if problem else f"PASS: {name}")
    return 1 if problem else 0


def main():
    failures = 0
    scratch = tempfile.mkdtemp(prefix="cace_plots_")
    try:
        # LEVEL INL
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
