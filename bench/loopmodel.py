#!/usr/bin/env python3
"""Loop model characterisation and runs

The command benches that run the phase-domain model import this. Each measures the blocks at its own corner through
signoff's header and netlist, writes the model's parameters into its own run folder, and runs the model in Icarus.
"""

import atexit
import cmath
import math
import os
import re
import subprocess
import sys
from itertools import accumulate
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402

DIVIDE = 8
REF_PERIOD = 10e-9
SWEEP_POINTS = 301
# each share of the centre current and how long it is held (ns), in two warm runs side by side (see warm_start): the
# first from the centre current, the second from the highest of the lower shares; holds are longer at the lowest
# currents, where the slow corner settles last. A third run beside them wakes the oscillator from release with
# fp = fn for the model's wake-up table; it comes within 0.1% of its settled frequency 206 ns after release at every
# corner (model bench, 2026-12-25).
RING_LEVELS = [(1.0, 70), (0.95, 45), (1.05, 45), (1.12, 45), (1.25, 45)]
LOW_LEVELS = [(0.88, 70), (0.75, 80), (0.5, 100)]
MEASURE_NS = 30
WAKE_STOP_NS = 260
# the bias block's outputs, which a warm run starts at their settled levels
BIAS_NODES = ("nbias", "pbias", "nflat", "vcm", "vsw")
# block parameters that the model takes as plusargs
MODEL_PARAMETERS = ("icp_up", "icp_dn", "reset_ns", "divider_ns", "r_zero", "c_series", "c_shunt", "pctl_ns", "vdd")


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise BenchError(f"SIGNOFF_{name} is not set; run this through signoff")
    return value


def prologue(title, klu=True):
    """Title, signoff's header and netlist, and the KLU solver: on the whole macro it gives the same edges to 0.1 ps as
    the default solver, about 11% sooner (200 ns from release at the fast corner, 2026-12-25). A deck whose operating
    point KLU does not find goes without it."""
    solver = ".options klu\n" if klu else ""
    return f"{title}\n.include {environment('HEADER')}\n.include {environment('NETLIST')}\n{solver}"


RUNNING = []


@atexit.register
def stop_running():
    """A bench that stops on an error leaves no simulation running behind it."""
    for process in RUNNING:
        if process.poll() is None:
            process.kill()


class Run:
    """One ngspice deck, started in the folder at the priority the bench was given; several may run side by side,
    each on one thread."""

    def __init__(self, deck, name, folder, tag):
        self.name = name
        path = folder / f"{name}.sp"
        path.write_text(deck)
        print(f"{tag}: running {name}", flush=True)
        self.log = folder / f"{name}.log"
        command = ["ngspice", "-b", str(path)]
        with open(self.log, "w") as log:
            self.process = subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, text=True)
        RUNNING.append(self.process)

    def wait(self):
        """Wait for the run to end; returns its echoed figures."""
        code = self.process.wait()
        text = self.log.read_text(errors="replace")
        errors = re.findall(r"(?m)^(?:Error|.*failed!).*$", text)
        if code or errors:
            raise BenchError(f"{self.name} failed: {errors[:2] or code}; see {self.log}")
        figures = {}
        for key, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text):
            try:
                figures[key] = float(value)
            except ValueError:
                raise BenchError(f"{self.name} printed {key} = {value}, not a number") from None
        return figures


def run(deck, name, folder, tag):
    """Run one ngspice deck in the folder and return its echoed figures."""
    return Run(deck, name, folder, tag).wait()


def need(figures, names, deck):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{deck} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


# filter

def filter_devices():
    """Sizes of the filter's zero resistor halves, floating capacitor and shunt capacitors, from the netlist."""
    text = Path(environment("NETLIST")).read_text(errors="replace")
    body = re.search(r"(?ims)^\.subckt filter\b.*?^\.ends", text)
    if not body:
        raise BenchError("the netlist has no filter subcircuit")
    sizes = {}
    for name in ("xrhalfp", "xcfloat", "xcshuntp"):
        line = re.search(rf"(?im)^{name}\b.*$", body.group(0))
        if not line:
            raise BenchError(f"the filter has no {name}")
        width = re.search(r"\bw=(\S+)", line.group(0))
        length = re.search(r"\bl=(\S+)", line.group(0))
        if not width or not length:
            raise BenchError(f"the filter's {name} has no w and l")
        sizes[name] = (width.group(1), length.group(1))
    return sizes


