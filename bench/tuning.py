#!/usr/bin/env python3
"""Tuning range of the oscillator

Runs as a signoff command bench. Two runs of the tuning circuit go side by side, each started warm with the bias
block's settled levels (the wake-up from pd release is the startup and release benches' part). The upper run starts
with fp = fn, steps fp - fn to +0.3 V, then forces the filter high; the lower run starts with the filter forced low,
then opens the force switches with fp - fn at -0.3 V. Each point is measured over 4 periods once it has settled: the
warm start within 60 ns, and the big steps last at the slow corner, in up to 100 ns after a rise and 130 ns after a
fall. The forced ends close the monotonic check at both ends of the range.

As in the macro, ph0 also clocks the feedback divider. Over the forced top, from 20 ns after the force to the end of
the upper run, the bench counts ph0's rises between the divider's first and last rise there: each of fb's periods
must hold eight, and every ph0 period the divider lets pass is a missed edge.
"""

import sys
from pathlib import Path

import loopmodel

measure = loopmodel.measure
SWEEP_V = 0.3
# (name, what it shows, run, start of its 4 periods in ns)
POINTS = [("centre", "fp - fn at 0 V", "upper", 50), ("highest", f"fp - fn at {SWEEP_V} V", "upper", 160),
          ("fmax", "the filter forced high", "upper", 260), ("fmin", "the filter forced low", "lower", 60),
          ("lowest", f"fp - fn at {-SWEEP_V} V", "lower", 240)]
# upper: fp = fn until 60 ns, +0.3 V for 110 ns, then forced high; lower: forced low until 110 ns (4 periods of
# the lowest end, 111 MHz at fast, fit after 60 ns), then -0.3 V, whose 5 rising edges from 240 ns fit down to 100 MHz
# (130 MHz at ff with wcs passives, 1.32 V, 100 C)
STEP_NS = 60
FORCE_HIGH_NS = 170
OPEN_NS = 110
STOP_NS = {"upper": 270, "lower": 290}
DIVIDE = 8
# the feedback divider on ph0, its reset low throughout, on dvdd as in the macro
DIVIDER = """
vdvdd dvdd 0 {dvdd}
vrst rst 0 0
xdiv dvdd 0 ph0 rst fb divider
"""


def step(at_ns, before, after):
    """pwl points of one step from a value to another at a moment."""
    return loopmodel.steps([(before, at_ns), (after, 0)])[0]


def deck(name, bias):
    if name == "upper":
        circuit = loopmodel.stepped_circuit("Azolock tuning range: fp = fn, +0.3 V, forced high",
                                            control=step(STEP_NS, 0.0, SWEEP_V),
                                            forced=step(FORCE_HIGH_NS, 0.0, 1.0), forcehigh=1.0, bias=bias)
    else:
        circuit = loopmodel.stepped_circuit("Azolock tuning range: forced low, then -0.3 V", control=-SWEEP_V,
                                            forced=step(OPEN_NS, 1.0, 0.0), forcehigh=0.0, bias=bias)
    return loopmodel.recorded(circuit + DIVIDER, name, STOP_NS[name] * 1e-9, nodes=("ph0", "fb"))


def missed_edges(ph0, fb):
    """ph0's periods that the divider let pass over the forced top: rises of ph0 between fb's first and last rise
    there, less eight for each of fb's periods; every ph0 rise in the window when fb has fewer than two."""
    start, stop = (FORCE_HIGH_NS + 20) * 1e-9, STOP_NS["upper"] * 1e-9
    divided = [edge for edge in fb if start <= edge <= stop]
    if len(divided) < 2:
        return len([edge for edge in ph0 if start <= edge <= stop])
    counted = len([edge for edge in ph0 if divided[0] <= edge < divided[-1]])
    return abs(counted - DIVIDE * (len(divided) - 1))


def main():
    folder = Path(loopmodel.environment("DIR"))
    level = float(loopmodel.environment("VDD")) / 2
    bias = loopmodel.bias_levels(folder, "tuning")
    runs = {name: loopmodel.Run(deck(name, bias), name, folder, "tuning") for name in STOP_NS}
    rises, divided = {}, {}
    for name, run in runs.items():
        run.wait()
        table = measure.read_table(folder / f"{name}.txt")
        rises[name] = measure.crossings(table["time"], measure.column(table, "ph0"), level)
        divided[name] = measure.crossings(table["time"], measure.column(table, "fb"), level)
    figures = {}
    for key, what, name, start_ns in POINTS:
        figures[key] = loopmodel.four_periods(rises[name], start_ns)
        if figures[key] is None:
            print(f"tuning: the ring does not run with {what}", file=sys.stderr)
    # a stopped ring fails tuning_low and tuning_high rather than passing them, and breaks the monotonic check
    lowest, centre, highest = (figures[key] or 0.0 for key in ("lowest", "centre", "highest"))
    fmin, fmax = figures["fmin"] or 99999.0, figures["fmax"] or 0.0
    print(f"sweep_mhz = {lowest:.6g} at {-SWEEP_V} V")
    print(f"sweep_mhz = {centre:.6g} at 0 V")
    print(f"sweep_mhz = {highest:.6g} at {SWEEP_V} V")
    print(f"centre_mhz = {centre:.6g}")
    print(f"fmin_mhz = {fmin:.6g}")
    print(f"fmax_mhz = {fmax:.6g}")
    print(f"monotonic = {int(fmin < lowest < centre < highest < fmax)}")
    print(f"top_missed_edges = {missed_edges(rises['upper'], divided['upper'])}")


if __name__ == "__main__":
    try:
        main()
    except (loopmodel.BenchError, measure.MeasureError) as error:
        print(f"tuning: {error}", file=sys.stderr)
        sys.exit(1)
