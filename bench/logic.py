#!/usr/bin/env python3
"""Icarus benches of the test controller"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "azolock_test.sv", ROOT / "model" / "azolock_model.sv"]

# The typical case takes the block parameters that the model bench measured at typical on 2026-12-24, and a table that
# is a quadratic in fp - fn through 136 MHz at -1.2 V, 806 MHz at 0 and 1320 MHz at 1.2 V, over 301 points, typed in. The saturation table runs to 4000 MHz, so the forced-high count of 2560 overflows the 11-bit code.
CASE = ROOT / "tests" / "cases" / "model_typical.txt"
SATURATION_TABLE = ROOT / "tests" / "cases" / "model_saturation_table.txt"


def fail(message):
    print(f"logic: {message}", file=sys.stderr)
    sys.exit(1)


def model_plusargs(table=None):
    """The model's plusargs from the case file, with the table's path taken from the project's root."""
    if not CASE.exists():
        fail(f"{CASE} is missing")
    plusargs = []
    for number, line in enumerate(CASE.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+)=(\S+)", line.strip())
        if not match:
            fail(f"line {number} of {CASE} is not name=value: {line!r}")
        name, value = match.groups()
        if name == "table":
            value = str(table or ROOT / value)
        plusargs.append(f"+{name}={value}")
    if not any(argument.startswith("+table=") for argument in plusargs):
        fail(f"{CASE} names no table")
    return plusargs


def compile_bench(top, folder):
    binary = folder / f"{top}.vvp"
    print(f"logic: compiling {top}", flush=True)
    command = ["iverilog", "-g2012", "-s", top, "-o", str(binary), str(ROOT / "bench" / f"{top}.sv")]
    done = subprocess.run(command + [str(source) for source in SOURCES], capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(done.stdout + done.stderr)
    if done.returncode or not binary.exists():
        fail(f"iverilog failed on {top}: {(done.stdout + done.stderr).strip()[-600:]}")
    return binary


def start(name, binary, plusargs, folder):
    print(f"logic: running {name}", flush=True)
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["vvp", "-n", str(binary)] + plusargs, cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT, text=True)
    return name, process, log


def finish(run, folder, counter):
    """Wait for one run and return its counter; any simulator error or a missing line fails."""
    name, process, log = run
    code = process.wait()
    log.close()
    text = (folder / f"{name}.log").read_text()
    if code:
        fail(f"{name} exited with {code}; see {folder / (name + '.log')}")
    errors = re.findall(r"(?m)^.*(?:VVP ERROR|FATAL|error:|Error).*$", text)
    if errors:
        fail(f"{name} printed simulator errors: {errors[:2]}; see {folder / (name + '.log')}")
    values = {}
    for key in ("checks", counter):
        found = re.findall(rf"(?m)^{key} = (\d+)\s*$", text)
        if len(found) != 1:
            fail(f"{name} printed {len(found)} lines of {key}; see {folder / (name + '.log')}")
        values[key] = int(found[0])
    if values["checks"] == 0:
        fail(f"{name} judged nothing")
    for line in re.findall(r"(?m)^\w+: FAIL .*$", text):
        print(f"logic: {name}: {line.split(': ', 1)[1]}", flush=True)
    print(f"logic: {name} done, {values['checks']} checks, {counter.replace('_', ' ')} {values[counter]}",
          flush=True)
    return values[counter]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            fail(f"{tool} is not on the path")
    if not SATURATION_TABLE.exists():
        fail(f"{SATURATION_TABLE} is missing")

    logic_binary = compile_bench("logic_tb", folder)
    reset_binary = compile_bench("reset_tb", folder)

    # run the parts side by side, the shortest first
    parts = [
        ("reset_tb", reset_binary, []),
        ("saturation", logic_binary, model_plusargs(SATURATION_TABLE) + ["+part=saturation"]),
        ("forced", logic_binary, model_plusargs() + ["+part=forced"]),
        ("normal", logic_binary, model_plusargs() + ["+part=normal"]),
    ]
    runs = []
    try:
        for name, binary, plusargs in parts:
            runs.append(start(name, binary, plusargs, folder))
        unknown_outputs = finish(runs[0], folder, "unknown_outputs")
        failures = sum(finish(run, folder, "failed_checks") for run in runs[1:])
    finally:
        # stop the runs still going when one has failed
        for _, process, _ in runs:
            if process.poll() is None:
                process.kill()
                process.wait()

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")


if __name__ == "__main__":
    main()