def filter_values(folder, tag):
    """Zero resistor (both halves), floating and shunt capacitance from the kit's models at the corner."""
    sizes = filter_devices()
    (rw, rl), (fw, fl), (sw, sl) = sizes["xrhalfp"], sizes["xcfloat"], sizes["xcshuntp"]
    deck = prologue("Loop filter values") + f"""
vres top 0 0.1
xres top 0 0 rppd w={rw} l={rl} b=0
vfloat floating 0 dc 0 ac 1
xfloat floating 0 cap_cmim w={fw} l={fl}
vshunt shunt 0 dc 0 ac 1
xshunt shunt 0 cap_cmim w={sw} l={sl}
.control
set num_threads=1
op
let half = 0.1 / abs(i(vres))
echo "half_ohm = $&half"
ac lin 1 1meg 1meg
let floating = abs(i(vfloat)) / (2 * pi * 1e6)
let shunt = abs(i(vshunt)) / (2 * pi * 1e6)
echo "floating_f = $&floating"
echo "shunt_f = $&shunt"
.endc
.end
"""
    half, floating, shunt = need(run(deck, "filter", folder, tag), ["half_ohm", "floating_f", "shunt_f"],
                                 "filter")
    return {"r_zero": 2 * half, "c_series": floating, "c_shunt": shunt}


# pump

def pump_currents(folder, tag):
    """Differential up and dn currents with fp - fn held at 0, the bias and the CMFB in place."""
    deck = prologue("Charge pump currents") + """
vavdd avdd 0 {vdd}
vpd pd 0 0
xbias avdd 0 pd nbias pbias nflat vcm vsw bias
vup upsource 0 0
rup upsource up 1k
vupb upbsource 0 {vdd}
rupb upbsource upb 1k
vdn dnsource 0 0
rdn dnsource dn 1k
vdnb dnbsource 0 {vdd}
rdnb dnbsource dnb 1k
vdiff fp fn 0
xpump avdd 0 pd up upb dn dnb cmctl nflat pbias fp fn chargepump
xcmfb avdd 0 pd fp fn vcm nbias cmctl cmfb
.control
set num_threads=1
op
let supply = v(avdd)
set high = $&supply
alter vup dc = $high
alter vupb dc = 0
op
let current = abs(i(vdiff))
echo "up_a = $&current"
alter vup dc = 0
alter vupb dc = $high
alter vdn dc = $high
alter vdnb dc = 0
op
let current = abs(i(vdiff))
echo "dn_a = $&current"
.endc
.end
"""
    up, down = need(run(deck, "pump", folder, tag), ["up_a", "dn_a"], "pump")
    return {"icp_up": up, "icp_dn": down}


# logic timing

def logic_delays(folder, tag):
    """The PFD's minimum pulse with ref and fb aligned, and the divider's delay from ph0 to fb."""
    deck = prologue("Phase detector and divider timing") + """
vdvdd dvdd 0 {dvdd}
vbench vbench 0 {dvdd}
vclock clocksource 0 pulse(0 {dvdd} 3n 60p 60p 4.94n 10n)
vrst rstsource 0 pwl(0 {dvdd} 1n {dvdd} 1.06n 0)
xrefbuf ref clocksource vbench 0 sg13g2_buf_1
xfbbuf fb clocksource vbench 0 sg13g2_buf_1
xrstbuf rst rstsource vbench 0 sg13g2_buf_1
xpfd dvdd 0 ref fb rst up upb dn dnb pfd
xupload upload up vbench 0 sg13g2_inv_1
xupbload upbload upb vbench 0 sg13g2_inv_1
xdnload dnload dn vbench 0 sg13g2_inv_1
xdnbload dnbload dnb vbench 0 sg13g2_inv_1
vring ringsource 0 pulse(0 {dvdd} 2n 40p 40p 585p 1.25n)
xringbuf ph0 ringsource vbench 0 sg13g2_buf_2
xdiv dvdd 0 ph0 rst divided divider
xdivload divload divided vbench 0 sg13g2_inv_1
.csparam level={dvdd / 2}
.control
set num_threads=1
tran 2p 35n 0 5p
meas tran uprise when v(up)=level rise=3
meas tran upfall when v(up)=level fall=3
meas tran dnrise when v(dn)=level rise=3
meas tran dnfall when v(dn)=level fall=3
meas tran divided when v(divided)=level rise=2
meas tran clock when v(ph0)=level rise=12
let pulse = ((upfall - uprise) + (dnfall - dnrise)) / 2
let delay = divided - clock
echo "reset_s = $&pulse"
echo "divider_s = $&delay"
.endc
.end
"""
    pulse, delay = need(run(deck, "logic", folder, tag), ["reset_s", "divider_s"], "logic")
    if not 0 < pulse < 2e-9 or not 0 < delay < 1.25e-9:
        raise BenchError(f"PFD pulse {pulse:.3g} s or divider delay {delay:.3g} s out of any sensible range")
    return {"reset_ns": pulse * 1e9, "divider_ns": delay * 1e9}


