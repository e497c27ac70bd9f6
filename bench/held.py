#!/usr/bin/env python3
"""Held lock under supply ripple

Runs as a signoff command bench. An open-loop search on the oscillator alone finds the filter voltage for 800 MHz
(one stepped run for a first estimate, then runs at the estimate, each started warm with the bias block's settled
levels in place of a wake-up from pd release),
then the whole macro starts from that voltage with its wake-up sequence done, the reference aligned with the first
divider edge, and 30 mV of square ripple on avdd for 300 ns.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import loopmodel  # noqa: E402
import measure  # noqa: E402

TARGET_MHZ = 800.0
SEARCH_STEPS = 5
# fp - fn (V) and how long it is held (ns) in the first estimate's warm run: fp = fn, then two more points, which
# 800 MHz fell between at every corner (CI run of 2026-12-24), held long enough to settle
SURVEY = [(0.0, 70), (-0.05, 80), (0.05, 80)]
# the search ends within 0.025% of 800 MHz, a twentieth of held_lock's limit
TOLERANCE = 2.5e-4
SEQUENCER_FLOPS = ["xsync1", "xsync2", "xhold1", "xhold2", "xhold3", "xhold4", "xhold5", "xdone"]
CLEARED_FLOPS = ["xpfd.xrefflop", "xpfd.xfbflop", "xdiv.xstage1", "xdiv.xstage2", "xdiv.xstage3"]


def fail(message):
    print(f"held: {message}", file=sys.stderr)
    sys.exit(1)


def search_deck(control, bias, steps=None, stop=None):
    """The oscillator and its bias alone, started warm, with fp - fn from the bench around its own vcm, or stepped by
    pwl points."""
    spice = ROOT / "spice"
    half = "{control / 2}" if steps is None else loopmodel.pwl(steps, 0.5)
    minus = "{-control / 2}" if steps is None else loopmodel.pwl(steps, -0.5)
    deck = loopmodel.prologue("Held lock: open-loop search") + f"""
