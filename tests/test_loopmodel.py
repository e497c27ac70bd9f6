# Loop model measurement tests

import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import loopmodel  # noqa: E402
import model  # noqa: E402
import release  # noqa: E402
import held  # noqa: E402
import tuning  # noqa: E402

PARAMETERS = {"icp_up": 24e-6, "icp_dn": 24e-6, "r_zero": 6000.0, "c_series": 20e-12, "c_shunt": 2e-12,
              "pctl_ns": 0.0}


def straight(gain_mhz_per_v):
    return [(-1.0, 800 - gain_mhz_per_v), (0.0, 800.0), (1.0, 800 + gain_mhz_per_v)]


# interpolation

def test_monotone_passes_through_points_and_follows_a_curve():
    points = [(x, x * x) for x in (0.0, 1.0, 2.0, 3.0, 4.0)]
    for x, y in points:
        assert loopmodel.monotone(points, x) == pytest.approx(y)
    assert loopmodel.monotone(points, 2.5) == pytest.approx(6.25, abs=0.1)


def test_monotone_is_straight_beyond_the_ends():
    points = [(1.0, 10.0), (2.0, 20.0), (3.0, 25.0)]
    assert loopmodel.monotone(points, 4.0) == pytest.approx(30.0)
    assert loopmodel.monotone(points, 0.0) == pytest.approx(0.0)


def test_monotone_never_overshoots_a_flat_step():
    points = [(0.0, 0.0), (1.0, 0.0), (2.0, 1.0), (3.0, 1.0)]
    values = [loopmodel.monotone(points, 0.05 * index) for index in range(61)]
    assert min(values) >= 0.0 and max(values) <= 1.0
    assert all(later >= earlier for earlier, later in zip(values, values[1:]))


# phase margin

def reference_margin(parameters, gain_hz):
    """Phase margin of the same loop from its closed form, with the pole of pctl left out."""
    series, shunt, resistance = 2 * parameters["c_series"], parameters["c_shunt"], parameters["r_zero"] / 2
    current = parameters["icp_up"]

    def magnitude(omega):
        s = 1j * omega
        half = 1 / (s * shunt + 1 / (resistance + 1 / (s * series)))
        return abs(current * 2 * half * gain_hz / s / loopmodel.DIVIDE)

    low, high = 1e3, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    omega = math.sqrt(low * high)
    return math.degrees(math.atan(omega * resistance * series)
                        - math.atan(omega * resistance * series * shunt / (series + shunt))
                        - omega * loopmodel.REF_PERIOD / 2)


def test_phase_margin_matches_the_closed_form():
    margin, crossover, gain = loopmodel.phase_margin(PARAMETERS, straight(2000), 0.0)
    assert gain == pytest.approx(2e9)
    assert margin == pytest.approx(reference_margin(PARAMETERS, 2e9), abs=0.05)


def test_phase_margin_moves_with_the_pump_current_and_the_pole():
    base, crossover, _ = loopmodel.phase_margin(PARAMETERS, straight(2000), 0.0)
    doubled = dict(PARAMETERS, icp_up=48e-6, icp_dn=48e-6)
    _, faster, _ = loopmodel.phase_margin(doubled, straight(2000), 0.0)
    assert faster > 1.5 * crossover
    slowed = dict(PARAMETERS, pctl_ns=20.0)
    assert loopmodel.phase_margin(slowed, straight(2000), 0.0)[0] < base - 5


def test_phase_margin_fails_without_a_crossing():
    with pytest.raises(loopmodel.BenchError):
        loopmodel.phase_margin(dict(PARAMETERS, icp_up=0.0, icp_dn=0.0), straight(2000), 0.0)


# lock time

def periods(errors):
    return [(index * 10e-9, 800e6 * (1 + error)) for index, error in enumerate(errors)]


@pytest.mark.parametrize("errors, expected_ns", [
    ([0.02, 0.001, -0.006, 0.001, 0.0, 0.0, 0.0, 0.0], 30),
    ([-0.006, 0.001, 0.02, 0.001, 0.0, 0.0, 0.0, 0.0], 30),
    ([0.004, -0.004, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], 0),
])
def test_lock_time_takes_the_last_period_out_of_band(errors, expected_ns):
    assert model.lock_time(periods(errors), 0.0, 1e-6) == pytest.approx(expected_ns * 1e-9)


def test_lock_time_fails_when_the_run_ends_out_of_band():
    with pytest.raises(loopmodel.BenchError):
        model.lock_time(periods([0.0] * 7 + [0.01]), 0.0, 80e-9)


# stepped runs