# tuning

def control_current(folder, tag, vdd):
    """ictl against fp - fn around vcm (a DC sweep), at the forced ends, and the pole of pctl."""
    deck = prologue("Control current against fp minus fn") + f"""
vavdd avdd 0 {{vdd}}
vpd pd 0 0
xbias avdd 0 pd nbias pbias nflat vcm vsw bias
vcontrol control 0 0
vbelow below 0 0
bfp fp 0 v = min(max(v(vcm) + (v(control) - v(below)) / 2, 0), {vdd})
bfn fn 0 v = min(max(v(vcm) - (v(control) - v(below)) / 2, 0), {vdd})
xota avdd 0 pd fp fn vcm nflat sensed ota
vsense sensed pctl 0
iprobe 0 pctl dc 0 ac 1
xring avdd 0 pd pctl vsw nbias pbias ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ring
.control
set num_threads=1
op
let centre = v(vcm)
echo "vcm = $&centre"
let reach = 2 * centre
if {vdd} - centre < centre
  let reach = 2 * ({vdd} - centre)
end
let first = -0.98 * reach
let step = 2 * 0.98 * reach / {SWEEP_POINTS - 1}
let span = -first
set span = $&span
set reach = $&reach
set step = $&step
* two sweeps out from fp = fn, whose operating point converges at every corner (a sweep that starts at the low end
* found no operating point at slow): vbelow takes fp - fn down, vcontrol up
dc vbelow 0 $span $step
let ictl = -i(vsense)
let vd = v(fp) - v(fn)
set wr_singlescale
set wr_vecnames
wrdata sweep_low.txt vd ictl
dc vcontrol 0 $reach $step
let ictl = -i(vsense)
let vd = v(fp) - v(fn)
wrdata sweep_high.txt vd ictl
alter vcontrol dc = {2 * vdd}
op
let top = -i(vsense)
echo "ictl_high = $&top"
alter vcontrol dc = {-2 * vdd}
op
let bottom = -i(vsense)
echo "ictl_low = $&bottom"
alter vcontrol dc = 0
op
let balanced = -i(vsense)
echo "ictl_centre = $&balanced"
ac dec 40 1meg 100g
let magnitude = abs(v(pctl))
let corner = magnitude[0] / sqrt(2)
meas ac pole when magnitude=$&corner fall=1
echo "pole_hz = $&pole"
.endc
.end
"""
    figures = run(deck, "control", folder, tag)
    high, low, centre, pole, vcm = need(figures, ["ictl_high", "ictl_low", "ictl_centre", "pole_hz", "vcm"], "control")
    # both halves start at fp = fn; one point per fp - fn, so the tuning table never holds two currents at one voltage
    current = {}
    for name in ("sweep_low.txt", "sweep_high.txt"):
        table = measure.read_table(folder / name)
        current.update(zip(measure.column(table, "vd"), measure.column(table, "ictl")))
    pairs = sorted(current.items())
    if len(pairs) < SWEEP_POINTS - 1:
        raise BenchError(f"the control sweep has {len(pairs)} points")
    # the forced ends put fp and fn on opposite rails
    pairs = [(-vdd, low)] + [pair for pair in pairs if -vdd < pair[0] < vdd] + [(vdd, high)]
    return pairs, {"pctl_ns": 1e9 / (2 * math.pi * pole), "vcm": vcm, "ictl_centre": centre}


