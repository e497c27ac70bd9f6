# Clock measurement tests

import bisect
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import measure  # noqa: E402

CASES = Path(__file__).parent / "cases"
STEP = 5e-12
EDGE = 40e-12


def square(time, period, delay, duty=0.5, high=1.2):
    """A trapezoidal clock: rises through its middle at delay + k * period."""
    phase = (time - delay + EDGE / 2) % period
    if phase < EDGE:
        return high * phase / EDGE
    if phase < duty * period:
        return high
    if phase < duty * period + EDGE:
        return high * (1 - (phase - duty * period) / EDGE)
    return 0.0


def write(path, columns, stop, step=STEP):
    """A wrdata-style table of the given functions of time."""
    names = " ".join(["time", *columns])
    rows = []
    for index in range(int(stop / step) + 1):
        time = index * step
        rows.append(" ".join(f"{value:.9e}" for value in [time, *(function(time) for function in columns.values())]))
    path.write_text(names + "\n" + "\n".join(rows) + "\n")
    return path


def phases(tmp_path, offsets, period=1.25e-9):
    columns = {f"v(ph{index})": (lambda time, delay=period / 12 * index + offsets.get(index, 0): square(time, period, delay + 0.3e-9))
               for index in range(12)}
    return measure.read_table(write(tmp_path / "phases.txt", columns, 8 * period))


def test_phases_even(tmp_path):
    print("phase: twelve even phases")
    worst, in_order, period = measure.phase_spacing(phases(tmp_path, {}))
    assert worst < 0.05
    assert in_order == 1
    assert period == pytest.approx(1.25e-9, rel=1e-3)


def test_phase_late_by_three_degrees(tmp_path):
    print("phase: ph5 late by 3 degrees")
    worst, in_order, _ = measure.phase_spacing(phases(tmp_path, {5: 1.25e-9 * 3 / 360}))
    assert worst == pytest.approx(3.0, abs=0.1)
    assert in_order == 1


def test_phase_early_by_six_degrees(tmp_path):
    print("phase: ph8 early by 6 degrees, the other sign and twice the size")
    worst, _, _ = measure.phase_spacing(phases(tmp_path, {8: -1.25e-9 * 6 / 360}))
    assert worst == pytest.approx(6.0, abs=0.1)


def test_phases_swapped(tmp_path):
    print("phase: ph1 and ph2 swapped")
    period = 1.25e-9
    worst, in_order, _ = measure.phase_spacing(phases(tmp_path, {1: period / 12, 2: -period / 12}))
    assert in_order == 0
    assert worst > 25


def test_phases_odd_half_period_off(tmp_path):
    print("phase: odd phases 180 degrees off")
    period = 1.25e-9
    worst, in_order, _ = measure.phase_spacing(phases(tmp_path, {index: period / 2 for index in (1, 3, 5, 7, 9, 11)}))
    assert in_order == 0
    assert worst > 100


def test_crossing_direction():
    print("edges: rising and falling crossings of a 30% duty clock")
    time = [index * STEP for index in range(1000)]
    values = [square(moment, 1e-9, 0.2e-9, duty=0.3) for moment in time]
    rising = measure.crossings(time, values, 0.6, rising=True)
    falling = measure.crossings(time, values, 0.6, rising=False)
    assert rising[0] == pytest.approx(0.2e-9, abs=1e-12)
    assert falling[0] == pytest.approx(0.5e-9, abs=1e-12)


def locked(tmp_path, frequency_of):
    """ph0 whose frequency follows frequency_of(time), with pd released at 20 ns and ref at 100 MHz."""
    table_path = tmp_path / "release.txt"
    stop = 540e-9
    step = 10e-12
    time, phase = [], 0.0
    rows = []
    for index in range(int(stop / step) + 1):
        moment = index * step
        if index:
            phase += frequency_of(moment) * step
        clock = 1.2 if (phase % 1.0) < 0.5 else 0.0
        reference = square(moment, 10e-9, 3e-9)
        pd = 1.2 if moment < 20e-9 else 0.0
        rows.append(f"{moment:.9e} {clock:.3f} {reference:.6f} {pd:.3f}")
    table_path.write_text("time v(ph0) v(ref) v(pd)\n" + "\n".join(rows) + "\n")
    return measure.read_table(table_path)


