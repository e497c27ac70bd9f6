#!/usr/bin/env python3
"""Held lock under supply ripple

Runs as a signoff command bench. An open-loop search on the oscillator alone finds the filter voltage for 800 MHz,
then the whole macro starts from that voltage with its wake-up sequence done, the reference aligned with the first
divider edge, and 30 mV of square ripple on avdd for 300 ns.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402

TARGET_MHZ = 800.0
SEARCH_STEPS = 5
SEQUENCER_FLOPS = ["xsync1", "xsync2", "xhold1", "xhold2", "xhold3", "xhold4", "xhold5", "xdone"]
CLEARED_FLOPS = ["xpfd.xrefflop", "xpfd.xfbflop", "xdiv.xstage1", "xdiv.xstage2", "xdiv.xstage3"]


def fail(message):
    print(f"held: {message}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        fail(f"SIGNOFF_{name} is not set; run this through signoff")
    return value


def run(deck, name, folder):
    """Run one ngspice deck and return its echoed figures."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    print(f"held: running {name}", flush=True)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    errors = re.findall(r"(?m)^(?:Error|.*failed!).*$", done.stdout + done.stderr)
    if done.returncode or errors:
        fail(f"{name} failed: {errors[:2] or done.returncode}; see {folder / (name + '.log')}")
    figures = {}
    for key, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", done.stdout):
        try:
            figures[key] = float(value)
        except ValueError:
            fail(f"{name} printed {key} = {value}, not a number")
    return figures


def prologue(title):
    header, netlist = environment("HEADER"), environment("NETLIST")
    return f"{title}\n.include {header}\n.include {netlist}\n"


def search_deck(control):
    """The oscillator and its bias alone, with fp - fn from the bench around its own vcm."""
    spice = ROOT / "spice"
    return prologue("Held lock: open-loop search") + f"""
.include {spice}/vco.spice
.param control={control}
.csparam ringlevel={{vdd / 2}}
vavdd avdd 0 {{vdd}}
vavss avss 0 0
* release pd after the operating point, which converges only with the bias off at the slow corner
vpd pd 0 pwl(0 {{vdd}} 5n {{vdd}} 5.1n 0)
xbias avdd avss pd nbias pbias nflat vcm vsw bias
efp fp_source 0 vcm 0 1
vfp fp_offset fp_source {{control / 2}}
efn fn_source 0 vcm 0 1
vfn fn_offset fn_source {{-control / 2}}
rfp fp_offset fp 1k
rfn fn_offset fn 1k
xvco avdd avss pd fp fn vcm vsw nbias nflat pbias ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 vco
vload load 0 {{vdd}}
xload out0 ph0 load 0 sg13g2_buf_2
cwire ph0 0 10f
* kick the ring off its symmetric point while it comes up
ikick 0 xvco.xring.outp0 pulse(0 20u 15n 0.1n 0.1n 0.3n 10n 20)
.save v(ph0) v(vcm)
.control
set num_threads=1
* 20 periods once the wake-up and the ring's start have settled
tran 20p 290n
meas tran first when v(ph0)=ringlevel rise=1 td=250n
meas tran last when v(ph0)=ringlevel rise=21 td=250n
meas tran vcmlevel avg v(vcm) from=250n to=290n
let frequency = 20 / (last - first) / 1e6
echo "frequency = $&frequency"
echo "vcm = $&vcmlevel"
.endc
.end
"""


def search(folder):
    """Secant search of fp - fn for 800 MHz; returns the control voltage, vcm and the frequency found."""
    points = []
    for step, control in enumerate([0.0, 0.1]):
        figures = run(search_deck(control), f"search{step}", folder)
        points.append((control, figures["frequency"], figures["vcm"]))
    for step in range(2, SEARCH_STEPS + 2):
        (low, flow, _), (high, fhigh, _) = points[-2:]
        if abs(fhigh - TARGET_MHZ) < TARGET_MHZ * 1e-4:
            break
        if fhigh == flow:
            fail("the oscillator does not tune with fp - fn")
        control = high + (TARGET_MHZ - fhigh) * (high - low) / (fhigh - flow)
        if abs(control) > 0.6:
            fail(f"the search left the tuning range at {control:.3f} V")
        figures = run(search_deck(control), f"search{step}", folder)
        points.append((control, figures["frequency"], figures["vcm"]))
    control, frequency, vcm = points[-1]
    print(f"search_control_v = {control:.6g}")
    print(f"search_mhz = {frequency:.6g}")
    return control, vcm


def held_deck(control, vcm, refdelay, stop, quiet=False):
    """The whole macro from its locked state; quiet runs with the reference held low."""
    # the ring comes from signoff's netlist (the extracted core), so the fixture's schematic copy is left out
    fixture = (ROOT / "bench" / "macro_fixture.sp").read_text()
    ring_include = ".include ../spice/ring.spice\n"
    if ring_include not in fixture:
        fail("the macro fixture no longer includes ../spice/ring.spice, so the extracted ring may be shadowed")
    fixture = fixture.replace(ring_include, "").replace("../spice/", f"{ROOT / 'spice'}/")
    states = [f"v(xdut.xseq.{flop}.net5)={{dvdd}} v(xdut.xseq.{flop}.net6)=0" for flop in SEQUENCER_FLOPS]
    states += [f"v(xdut.{flop}.net5)=0 v(xdut.{flop}.net6)={{dvdd}}" for flop in CLEARED_FLOPS]
    initial = "\n".join(f".ic {state}" for state in states)
    return prologue("Held lock: whole macro") + f"""
.param ripple=0.03 refdelay={refdelay} pdhigh=0 pdrelease=1u
.csparam level={{dvdd / 2}}
{fixture}
* filter at its locked voltage, wake-up sequence done, flops cleared, ring kicked
.ic v(xdut.xcore.fp)={vcm + control / 2} v(xdut.xcore.fn)={vcm - control / 2}
.ic v(xdut.xcore.xfilter.platep)={vcm + control / 2} v(xdut.xcore.xfilter.platen)={vcm - control / 2}
.ic v(xdut.xcore.xvco.xring.outp0)=0.5 v(xdut.xcore.xvco.xring.outn0)=0
{initial}
.save v(ref) v(ph0) v(ref_ideal) v(xdut.fb) v(xdut.refg) v(xdut.xcore.xvco.xring.outp0) i(vavdd) i(vdvdd)
.control
set num_threads=1
tran 5p {stop}
""" + ("""meas tran feedback when v(xdut.fb)=level rise=1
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


def main():
    folder = Path(environment("DIR"))
    control, vcm = search(folder)

    # align the gated reference with the first divider edge
    feedback = run(held_deck(control, vcm, "1u", "15n", quiet=True), "feedback", folder)["feedback"]
    lag = run(held_deck(control, vcm, "2n", "4n"), "lag", folder)["lag"]
    refdelay = feedback - lag
    if refdelay <= 0:
        fail(f"the first divider edge at {feedback * 1e9:.3f} ns comes before the reference can reach the PFD")
    print(f"aligned_ns = {refdelay * 1e9:.6g}")

    # hold lock for 300 ns under the ripple
    figures = run(held_deck(control, vcm, f"{refdelay:.6e}", "300n"), "held", folder)
    print(f"supply_ma = {figures['supply_ma']:.6g}")
    try:
        results = measure.run_held(measure.read_table(folder / "held.txt"))
    except measure.MeasureError as error:
        fail(str(error))
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