def monotone(points, x):
    """Monotone cubic (Fritsch and Carlson) through rising points; straight beyond the ends."""
    xs, ys = [point[0] for point in points], [point[1] for point in points]
    if x <= xs[0] or x >= xs[-1]:
        return interpolate(points, x)
    slopes = [(y1 - y0) / (x1 - x0) for x0, x1, y0, y1 in zip(xs, xs[1:], ys, ys[1:])]
    tangents = [slopes[0]] + [0.0 if a * b <= 0 else 2 / (1 / a + 1 / b) for a, b in zip(slopes, slopes[1:])] + [slopes[-1]]
    index = max(i for i in range(len(xs) - 1) if xs[i] <= x)
    width = xs[index + 1] - xs[index]
    t = (x - xs[index]) / width
    return (ys[index] * (2 * t ** 3 - 3 * t ** 2 + 1) + tangents[index] * width * (t ** 3 - 2 * t ** 2 + t)
            + ys[index + 1] * (-2 * t ** 3 + 3 * t ** 2) + tangents[index + 1] * width * (t ** 3 - t ** 2))


def bench_text(name):
    """A deck of bench/ with the ring left to signoff's netlist (the extracted core) and the levels above it by path."""
    text = (ROOT / "bench" / name).read_text()
    ring_include = ".include ../spice/ring.spice\n"
    if ring_include not in text:
        raise BenchError(f"bench/{name} no longer includes ../spice/ring.spice, so the extracted ring may be shadowed")
    return text.replace(ring_include, "").replace("../spice/", f"{ROOT / 'spice'}/")


def tuning_circuit(title):
    """The tuning circuit (oscillator and bias, with the ring from signoff's netlist) under a new title."""
    deck = bench_text("tuning.sp")
    body = deck.split("\n", 1)[1]
    if not body.rstrip().endswith("\n.end"):
        raise BenchError("bench/tuning.sp no longer ends with .end")
    return prologue(title) + body.rstrip()[:-len(".end")]


def steps(levels):
    """Points of a stepped pwl from (value, hold in ns) pairs with 0.1 ns edges, and the end of each level in s."""
    points, ends, moment = [(0.0, levels[0][0])], [], 0.0
    for index, (value, hold) in enumerate(levels):
        moment += hold * 1e-9
        ends.append(moment)
        if index + 1 < len(levels):
            points += [(moment, value), (moment + 0.1e-9, levels[index + 1][0])]
    return points, ends


def pwl(points, scale=1.0):
    return "pwl(" + " ".join(f"{moment:.4e} {value * scale:.6g}" for moment, value in points) + ")"


def stepped_circuit(title, control=0.0, forced=None, forcehigh=0.0, bias=None):
    """The tuning circuit with its three sources set: fp - fn (control), the force switches closed (forced, 0 or 1)
    and, forced, the rail that fp goes to (forcehigh, 1 for high). Each is a value or a list of pwl points; forced
    defaults to closed from the start when forcehigh is stepped, and open otherwise. With the bias block's levels
    (bias_levels), the circuit starts warm (warm_start) in place of waking up from pd release."""
    if forced is None:
        forced = 1.0 if isinstance(forcehigh, list) else 0.0
    sources = {"vcontrol control 0": control, "vforced forced 0": forced, "vforcehigh forcehigh 0": forcehigh}
    deck = tuning_circuit(title)
    for source, value in sources.items():
        text = pwl(value) if isinstance(value, list) else f"{value:g}"
        deck, count = re.subn(rf"(?m)^{source} .*$", f"{source} {text}", deck)
        if count != 1:
            raise BenchError(f"bench/tuning.sp no longer has one source '{source}' that these benches step")
    return deck if bias is None else warm_start(deck, bias)


def bias_levels(folder, tag):
    """The bias block's outputs once settled: the block alone from pd release, read at 300 ns (they had settled to
    within 20 uV by 150 ns at every corner, 2026-12-25)."""
    reads = "\n".join(f"meas tran level_{node} find v({node}) at=300n\necho \"{node} = $&level_{node}\""
                      for node in BIAS_NODES)
    deck = prologue("Bias levels") + f"""
vavdd avdd 0 {{vdd}}
vpd pd 0 pwl(0 {{vdd}} 5n {{vdd}} 5.1n 0)
xbias avdd 0 pd nbias pbias nflat vcm vsw bias
.control
set num_threads=1
tran 50p 300n
{reads}
.endc
.end
"""
    return dict(zip(BIAS_NODES, need(run(deck, "bias", folder, tag), BIAS_NODES, "bias")))


