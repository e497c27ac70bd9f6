#!/usr/bin/env python3
"""Lock from power-down release over 1.7 us, from a long power-down or after a forced run

Runs as a signoff command bench, outside CI (make forced-lock, make crossing-lock), with the start as its argument:
zero starts every filter node at 0 V, as the release bench does; force_lo starts from the end of the datasheet's test
procedure, where the filter was forced low (fp at avss, fn at avdd, each plate of the floating capacitor with its
node) before test_en fell and pd was cycled. The whole macro runs from that state through pd release, init and
acquisition for 1.7 us, and the bench reports when the reference-period frequency last left 800 MHz within 0.5%.
"""

import sys
from pathlib import Path

import loopmodel
import model
import release

measure = loopmodel.measure
STOP_NS = 1720
ZERO_START = (".ic v(xdut.xcore.fp)=0 v(xdut.xcore.fn)=0 v(xdut.xcore.xfilter.platep)=0 "
              "v(xdut.xcore.xfilter.platen)=0\n")
# force_lo leaves fp and its plate at avss, fn and its plate at avdd
STARTS = {"zero": ZERO_START,
          "force_lo": (".ic v(xdut.xcore.fp)=0 v(xdut.xcore.fn)={vdd} v(xdut.xcore.xfilter.platep)=0 "
                       "v(xdut.xcore.xfilter.platen)={vdd}\n")}
RELEASE_TRAN = "tran 5p 520n 0 20p\n"


def long_deck(start):
    deck = release.release_deck()
    for old in (ZERO_START, RELEASE_TRAN):
        if old not in deck:
            raise loopmodel.BenchError(f"the release deck no longer holds the line this bench replaces: {old.strip()}")
    deck = deck.replace("Azolock lock from power-down release", f"Azolock lock from power-down release, start {start}", 1)
    return deck.replace(ZERO_START, STARTS[start]).replace(RELEASE_TRAN, f"tran 5p {STOP_NS}n 0 20p\n")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in STARTS:
        raise loopmodel.BenchError(f"give the start as the one argument: {' or '.join(STARTS)}")
    folder = Path(loopmodel.environment("DIR"))
    loopmodel.Run(long_deck(sys.argv[1]), "release", folder, "forcedrelease").wait()
    table = measure.read_table(folder / "release.txt")
    start = measure.release_time(table)
    falls = measure.edges(table, "rst", rising=False)
    if not falls:
        raise measure.MeasureError("rst never falls")
    state = release.state_at(table, falls[0])
    print(f"forcedrelease: rst falls {(falls[0] - start) * 1e9:.2f} ns after release with fp - fn {state['vd']:.4f} V "
          f"and ph0 at {state['mhz']:.1f} MHz", flush=True)
    periods = measure.period_frequencies(measure.edges(table, "ph0"), measure.edges(table, "ref"), falls[0],
                                         table["time"][-1])
    # the model bench's rule: lock from the end of the last reference period outside the band, counted from rst's fall
    lock = falls[0] + model.lock_time(periods, falls[0], table["time"][-1])
    print(f"lock_us = {(lock - start) * 1e6:.6g}")
    print(f"end_error_pct = {measure.worst_error_pct(periods[-20:]):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (loopmodel.BenchError, measure.MeasureError) as error:
        print(f"forcedrelease: {error}", file=sys.stderr)
        sys.exit(1)