.include {spice}/vco.spice
.param control={control}
.csparam ringlevel={{vdd / 2}}
vavdd avdd 0 {{vdd}}
vavss avss 0 0
* release pd after the operating point, which converges only with the bias off at the slow corner (a warm start
* holds pd low instead, with the bias block's outputs set to their settled levels for the operating point)
vpd pd 0 pwl(0 {{vdd}} 5n {{vdd}} 5.1n 0)
xbias avdd avss pd nbias pbias nflat vcm vsw bias
efp fp_source 0 vcm 0 1
vfp fp_offset fp_source {half}
efn fn_source 0 vcm 0 1
vfn fn_offset fn_source {minus}
rfp fp_offset fp 1k
rfn fn_offset fn 1k
xvco avdd avss pd fp fn vcm vsw nbias nflat pbias ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 vco
vload load 0 {{vdd}}
xload out0 ph0 load 0 sg13g2_buf_2
cwire ph0 0 10f
* kick the ring off its symmetric point while it comes up (once, in a warm start)
ikick 0 xvco.xring.outp0 pulse(0 20u 15n 0.1n 0.1n 0.3n 10n 20)
.save v(ph0) v(vcm)
""" + (SEARCH_CONTROL if steps is None else SURVEY_CONTROL.format(stop=stop))
    return loopmodel.warm_start(deck, bias)


SEARCH_CONTROL = """.control
set num_threads=1
* 20 periods once the warm start has settled
tran 20p 90n
meas tran first when v(ph0)=ringlevel rise=1 td=60n
meas tran last when v(ph0)=ringlevel rise=21 td=60n
meas tran vcmlevel avg v(vcm) from=60n to=90n
let frequency = 20 / (last - first) / 1e6
echo "frequency = $&frequency"
echo "vcm = $&vcmlevel"
.endc
.end
"""
SURVEY_CONTROL = """.control
set num_threads=1
tran 20p {stop:.4e}
set wr_singlescale
set wr_vecnames
wrdata survey.txt v(ph0)
.endc
.end
"""


def survey(folder, bias):
    """One warm run: fp - fn at each point of SURVEY; returns (fp - fn, MHz) pairs in rising order."""
    steps, ends = loopmodel.steps(SURVEY)
    loopmodel.run(search_deck(0.0, bias, steps, ends[-1]), "survey", folder, "held")
    rises = measure.edges(measure.read_table(folder / "survey.txt"), "ph0")
    points = sorted((control, loopmodel.window_frequency(rises, end, "held", f"at fp - fn {control:.3f} V"))
                    for (control, _), end in zip(SURVEY, ends))
    if any(higher <= lower for (_, lower), (_, higher) in zip(points, points[1:])):
        fail(f"the oscillator does not tune monotonically with fp - fn: {points}")
    return points


def estimate(points, target):
    """fp - fn for the target frequency, straight between the surveyed points and beyond the ends."""
    pairs = list(zip(points, points[1:]))
    (c0, f0), (c1, f1) = next(((low, high) for low, high in pairs if low[1] <= target <= high[1]),
                              pairs[0] if target < points[0][1] else pairs[-1])
    return c0 + (target - f0) * (c1 - c0) / (f1 - f0)


def search(folder):
    """fp - fn for 800 MHz: a first estimate from one stepped run, then secant steps on warm runs at each estimate;
    returns the control voltage and vcm."""
    bias = loopmodel.bias_levels(folder, "held")
    surveyed = survey(folder, bias)
    control = estimate(surveyed, TARGET_MHZ)
    points = []
    for step in range(SEARCH_STEPS):
        if abs(control) > 0.6:
            fail(f"the search left the tuning range at {control:.3f} V")
        figures = loopmodel.run(search_deck(control, bias), f"search{step}", folder, "held")
        points.append((control, figures["frequency"], figures["vcm"]))
        if abs(figures["frequency"] - TARGET_MHZ) < TARGET_MHZ * TOLERANCE:
            break
        if len(points) > 1:
            (low, flow, _), (high, fhigh, _) = points[-2:]
        else:
            # the surveyed points around the estimate give the first slope
            (low, flow), (high, fhigh) = min(zip(surveyed, surveyed[1:]), key=lambda pair: abs(
                (pair[0][0] + pair[1][0]) / 2 - control))
        if fhigh == flow:
            fail("the oscillator does not tune with fp - fn")
        control = points[-1][0] + (TARGET_MHZ - points[-1][1]) * (high - low) / (fhigh - flow)
    control, frequency, vcm = points[-1]
    print(f"search_control_v = {control:.6g}")
    print(f"search_mhz = {frequency:.6g}")
    return control, vcm


def held_deck(control, vcm, refdelay, stop, quiet=False, klu=True):
    """The whole macro from its locked state; quiet runs with the reference held low."""
    # the ring comes from signoff's netlist (the extracted core), so the fixture's schematic copy is left out
    fixture = loopmodel.bench_text("macro_fixture.sp")
    states = [f"v(xdut.xseq.{flop}.net5)={{dvdd}} v(xdut.xseq.{flop}.net6)=0" for flop in SEQUENCER_FLOPS]
    states += [f"v(xdut.{flop}.net5)=0 v(xdut.{flop}.net6)={{dvdd}}" for flop in CLEARED_FLOPS]
    initial = "\n".join(f".ic {state}" for state in states)
    return loopmodel.prologue("Held lock: whole macro", klu=klu) + f"""
.param ripple=0.03 refdelay={refdelay} pdhigh=0 pdrelease=1u
.csparam level={{dvdd / 2}}
{fixture}
* filter at its locked voltage, wake-up sequence done, flops cleared, ring kicked
.ic v(xdut.xcore.fp)={vcm + control / 2} v(xdut.xcore.fn)={vcm - control / 2}
.ic v(xdut.xcore.xfilter.platep)={vcm + control / 2} v(xdut.xcore.xfilter.platen)={vcm - control / 2}
.ic v(xdut.xcore.xvco.xring.outp0)=0.5 v(xdut.xcore.xvco.xring.outn0)=0
{initial}
.save v(ref) v(ph0) v(ref_ideal) v(fb) v(xdut.refg) v(xdut.xcore.xvco.xring.outp0) i(vavdd) i(vdvdd)
.control
set num_threads=1
tran 5p {stop}
""" + ("""meas tran feedback when v(fb)=level rise=1
echo "feedback = $&feedback"
""" if quiet else """meas tran ideal when v(ref_ideal)=level rise=1
meas tran gated when v(xdut.refg)=level rise=1
meas tran avdd_current avg i(vavdd) from=0 to={stop}
meas tran dvdd_current avg i(vdvdd) from=0 to={stop}
let lag = gated - ideal
let supply = -(avdd_current + dvdd_current) * 1e3
echo "lag = $&lag"
echo "supply_ma = $&supply"
set wr_singlescale
set wr_vecnames
wrdata held.txt v(ref) v(ph0) v(xdut.xcore.xvco.xring.outp0)
""".replace("{stop}", str(stop))) + """.endc
.end
"""


# whole-macro runs of this bench whose operating point KLU did not find
KLU_FAILED = []
# what ngspice prints when it finds no operating point for a transient
NO_OPERATING_POINT = "The operating point could not be simulated successfully."


def macro_run(name, folder, *arguments, **options):
    """A whole-macro run with the KLU solver, which gave the same figures about 11% sooner (held_lock at typical,
    2026-12-25), and again without it where KLU finds no operating point: from the initial conditions of the slow
    corner's locked state it does not (timestep too small, `signoff sim` of 2026-12-25), so once it has not, the later
    runs, from the same state, go without it. Any other failure fails the bench."""
    if not KLU_FAILED:
        try:
            return loopmodel.run(held_deck(*arguments, **options), name, folder, "held")
        except loopmodel.BenchError as error:
            if NO_OPERATING_POINT not in (folder / f"{name}.log").read_text(errors="replace"):
                raise
            KLU_FAILED.append(name)
            print(f"held: {name} found no operating point with KLU ({error}); it and the later runs go with the "
                  "default solver", flush=True)
    return loopmodel.run(held_deck(*arguments, **options, klu=False), f"{name}_noklu", folder, "held")


def main():
    folder = Path(loopmodel.environment("DIR"))
    control, vcm = search(folder)

    # align the gated reference with the first divider edge
    feedback = macro_run("feedback", folder, control, vcm, "1u", "15n", quiet=True)["feedback"]
    lag = macro_run("lag", folder, control, vcm, "2n", "4n")["lag"]
    refdelay = feedback - lag
    if refdelay <= 0:
        fail(f"the first divider edge at {feedback * 1e9:.3f} ns comes before the reference can reach the PFD")
    print(f"aligned_ns = {refdelay * 1e9:.6g}")

    # hold lock for 300 ns under the ripple
    figures = macro_run("held", folder, control, vcm, f"{refdelay:.6e}", "300n")
    print(f"supply_ma = {figures['supply_ma']:.6g}")
    results = measure.run_held(measure.read_table(folder / "held.txt"))
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (loopmodel.BenchError, measure.MeasureError) as error:
        fail(str(error))