def warm_start(deck, bias):
    """An oscillator deck that starts warm: pd low from the start, the bias block's outputs set to their settled
    levels for the operating point, and the ring kicked once. The ring then runs within 0.01% of its settled frequency
    from 40 ns on (60 ns at slow), against about 206 ns after a wake-up from pd release (2026-12-25). Only the benches
    that measure a settled oscillator use it; the wake-up itself is measured from release."""
    deck, released = re.subn(r"(?m)^vpd pd 0 pwl\(.*\)$", "vpd pd 0 0", deck)
    deck, kicked = re.subn(r"(?im)^(ikick \S+ \S+) pulse\(.*\)$", r"\1 pulse(0 20u 5n 0.1n 0.1n 0.3n 10n 1)", deck)
    if released != 1 or kicked != 1:
        raise BenchError("the oscillator deck no longer has one pd release and one kick for a warm start")
    levels = ".ic " + " ".join(f"v({node})={bias[node]:.7g}" for node in BIAS_NODES) + "\n"
    if "\n.control" in deck:
        return deck.replace("\n.control", "\n" + levels + ".control", 1)
    return deck + levels


def window_frequency(rises, end, tag, what):
    """ph0's frequency over the last MEASURE_NS before a moment, with its two halves to show that it has settled."""
    window = [edge for edge in rises if end - MEASURE_NS * 1e-9 <= edge <= end]
    if len(window) < 5:
        raise BenchError(f"the ring does not run {what}")
    middle = len(window) // 2
    first = middle / (window[middle] - window[0]) / 1e6
    second = (len(window) - 1 - middle) / (window[-1] - window[middle]) / 1e6
    frequency = (len(window) - 1) / (window[-1] - window[0]) / 1e6
    print(f"{tag}: ring {what} runs at {frequency:.2f} MHz ({first:.2f} then {second:.2f})")
    return frequency


def four_periods(rises, start_ns, stop_ns=None):
    """ph0's frequency in MHz over the 4 periods after a moment (and before another, if given), or None where the
    ring has stopped."""
    after = [edge for edge in rises if edge >= start_ns * 1e-9 and (stop_ns is None or edge <= stop_ns * 1e-9)][:5]
    return 4 / (after[-1] - after[0]) / 1e6 if len(after) == 5 else None


def recorded(circuit, name, stop, nodes=("ph0",)):
    """An oscillator circuit run to a stop (s) with a 20 ps step, writing its nodes into NAME.txt."""
    probes = " ".join(f"v({node})" for node in nodes)
    saves = "".join(f".save v({node})\n" for node in nodes if node != "ph0")
    return circuit + f"""
{saves}.control
set num_threads=1
tran 20p {stop:.4e}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {probes}
.endc
.end
"""


def oscillator_deck(name, title, levels, bias=None):
    """The tuning circuit with fp - fn held at each level (V, ns) in turn, recording ph0 and pd."""
    points, ends = steps(levels)
    return recorded(stepped_circuit(title, control=points, bias=bias), name, ends[-1], ("ph0", "pd")), ends


def wake_run(folder, tag):
    """The oscillator from pd release with fp = fn, for the wake-up table; it needs no other parameter, so it starts
    first and runs beside the rest of the characterisation. Returns the run, its levels (none for the ring table) and
    its end in s."""
    deck, ends = oscillator_deck("oscillator", "Oscillator wake-up from release with fp = fn", [(0.0, WAKE_STOP_NS)])
    return Run(deck, "oscillator", folder, tag), [], ends


