#!/usr/bin/env python3
"""Lock of the phase-domain model from power-down release

Runs as a signoff command bench. The blocks are characterised at the corner, then the model runs from release to
3 us with every filter node at its pre-charged common mode and the oscillator waking as it does with fp = fn.
"""

import sys
from pathlib import Path

import loopmodel

RELEASE_NS = 0.0
REF_FIRST_NS = 2.5
WAKE_REF_EDGES = 8
STOP_US = 3.0
BAND = 0.005


def lock_time(frequencies, release, stop):
    """Time after release from which every reference period stays within the band up to the stop."""
    settled = release
    for start, frequency in frequencies:
        if abs(frequency - loopmodel.measure.TARGET_HZ) > BAND * loopmodel.measure.TARGET_HZ:
            settled = start + loopmodel.REF_PERIOD
    if settled >= stop - loopmodel.REF_PERIOD:
        raise loopmodel.BenchError("the loop does not lock before the end of its run")
    return settled - release


def main():
    folder = Path(loopmodel.environment("DIR"))
    parameters, tuning, wake = loopmodel.characterise(folder, "model")

    # the wake-up sequence ends on the eighth reference edge after release
    rst_ns = REF_FIRST_NS + (WAKE_REF_EDGES - 1) * loopmodel.REF_PERIOD * 1e9 + 0.5
    start = {"vd": 0.0, "phase": 0.0, "mhz": loopmodel.interpolate(tuning, 0.0) * wake[0][1]}
    stop_ns = RELEASE_NS + STOP_US * 1e3 + 10
    ph0, ref = loopmodel.run_model(folder, "model", parameters, start, REF_FIRST_NS, rst_ns, stop_ns, RELEASE_NS)
    release, stop = RELEASE_NS * 1e-9, (RELEASE_NS + STOP_US * 1e3) * 1e-9
    frequencies = loopmodel.measure.period_frequencies(ph0, ref, release, stop)
    with open(folder / "model_lock.csv", "w") as trace:
        trace.write("time_ns,freq_mhz\n" + "".join(f"{(start - release) * 1e9:.4f},{frequency * 1e-6:.4f}\n"
                                                   for start, frequency in frequencies))

    # lock from the last reference period outside the band, counting every period from release
    locked = lock_time(frequencies, release, stop)
    margin, crossover, gain = loopmodel.phase_margin(parameters, tuning, 0.0)
    print(f"centre_mhz = {loopmodel.interpolate(tuning, 0.0):.6g}")
    print(f"kvco_mhz_per_v = {gain * 1e-6:.6g}")
    print(f"crossover_mhz = {crossover * 1e-6:.6g}")
    print(f"loop_pm_deg = {margin:.6g}")
    print(f"lock_us = {locked * 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (loopmodel.BenchError, loopmodel.measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
