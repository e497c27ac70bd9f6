#!/usr/bin/env python3
"""Lock from power-down release: transistors, then the model from the same state

Runs as a signoff command bench. The whole macro runs from release with every filter node at 0 V, while the blocks
are characterised at the corner beside it, and the model then starts when rst falls, from the transistor run's fp - fn and the
phase and frequency of ph0 at that moment. Both are compared over reference periods from 100 to 500 ns after release.
"""

import sys
from pathlib import Path

import loopmodel

measure = loopmodel.measure
COMPARE_NS = (100, 500)


def release_deck():
    """The release deck with the macro fixture inlined; the ring comes from signoff's netlist."""
    deck = (loopmodel.ROOT / "bench" / "release.sp").read_text()
    if ".include macro_fixture.sp\n" not in deck:
        raise loopmodel.BenchError("the release deck no longer includes the macro fixture that this bench inlines")
    fixture = loopmodel.bench_text("macro_fixture.sp")
    title, body = deck.split("\n", 1)
    return loopmodel.prologue(title) + body.replace(".include macro_fixture.sp\n", fixture)


def state_at(table, when):
    """fp - fn, and ph0's phase (cycles since its last rising edge) and frequency at a time."""
    time = table["time"]
    vd = [p - n for p, n in zip(measure.column(table, "xdut.xcore.fp"), measure.column(table, "xdut.xcore.fn"))]
    index = next(index for index, moment in enumerate(time) if moment >= when)
    share = (when - time[index - 1]) / (time[index] - time[index - 1])
    rises = measure.edges(table, "ph0")
    earlier = [edge for edge in rises if edge <= when]
    later = [edge for edge in rises if edge > when]
    if not earlier or not later:
        raise measure.MeasureError("ph0 has no rising edge on both sides of rst's fall")
    period = later[0] - earlier[-1]
    return {"vd": vd[index - 1] + share * (vd[index] - vd[index - 1]),
            "phase": (when - earlier[-1]) / period, "mhz": 1e-6 / period}


def main():
    folder = Path(loopmodel.environment("DIR"))

    # transistors from release, while the blocks are characterised beside them
    transistors = loopmodel.Run(release_deck(), "release", folder, "release")
    parameters, tuning, _ = loopmodel.characterise(folder, "release")
    transistors.wait()
    table = measure.read_table(folder / "release.txt")
    for name, value in measure.run_release(table).items():
        print(f"{name} = {value:.6g}")
    release = measure.release_time(table)
    falls = measure.edges(table, "rst", rising=False)
    if not falls:
        raise measure.MeasureError("rst never falls")
    reset_end = falls[0]
    start = state_at(table, reset_end)
    reference = measure.edges(table, "ref")
    following = [edge for edge in reference if edge > reset_end]
    print(f"release: rst falls {(reset_end - release) * 1e9:.2f} ns after release with fp - fn {start['vd']:.4f} V, "
          f"ph0 at {start['mhz']:.1f} MHz and {start['phase']:.3f} of a cycle", flush=True)

    # the model from the same moment
    stop_ns = (release + COMPARE_NS[1] * 1e-9 - reset_end) * 1e9 + 20
    ph0, ref = loopmodel.run_model(folder, "release", parameters, start, (following[0] - reset_end) * 1e9, 0.001,
                                   stop_ns, (release - reset_end) * 1e9)
    ph0 = [edge + reset_end for edge in ph0]
    ref = [edge + reset_end for edge in ref]

    # compare reference period by reference period
    window = (release + COMPARE_NS[0] * 1e-9, release + COMPARE_NS[1] * 1e-9)
    transistors = measure.period_frequencies(measure.edges(table, "ph0"), reference, *window)
    model = dict((round(start * 1e12), frequency) for start, frequency in measure.period_frequencies(ph0, ref, *window))
    worst = 0.0
    rows = []
    for begin, frequency in transistors:
        # the model's reference edges are the transistor run's to within a picosecond
        key = min(model, key=lambda other: abs(other - begin * 1e12))
        if abs(key - begin * 1e12) > 2:
            raise measure.MeasureError(f"no model period starts with the reference period at {begin * 1e9:.2f} ns")
        worst = max(worst, abs(model[key] - frequency))
        rows.append(f"{(begin - release) * 1e9:.3f},{frequency * 1e-6:.4f},{model[key] * 1e-6:.4f}\n")
    with open(folder / "release_model.csv", "w") as trace:
        trace.write("time_ns,transistor_mhz,model_mhz\n" + "".join(rows))
    print(f"model_error_mhz = {worst * 1e-6:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (loopmodel.BenchError, measure.MeasureError) as error:
        print(f"release: {error}", file=sys.stderr)
        sys.exit(1)
