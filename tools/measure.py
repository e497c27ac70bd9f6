#!/usr/bin/env python3
"""Clock measurements on ngspice waveforms

Reads a table written by ngspice's wrdata with wr_singlescale and wr_vecnames set (a header line of names, then one time
column and one column a vector) and prints figures as 'name = number', as the benches' post steps expect.

    measure.py phase FILE                      order and spacing of ph0..ph11
    measure.py release FILE                    reference-period frequency from pd release
    measure.py held FILE                       reference-period frequency and period jitter of a held-lock run
    measure.py trace FILE OUT.csv              reference-period frequency against time, for plots and the model

Any missing, short or garbled input raises MeasureError, and the command exits non-zero.
"""

import argparse
import math
import re
import sys
from pathlib import Path

TARGET_HZ = 800e6
PHASES = 12


class MeasureError(Exception):
    pass


# reading

def read_table(path):
    """Names and columns of a wrdata table; the first column is time."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names in the header")
    columns = [[] for _ in names]
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} fields where the header has {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a field is not finite")
        for column, value in zip(columns, values):
            column.append(value)
    time = columns[0]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return dict(zip(names, columns))


def column(table, name):
    for key in (name.lower(), f"v({name.lower()})"):
        if key in table:
            return table[key]
    raise MeasureError(f"no column {name} in the table (it has {', '.join(table)})")


# edges

def crossings(time, values, level, rising=True):
    """Interpolated times at which values cross level in one direction."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def midlevel(values):
    low, high = min(values), max(values)
    if high - low <= 0:
        raise MeasureError("a clock that never moves")
    return (low + high) / 2


def edges(table, name, rising=True):
    values = column(table, name)
    return crossings(table["time"] if "time" in table else next(iter(table.values())), values, midlevel(values), rising)


# frequency over reference periods

def cycle_count(clock_edges, when):
    """Cycles of the clock up to a time, interpolated linearly between its rising edges."""
    if not clock_edges[0] <= when <= clock_edges[-1]:
        raise MeasureError(f"no clock edge on both sides of {when:.4g} s")
    low, high = 0, len(clock_edges) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if clock_edges[middle] <= when:
            low = middle
        else:
            high = middle
    return low + (when - clock_edges[low]) / (clock_edges[high] - clock_edges[low])


def period_frequencies(clock_edges, reference_edges, start, stop):
    """(start time, mean frequency) of each reference period lying wholly in [start, stop]."""
    bounds = [edge for edge in reference_edges if start <= edge <= stop]
    if len(bounds) < 2:
        raise MeasureError(f"fewer than two reference edges between {start:.4g} and {stop:.4g} s")
    return [(first, (cycle_count(clock_edges, second) - cycle_count(clock_edges, first)) / (second - first))
            for first, second in zip(bounds, bounds[1:])]


def worst_error_pct(frequencies, target=TARGET_HZ):
    return max(abs(frequency - target) / target * 100 for _, frequency in frequencies)


def release_time(table):
    falls = edges(table, "pd", rising=False)
    if not falls:
        raise MeasureError("pd is never released")
    return falls[0]


# phases

def phase_spacing(table):
    """Worst deviation in degrees of adjacent rising edges from 30 degrees, and 1 where ph0..ph11 come in order."""
    rises = [edges(table, f"ph{index}") for index in range(PHASES)]
    for index, found in enumerate(rises):
        if len(found) < 4:
            raise MeasureError(f"ph{index} has fewer than four rising edges")
    periods = [later - earlier for earlier, later in zip(rises[0], rises[0][1:])]
    period = sum(periods) / len(periods)
    worst, in_order = 0.0, 1
    # judge every full cycle after the first edge of ph0, leaving one period at the end for the late phases
    for start in rises[0][1:-2]:
        previous = start
        for index in range(1, PHASES + 1):
            following = [edge for edge in rises[index % PHASES] if edge > previous]
            # a chain that runs off the record has gained whole periods, so the phases are out of order
            if not following:
                in_order = 0
                break
            spacing = (following[0] - previous) / period * 360
            worst = max(worst, abs(spacing - 360 / PHASES))
            previous = following[0]
        # the chain of next edges must come back to the next cycle of ph0, or a phase is out of order
        if following and abs(previous - start - period) > period / (2 * PHASES):
            in_order = 0
    order = sorted(range(PHASES), key=lambda index: next(edge for edge in rises[index] if edge >= rises[0][1]))
    if order != list(range(PHASES)):
        in_order = 0
    return worst, in_order, period


# commands

def run_phase(table):
    worst, in_order, period = phase_spacing(table)
    return {"error_deg": worst, "order_ok": in_order, "freq_mhz": 1e-6 / period}


def run_release(table):
    release = release_time(table)
    clock, reference = edges(table, "ph0"), edges(table, "ref")
    frequencies = period_frequencies(clock, reference, release + 400e-9, release + 500e-9)
    return {"lock_error_pct": worst_error_pct(frequencies), "release_ns": release * 1e9}


def run_held(table):
    clock, reference = edges(table, "ph0"), edges(table, "ref")
    time = table["time"]
    start = time[0] + (time[-1] - time[0]) - 300e-9
    frequencies = period_frequencies(clock, reference, start, min(time[-1], clock[-1]))
    periods = [later - earlier for earlier, later in zip(clock, clock[1:]) if earlier >= start]
    figures = {"freq_error_pct": worst_error_pct(frequencies), "jitter_pp_ps": (max(periods) - min(periods)) * 1e12}
    stages = [name for name in table if re.search(r"\.outp\d+\)?$", name)]
    if stages:
        ring = [edge for edge in edges(table, stages[0]) if edge >= start]
        ring_periods = [later - earlier for earlier, later in zip(ring, ring[1:])]
        figures["ring_jitter_pp_ps"] = (max(ring_periods) - min(ring_periods)) * 1e12
    return figures


def run_trace(table, output):
    clock, reference = edges(table, "ph0"), edges(table, "ref")
    release = release_time(table)
    frequencies = period_frequencies(clock, reference, max(release, clock[0]), clock[-1])
    Path(output).write_text("time_ns,freq_mhz\n" + "".join(f"{(start - release) * 1e9:.4f},{frequency * 1e-6:.4f}\n"
                                                           for start, frequency in frequencies))
    return {"periods": len(frequencies)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="clock measurements on ngspice waveforms")
    parser.add_argument("what", choices=["phase", "release", "held", "trace"])
    parser.add_argument("table")
    parser.add_argument("output", nargs="?")
    arguments = parser.parse_args(argv)
    try:
        table = read_table(arguments.table)
        if arguments.what == "trace":
            if not arguments.output:
                raise MeasureError("trace needs an output file")
            figures = run_trace(table, arguments.output)
        else:
            figures = {"phase": run_phase, "release": run_release, "held": run_held}[arguments.what](table)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
