#!/usr/bin/env python3
"""Test-mode code at the forced ends

Runs as a signoff command bench. The transistor tuning bench's oscillator, started warm with the bias block's settled
levels, runs with the filter forced low, then high,
the count over 512 reference cycles is predicted from each frequency, and the test controller then counts with the
model forced to the same ends.
"""

import re
import subprocess
import sys
from pathlib import Path

import loopmodel
import tuning

measure = loopmodel.measure
WINDOW_CYCLES = 512
# the filter forced low from the warm start, then high (ns); the low end's 4 periods start where the tuning bench's do
LOW_NS = 110
HIGH_NS = 120
LOW_START_NS = next(start_ns for key, _, _, start_ns in tuning.POINTS if key == "fmin")


def forced_ends(folder):
    """The tuning bench's circuit, started warm, with the filter forced low, then high; returns both frequencies."""
    points, ends = loopmodel.steps([(0.0, LOW_NS), (1.0, HIGH_NS)])
    deck = loopmodel.recorded(loopmodel.stepped_circuit("Azolock tuning range (forced ends)", forcehigh=points,
                                                        bias=loopmodel.bias_levels(folder, "testcode")),
                              "forced", ends[-1])
    loopmodel.run(deck, "forced", folder, "testcode")
    rises = measure.edges(measure.read_table(folder / "forced.txt"), "ph0")
    # the low end over 4 periods once the warm start has settled, as the tuning bench measures it
    low = loopmodel.four_periods(rises, LOW_START_NS, ends[0] * 1e9)
    if low is None:
        raise loopmodel.BenchError("the ring does not run with the filter forced low")
    high = loopmodel.window_frequency(rises, ends[1], "testcode", "with the filter forced high")
    return {"low": low, "high": high}


def controller_code(folder, parameters, table, end):
    """Run the controller around the forced model; returns its code and the model's frequency in its window."""
    binary = loopmodel.compiled(folder, "testcode", ["bench/testcode_tb.sv", "rtl/azolock_test.sv",
                                                     "model/azolock_model.sv"])
    arguments = {key: parameters[key] for key in loopmodel.MODEL_PARAMETERS}
    arguments.update(start_vd=0.0, start_phase=0.0, start_mhz=(table[0][1] + table[-1][1]) / 2)
    plusargs = [f"+{key}={value:.9g}" for key, value in arguments.items()] + [f"+table={table_file(folder, table)}",
                                                                             f"+end={end}"]
    print(f"testcode: running the controller at the {end} end", flush=True)
    done = subprocess.run(["vvp", "-n", str(binary)] + plusargs, cwd=folder, capture_output=True, text=True)
    (folder / f"controller_{end}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise loopmodel.BenchError(f"the controller run failed: {(done.stdout + done.stderr).strip()[-400:]}")
    figures = dict(re.findall(r"(?m)^(code|window_mhz) = (\S+)\s*$", done.stdout))
    if set(figures) != {"code", "window_mhz"}:
        raise loopmodel.BenchError(f"the controller run printed no code or window frequency at the {end} end")
    return int(figures["code"]), float(figures["window_mhz"])


def table_file(folder, table):
    path = folder / "forced_table.txt"
    path.write_text("".join(f"{vd:.6f} {mhz:.4f}\n" for vd, mhz in table))
    return path


def main():
    folder = Path(loopmodel.environment("DIR"))
    vdd = float(loopmodel.environment("VDD"))

    # transistor frequencies at the forced ends
    ends = forced_ends(folder)
    for end in ("low", "high"):
        print(f"forced_{end}_mhz = {ends[end]:.6g}")

    # the model's remaining parameters at this corner
    parameters = {"vdd": vdd}
    parameters.update(loopmodel.filter_values(folder, "testcode"))
    parameters.update(loopmodel.pump_currents(folder, "testcode"))
    parameters.update(loopmodel.logic_delays(folder, "testcode"))
    parameters["pctl_ns"] = loopmodel.control_current(folder, "testcode", vdd)[1]["pctl_ns"]
    table = [(-vdd, ends["low"]), (vdd, ends["high"])]

    # count each end and compare with the prediction
    worst = 0.0
    for end in ("low", "high"):
        predicted = ends[end] * WINDOW_CYCLES * loopmodel.REF_PERIOD * 1e6 / loopmodel.DIVIDE
        code, window = controller_code(folder, parameters, table, end)
        print(f"testcode: {end} end: {ends[end]:.2f} MHz predicts {predicted:.2f} counts, "
              f"the controller gives {code} (the model ran at {window:.2f} MHz)", flush=True)
        print(f"code_{end} = {code}")
        worst = max(worst, abs(code - predicted))
    print(f"error_counts = {worst:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (loopmodel.BenchError, measure.MeasureError) as error:
        print(f"testcode: {error}", file=sys.stderr)
        sys.exit(1)