def warm_runs(folder, tag, currents, centre):
    """Two warm runs of the tuning circuit side by side, stepping fp - fn to the DC sweep's value for each share of
    RING_LEVELS and of LOW_LEVELS. Returns the runs and, for each, its levels as (fp - fn, share, current) and the end
    of each level in s."""
    def level(share):
        target = share * centre
        crossing = [(low, high) for low, high in zip(currents, currents[1:]) if low[1] <= target <= high[1]]
        if not crossing:
            raise BenchError(f"fp - fn reaches no ictl of {target * 1e6:.2f} uA ({share} of the centre)")
        (vd0, i0), (vd1, i1) = crossing[0]
        return (vd0 + (vd1 - vd0) * (target - i0) / (i1 - i0) if i1 > i0 else vd0, share, target)

    bias = bias_levels(folder, tag)
    plans = [("oscillator_up", "Oscillator, warm, at the centre and upper control currents", RING_LEVELS),
             ("oscillator_low", "Oscillator, warm, at the lower control currents", LOW_LEVELS)]
    runs = []
    for name, title, shares in plans:
        levels = [level(share) for share, _ in shares]
        deck, ends = oscillator_deck(name, title, [(vd, hold) for (vd, _, _), (_, hold) in zip(levels, shares)], bias)
        runs.append((Run(deck, name, folder, tag), levels, ends))
    return runs


def oscillator_results(folder, tag, runs):
    """The wake-up from the first run (wake_run), as a share of its settled frequency against time from release, and
    the ring's frequency against the control current at every level of the warm runs."""
    tables = [measure.read_table(folder / f"{run.name}.txt") for run, _, _ in runs]
    ring = []
    for (run, levels, ends), table in list(zip(runs, tables))[1:]:
        rises = measure.edges(table, "ph0")
        for (vd, share, current), end in zip(levels, ends):
            frequency = window_frequency(rises, end, tag, f"at {current * 1e6:.2f} uA ({share} of the centre, fp - fn "
                                                          f"{vd * 1e3:.1f} mV)")
            ring.append((current, frequency))
    table, (_, _, ends) = tables[0], runs[0]
    rises = measure.edges(table, "ph0")
    release = measure.release_time(table)
    # the wake-up's settled frequency over its last 40 ns
    settled = [edge for edge in rises if ends[0] - 40e-9 <= edge <= ends[0]]
    if len(settled) < 5:
        raise BenchError("the oscillator does not run at the end of its wake-up")
    final = (len(settled) - 1) / (settled[-1] - settled[0])
    # one point per ring cycle, at its middle, until the first step
    points = [((earlier + later) / 2 - release, 1 / (later - earlier) / final)
              for earlier, later in zip(rises, rises[1:]) if release < earlier and later <= ends[0]]
    if not points:
        raise BenchError("the oscillator does not start after release")
    with open(folder / "wake_table.txt", "w") as wake:
        wake.write("".join(f"{moment * 1e9:.4f} {share:.6f}\n" for moment, share in points))
    print(f"{tag}: the oscillator runs at {points[0][1]:.3f} of its settled frequency {points[0][0] * 1e9:.1f} ns after "
          f"release and {final * 1e-6:.1f} MHz once settled")
    ring.sort()
    for (first, lower), (second, higher) in zip(ring, ring[1:]):
        if higher <= lower:
            raise BenchError(f"the ring slows from {lower:.1f} to {higher:.1f} MHz as ictl rises to {second * 1e6:.1f} uA")
    return points, ring


def interpolate(points, x):
    if x <= points[0][0]:
        (x0, y0), (x1, y1) = points[0], points[1]
    elif x >= points[-1][0]:
        (x0, y0), (x1, y1) = points[-2], points[-1]
    else:
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 <= x <= x1:
                break
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def characterise(folder, tag):
    """Every model parameter at this corner, and the tuning table of frequency against fp - fn."""
    vdd = float(environment("VDD"))
    parameters = {"vdd": vdd}
    runs = [wake_run(folder, tag)]
    parameters.update(filter_values(folder, tag))
    parameters.update(pump_currents(folder, tag))
    parameters.update(logic_delays(folder, tag))
    currents, extra = control_current(folder, tag, vdd)
    centre = extra.pop("ictl_centre")
    parameters.update(extra)
    runs += warm_runs(folder, tag, currents, centre)
    for run, _, _ in runs:
        run.wait()
    wake, ring = oscillator_results(folder, tag, runs)
    # straight beyond the measured currents, and never below 1 MHz
    tuning = [(vd, max(1.0, monotone(ring, current))) for vd, current in currents]
    for (first, lower), (second, higher) in zip(tuning, tuning[1:]):
        if second <= first:
            raise BenchError("the control sweep's fp - fn does not rise")
        # the OTA's flat ends wander by a few fA between the sweep and the forced points
        if higher < lower - 0.01:
            raise BenchError(f"the tuning table falls between {first:.3f} and {second:.3f} V")
    tuning = list(zip([vd for vd, _ in tuning], accumulate((mhz for _, mhz in tuning), max)))
    with open(folder / "tuning_table.txt", "w") as table:
        table.write("".join(f"{vd:.6f} {mhz:.4f}\n" for vd, mhz in tuning))
    with open(folder / "ring_table.txt", "w") as table:
        table.write("".join(f"{current:.6e} {mhz:.4f}\n" for current, mhz in ring))
    for name, value in sorted(parameters.items()):
        print(f"{tag}: {name} {value:.6g}")
    return parameters, tuning, wake


