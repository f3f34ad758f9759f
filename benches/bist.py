#!/usr/bin/env python3
"""The March C- controller's Icarus testbench, run around the macro's model.

Works in $SIGNOFF_DIR, or build/bist/ when that is unset, and prints the
bench's `failures` and `unknown_outputs` with the good memory's verdict.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/pukora.sv", "rtl/march_cminus.sv", "benches/bist_tb.sv"]
TOP = "bist_tb"
WORDS = 16

SUMMARY = re.compile(r"summary (\w+) (.*)")
COUNTS = ("failures", "unknown_outputs")
VERDICT = re.compile(r"pass|none|fail (\d+)")


class BenchError(Exception):
    pass


def parse_summary(text):
    """Counts and the good memory's verdict from the bench's summary lines.

    The verdict is "pass", None when the run ended without one, or the first
    failing address.
    """
    found = {}
    for line in text.splitlines():
        if not line.startswith("summary"):
            continue
        match = SUMMARY.fullmatch(line.strip())
        if match is None:
            raise BenchError(f"garbled summary line: {line!r}")
        name, value = match.groups()
        if name not in COUNTS + ("good_memory",):
            raise BenchError(f"unknown summary line: {line!r}")
        if name in found:
            raise BenchError(f"summary {name} given twice")
        found[name] = value.strip()

    missing = [name for name in COUNTS + ("good_memory",) if name not in found]
    if missing:
        raise BenchError(f"no summary {', '.join(missing)} in the bench's output")

    result = {}
    for name in COUNTS:
        if not found[name].isdigit():
            raise BenchError(f"summary {name} is not a count: {found[name]!r}")
        result[name] = int(found[name])

    verdict = VERDICT.fullmatch(found["good_memory"])
    if verdict is None:
        raise BenchError(f"summary good_memory is not a verdict: {found['good_memory']!r}")
    if verdict.group(1) is not None:
        address = int(verdict.group(1))
        if address >= WORDS:
            raise BenchError(f"summary good_memory names address {address} of {WORDS} words")
        result["good_memory"] = address
    else:
        result["good_memory"] = None if verdict.group(0) == "none" else "pass"
    return result


def describe(verdict):
    if verdict == "pass":
        return "good memory: pass"
    if verdict is None:
        return "good memory: no verdict within the cycle limit"
    return f"good memory: fail, first failing address {verdict}"


def run(folder):
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "bist.vvp"
    program.unlink(missing_ok=True)
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-s", TOP, "-o", str(program)] + [str(ROOT / name) for name in SOURCES],
        capture_output=True, text=True)
    sys.stderr.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not program.is_file():
        raise BenchError(f"iverilog failed with exit code {compiled.returncode}")

    simulated = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True)
    (folder / "bist.log").write_text(simulated.stdout + simulated.stderr)
    for line in simulated.stdout.splitlines():
        if not line.startswith("summary"):
            print(line)
    sys.stderr.write(simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"vvp failed with exit code {simulated.returncode}")
    return parse_summary(simulated.stdout)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "bist")
    try:
        result = run(folder)
    except (BenchError, OSError) as error:
        print(f"bist: {error}", file=sys.stderr)
        return 1
    print(describe(result["good_memory"]))
    print(f"failures = {result['failures']}")
    print(f"unknown_outputs = {result['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
