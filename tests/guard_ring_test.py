#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))

CHECK = os.path.join(ROOT, "rules", "guard_ring.py")
BUILT = ("build/gds/ladder.gds", "ladder")
TIMEOUT = 120  # seconds for one run of the check


def run_check(gds, cell):
    result = subprocess.run([sys.executable, CHECK, gds, cell], capture_output=True, text=True, timeout=TIMEOUT)
    return result.returncode, result.stdout.splitlines(), " ".join(result.stderr.split())


def judge(gds, cell, expect_pass, expect_text):
    try:
        code, lines, errors = run_check(gds, cell)
    except subprocess.TimeoutExpired:
        return f"check ran past {TIMEOUT} s"
    said = " | ".join(lines) or f"no output, stderr: {errors or 'empty'}"
    prefix = f"guard_ring {cell}: "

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


def main():
    try:
        import guard_ring_cases
        cases = guard_ring_cases.cases()
    except Exception as error:
        print(f"FAIL: guard_ring_cases: cannot load the cases: {type(error).__name__}: {error}")
        print("DONE")
        return 1

    scratch = tempfile.mkdtemp(prefix="guard_ring_")
    failures = 0
    try:
        # DRAWN CASES
        for name, write, cell, expect_pass, expect_text in cases:
            gds = os.path.join(scratch, name + ".gds")
            try:
                write(gds)
                problem = judge(gds, cell, expect_pass, expect_text)
            except Exception as error:
                problem = f"case could not run: {type(error).__name__}: {error}"
            if problem:
                failures += 1
                print(f"FAIL: {name}: {problem}")
            else:
                print(f"PASS: {name}")

        # BUILT LADDER
        gds, cell = BUILT
        path = os.path.join(ROOT, gds)
        if not os.path.isfile(path):
            problem = f"{gds} is missing, run make layouts"
        else:
            try:
                problem = judge(path, cell, True, None)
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
    sys.exit(main())
