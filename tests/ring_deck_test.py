#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))

# Each deck with its script, its cases and a built cell that must pass
DECKS = {
    "ring_cell": ("rules/ring_cell.py", "ring_cases", ("build/gds/guard_ring_20x20_w0p6_dnw.gds", "guard_ring_20x20_w0p6_dnw")),
    "guard_ring": ("rules/guard_ring.py", "guard_ring_cases", ("build/gds/ladder.gds", "ladder")),
}
TIMEOUT = 120  # seconds for one run of the check


def run_check(check, gds, cell):
    result = subprocess.run([sys.executable, check, gds, cell], capture_output=True, text=True, timeout=TIMEOUT)
    return result.returncode, result.stdout.splitlines(), " ".join(result.stderr.split())


def judge(deck, gds, cell, expect_pass, expect_text):
    try:
        code, lines, errors = run_check(os.path.join(ROOT, DECKS[deck][0]), gds, cell)
    except subprocess.TimeoutExpired:
        return f"check ran past {TIMEOUT} s"
    said = " | ".join(lines) or f"no output, stderr: {errors or 'empty'}"
    prefix = f"{deck} {cell}: "

    if expect_pass:
        if code != 0 or lines != [prefix + "pass"]:
            return f"expected a pass, got exit {code}: {said}"
        return None

    findings = [line for line in lines if line.startswith(prefix + "FAIL: ")]
    if code != 1 or not findings or len(findings) != len(lines):
        return f"expected FAIL lines and exit 1, got exit {code}: {said}"
    if expect_text and not any(expect_text in line for line in findings):
        return f"no finding names '{expect_text}': {said}"
    return None


def main(argv):
    if len(argv) != 2 or argv[1] not in DECKS:
        print(f"FAIL: usage: ring_deck_test.py {'|'.join(DECKS)}: deck not named")
        print("DONE")
        return 1
    deck = argv[1]
    script, module, built = DECKS[deck]
    try:
        cases = __import__(module).cases()
    except Exception as error:
        print(f"FAIL: {module}: cannot load the cases: {type(error).__name__}: {error}")
        print("DONE")
        return 1

    scratch = tempfile.mkdtemp(prefix=deck + "_")
    failures = 0
    try:
        # DRAWN CASES
        for name, write, cell, expect_pass, expect_text in cases:
            gds = os.path.join(scratch, name + ".gds")
            try:
                write(gds)
                problem = judge(deck, gds, cell, expect_pass, expect_text)
            except Exception as error:
                problem = f"case could not run: {type(error).__name__}: {error}"
            if problem:
                failures += 1
                print(f"FAIL: {name}: {problem}")
            else:
                print(f"PASS: {name}")

        # BUILT CELL
        gds, cell = built
        path = os.path.join(ROOT, gds)
        if not os.path.isfile(path):
            problem = f"{gds} is missing, run make layouts"
        else:
            try:
                problem = judge(deck, path, cell, True, None)
            except Exception as error:
                problem = f"case could not run: {type(error).__name__}: {error}"
        if problem:
            failures += 1
            print(f"FAIL: built_{cell}: {problem}")
        else:
            print(f"PASS: built_{cell}")
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
        print("DONE")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