def test_release_on_target(tmp_path):
    print("release: a clock at 800 MHz")
    figures = measure.run_release(locked(tmp_path, lambda time: 800e6))
    assert figures["lock_error_pct"] < 0.05
    assert figures["release_ns"] == pytest.approx(20, abs=0.1)


@pytest.mark.parametrize("frequency, error", [(804e6, 0.5), (808e6, 1.0), (796e6, 0.5)])
def test_release_offset(tmp_path, frequency, error):
    print(f"release: a clock at {frequency / 1e6:g} MHz")
    figures = measure.run_release(locked(tmp_path, lambda time: frequency))
    assert figures["lock_error_pct"] == pytest.approx(error, abs=0.05)


@pytest.mark.parametrize("first, second", [(801.6e6, 803.2e6), (803.2e6, 801.6e6)])
def test_release_picks_worst_in_both_orders(tmp_path, first, second):
    print(f"release: {first / 1e6:g} then {second / 1e6:g} MHz in the window")
    figures = measure.run_release(locked(tmp_path, lambda time: first if time < 470e-9 else second))
    assert figures["lock_error_pct"] == pytest.approx(0.4, abs=0.05)


def test_release_before_window_ignored(tmp_path):
    print("release: a 10% error that ends before the window")
    figures = measure.run_release(locked(tmp_path, lambda time: 880e6 if time < 400e-9 else 800e6))
    assert figures["lock_error_pct"] < 0.05


def test_held_jitter(tmp_path):
    print("held: periods alternating 1250 and 1260 ps")
    periods = [1250e-12, 1260e-12] * 260
    edges, moment = [], 1e-9
    for period in periods:
        edges.append(moment)
        moment += period
    def clock(time):
        index = bisect.bisect_right(edges, time + EDGE / 2) - 1
        if index < 0:
            return 0.0
        since = time - edges[index] + EDGE / 2
        if since < EDGE:
            return 1.2 * since / EDGE
        if since < 600e-12:
            return 1.2
        if since < 600e-12 + EDGE:
            return 1.2 * (1 - (since - 600e-12) / EDGE)
        return 0.0
    def stage(time):
        return 0.5 - clock(time - 200e-12) * 0.4
    columns = {"v(ph0)": clock, "v(ref)": lambda time: square(time, 10e-9, 2e-9), "v(xdut.xcore.xvco.xring.outp0)": stage}
    table = measure.read_table(write(tmp_path / "held.txt", columns, edges[-1], step=5e-12))
    figures = measure.run_held(table)
    assert figures["jitter_pp_ps"] == pytest.approx(10, abs=0.5)
    assert figures["ring_jitter_pp_ps"] == pytest.approx(10, abs=0.5)
    assert figures["freq_error_pct"] == pytest.approx(abs(1 / 1255e-12 - 800e6) / 800e6 * 100, abs=0.1)


@pytest.mark.parametrize("name", ["garbled_row.txt", "not_a_number.txt", "header_only.txt", "absent.txt"])
def test_bad_tables_fail(name):
    print(f"input: {name} must fail")
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / name)


def test_missing_column_fails(tmp_path):
    print("input: a table with no ph0 must fail")
    table = measure.read_table(write(tmp_path / "noclock.txt", {"v(ref)": lambda time: square(time, 10e-9, 2e-9)}, 50e-9))
    with pytest.raises(measure.MeasureError):
        measure.run_release(table)


def test_command_exit_code(tmp_path):
    print("command: exit 1 on a garbled table, with no figure printed")
    assert measure.main(["phase", str(CASES / "garbled_row.txt")]) == 1


def test_flat_clock_fails(tmp_path):
    print("edges: a clock that never moves must fail")
    table = measure.read_table(write(tmp_path / "flat.txt", {"v(ph0)": lambda time: 0.6, "v(ref)": lambda time: 0.0}, 2e-9))
    with pytest.raises(measure.MeasureError):
        measure.edges(table, "ph0")