def test_steps_hold_each_level_and_end_where_the_holds_add_up():
    points, ends = loopmodel.steps([(0.0, 320), (-0.3, 60), (0.3, 60)])
    assert ends == pytest.approx([320e-9, 380e-9, 440e-9])
    flat = [value for point in points for value in point]
    assert flat == pytest.approx([0.0, 0.0, 320e-9, 0.0, 320.1e-9, -0.3, 380e-9, -0.3, 380.1e-9, 0.3])


def test_pwl_scales_each_value():
    assert loopmodel.pwl([(0.0, 0.2), (1e-9, -0.4)], -0.5) == "pwl(0.0000e+00 -0.1 1.0000e-09 0.2)"


def test_window_frequency_needs_a_running_ring():
    rises = [index * 1.25e-9 for index in range(100)]
    assert loopmodel.window_frequency(rises, 100e-9, "test", "here") == pytest.approx(800.0)
    with pytest.raises(loopmodel.BenchError):
        loopmodel.window_frequency(rises[:3], 100e-9, "test", "here")


def test_stepped_circuit_sets_each_source_to_a_value_or_a_pwl(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = loopmodel.stepped_circuit("title", control=-0.3, forced=tuning.step(320, 1.0, 0.0))
    assert deck.startswith("title\n")
    assert "\nvcontrol control 0 -0.3\n" in deck
    assert "\nvforced forced 0 pwl(0.0000e+00 1 3.2000e-07 1 3.2010e-07 0)\n" in deck
    assert "\nvforcehigh forcehigh 0 0\n" in deck
    assert "\n.end" not in deck
    # a stepped forcehigh closes the force switches from the start, as the test-code bench needs
    assert "\nvforced forced 0 1\n" in loopmodel.stepped_circuit("title", forcehigh=[(0.0, 0.0), (1e-9, 1.0)])


def test_four_periods_reads_frequency_after_a_moment_or_none():
    rises = [n * 1.25e-9 for n in range(400)]
    assert loopmodel.four_periods(rises, 250) == pytest.approx(800.0)
    assert loopmodel.four_periods(rises, 495) is None


def test_held_estimate_is_straight_between_and_beyond_the_surveyed_points():
    points = [(-0.1, 600.0), (0.0, 700.0), (0.1, 900.0)]
    assert held.estimate(points, 800.0) == pytest.approx(0.05)
    assert held.estimate(points, 1000.0) == pytest.approx(0.15)
    assert held.estimate(points, 500.0) == pytest.approx(-0.2)


# start state of the model

def test_start_state_reads_phase_frequency_and_control():
    period = 1.25e-9
    time = [index * 5e-12 for index in range(4001)]
    table = {
        "time": time,
        "v(ph0)": [1.2 if (moment % period) < period / 2 else 0.0 for moment in time],
        "v(xdut.xcore.fp)": [0.6 + 1e6 * moment for moment in time],
        "v(xdut.xcore.fn)": [0.6 - 1e6 * moment for moment in time],
    }
    state = release.state_at(table, 10.3e-9)
    assert state["mhz"] == pytest.approx(800, rel=0.01)
    assert state["phase"] == pytest.approx((10.3e-9 % period) / period, abs=0.02)
    assert state["vd"] == pytest.approx(2e6 * 10.3e-9, rel=1e-3)


def test_start_state_needs_edges_on_both_sides():
    time = [index * 5e-12 for index in range(400)]
    table = {"time": time, "v(ph0)": [0.0] * 399 + [1.2],
             "v(xdut.xcore.fp)": [0.6] * 400, "v(xdut.xcore.fn)": [0.6] * 400}
    with pytest.raises(loopmodel.measure.MeasureError):
        release.state_at(table, 1e-9)


def test_warm_start_holds_pd_low_kicks_once_and_sets_the_bias_levels():
    deck = ("title\nvpd pd 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)\nIkick 0 xvco.xring.outp0 pulse(0 20u 15n 0.1n 0.1n 0.3n 10n 20)\n"
            ".control\ntran 20p 90n\n.endc\n")
    bias = dict(zip(loopmodel.BIAS_NODES, (0.42, 0.64, 0.42, 0.59, 0.49)))
    warm = loopmodel.warm_start(deck, bias)
    assert "\nvpd pd 0 0\n" in warm
    assert "\nIkick 0 xvco.xring.outp0 pulse(0 20u 5n 0.1n 0.1n 0.3n 10n 1)\n" in warm
    assert "\n.ic v(nbias)=0.42 v(pbias)=0.64 v(nflat)=0.42 v(vcm)=0.59 v(vsw)=0.49\n.control\n" in warm
    # a deck without its pd release can't start warm
    with pytest.raises(loopmodel.BenchError):
        loopmodel.warm_start(deck.replace("vpd pd 0 pwl", "vpd pd 0 dc"), bias)