# model runs

def compiled(folder, name, sources):
    """The Icarus binary NAME.vvp of the sources (paths under the project), compiled once in the run folder."""
    binary = folder / f"{name}.vvp"
    if not binary.exists():
        done = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(ROOT / source) for source in sources],
                              capture_output=True, text=True)
        if done.returncode:
            raise BenchError(f"iverilog failed: {done.stderr.strip()[:400]}")
    return binary


def run_model(folder, tag, parameters, start, ref_first_ns, rst_ns, stop_ns, release_ns, name="model"):
    """Run the model in Icarus; returns ph0's and ref's rising edges in seconds of the model's time."""
    binary = compiled(folder, "model", ["bench/model_tb.sv", "model/azolock_model.sv"])
    edges = folder / f"{name}_edges.txt"
    arguments = {key: parameters[key] for key in MODEL_PARAMETERS}
    arguments.update(start_vd=start["vd"], start_phase=start["phase"], start_mhz=start["mhz"],
                     ref_first_ns=ref_first_ns, rst_ns=rst_ns, stop_ns=stop_ns, release_ns=release_ns)
    plusargs = [f"+{key}={value:.9g}" for key, value in arguments.items()]
    plusargs += [f"+table={folder / 'tuning_table.txt'}", f"+wake={folder / 'wake_table.txt'}", f"+edges={edges}"]
    print(f"{tag}: running the model to {stop_ns:.0f} ns", flush=True)
    done = subprocess.run(["vvp", "-n", str(binary)] + plusargs, cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode or "stopped at" not in done.stdout:
        raise BenchError(f"the model failed: {(done.stdout + done.stderr).strip()[-400:]}")
    ph0, ref = [], []
    for number, line in enumerate(edges.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 2 or words[0] not in ("ph0", "ref", "fb"):
            raise BenchError(f"{edges}:{number}: unreadable edge")
        {"ph0": ph0, "ref": ref, "fb": []}[words[0]].append(float(words[1]) * 1e-9)
    if len(ph0) < 2 or len(ref) < 2:
        raise BenchError("the model gave too few edges")
    return ph0, ref


# loop gain

def phase_margin(parameters, tuning, vd):
    """Main loop phase margin in degrees, with the sampling as a delay of half a reference period."""
    gain_hz = (interpolate(tuning, vd + 0.01) - interpolate(tuning, vd - 0.01)) / 0.02 * 1e6
    current = (parameters["icp_up"] + parameters["icp_dn"]) / 2
    series, shunt, resistance = 2 * parameters["c_series"], parameters["c_shunt"], parameters["r_zero"] / 2
    pole = parameters["pctl_ns"] * 1e-9

    def half(s):
        """The impedance of one side of the filter to its centre."""
        return 1 / (s * shunt + 1 / (resistance + 1 / (s * series)))

    def loop(frequency):
        s = 2j * math.pi * frequency
        return (current / (2 * math.pi) * 2 * half(s) * 2 * math.pi * gain_hz / s / DIVIDE
                / (1 + s * pole) * cmath.exp(-s * REF_PERIOD / 2))

    low, high = 1e3, 1e9
    if abs(loop(low)) < 1 or abs(loop(high)) > 1:
        raise BenchError("the loop gain does not cross unity between 1 kHz and 1 GHz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop(middle)) > 1:
            low = middle
        else:
            high = middle
    crossover = math.sqrt(low * high)
    # unwrapped: the integrator, the filter, the pole of pctl and the sampling delay
    omega = 2 * math.pi * crossover
    filter_phase = math.degrees(cmath.phase(half(1j * omega)))
    phase = -90 + filter_phase - math.degrees(math.atan(omega * pole)) - math.degrees(omega * REF_PERIOD / 2)
    return 180 + phase, crossover, gain_hz
