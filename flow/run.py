#!/usr/bin/env python3
"""Test controller flow"""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "azolock_test.sdc"
DESIGN = "azolock_test"
PLATFORM = "ihp-sg13g2"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORES = 2
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DERATE_EARLY = 0.95
DERATE_LATE = 1.05

STA_SCRIPT = r"""
read_liberty $liberty
read_db $odb
read_sdc $sdc
set_propagated_clock [all_clocks]
set_timing_derate -early $early
set_timing_derate -late $late
set sta_recovery_removal_checks_enabled 1
read_spef $spef

# Count unannotated drivers, leaving out the tree builder's dummy loads, whose outputs have no net
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts -nonewline $annotation
set block [ord::get_db_block]
set missing 0
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} continue
  set slash [string last / $name]
  if {$slash > 0} {
    set instance [$block findInst [string range $name 0 [expr {$slash - 1}]]]
    if {$instance ne "NULL"} {
      set term [$instance findITerm [string range $name [expr {$slash + 1}] end]]
      if {$term ne "NULL" && [$term getNet] eq "NULL"} continue
    }
  }
  incr missing
}
puts "unannotated drivers with a net: $missing"

report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "sta finished"
"""


class FlowError(Exception):
    pass


def progress(text):
    print(f"flow: {text}", flush=True)


def require_environment(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return Path(value)


def run_logged(command, log, cwd):
    """Run a command with its output in a log, and raise with the log's tail if it fails."""
    with open(log, "w") as handle:
        try:
            done = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise FlowError(f"{command[0]} is not installed") from None
    if done.returncode:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{command[0]} exited with {done.returncode}, see {log}\n" + "\n".join(tail))
    return log.read_text(errors="replace")


def run_flow(flow_home, work):
    # Start empty, because make does not redo a stage when only the configuration has changed
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    # Run each stage from the run folder so that no tool writes beside the flow
    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"FLOW_HOME={flow_home}", f"NUM_CORES={CORES}"]
    for stage in STAGES:
        progress(f"running {stage}")
        run_logged(make + [stage], work / f"make_{stage}.log", work)


def count_route_violations(reports, logs):
    drc_report = reports / "5_route_drc.rpt"
    antenna_report = reports / "drt_antennas.log"
    route_log = logs / "5_2_route.log"
    for path in (drc_report, antenna_report, route_log):
        if not path.is_file():
            raise FlowError(f"missing report {path}")
    log = route_log.read_text(errors="replace")

    # Count the router's markers, which must agree with its last summary
    markers = len(re.findall(r"(?m)^violation type:", drc_report.read_text()))
    summaries = re.findall(r"Number of violations = (\d+)", log)
    if not summaries:
        raise FlowError(f"no violation count in {route_log}")
    if int(summaries[-1]) != markers:
        raise FlowError(f"{drc_report} lists {markers} violations, the router's log {summaries[-1]}")

    # Take the antenna check that follows routing, which leaves its report empty when clean
    antennas = re.findall(r"Found (\d+) net violations", log)
    if not antennas:
        raise FlowError(f"no antenna count in {route_log}")
    if int(antennas[-1]) and not antenna_report.read_text().strip():
        raise FlowError(f"{antenna_report} is empty beside {antennas[-1]} antenna violations")

    progress(f"{markers} routing violations, {antennas[-1]} antenna violations")
    return markers + int(antennas[-1])


def time_corner(corner, liberty, results, work):
    script = work / f"sta_{corner}.tcl"
    settings = {"liberty": liberty, "odb": results / "6_final.odb", "sdc": SDC,
                "spef": results / "6_final.spef", "early": DERATE_EARLY, "late": DERATE_LATE}
    script.write_text("".join(f"set {name} {{{value}}}\n" for name, value in settings.items()) + STA_SCRIPT)
    progress(f"timing the {corner} corner")
    output = run_logged(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                        work / f"sta_{corner}.log", work)
    if "sta finished" not in output:
        raise FlowError(f"STA at {corner} stopped early, see sta_{corner}.log")

    # Every driven net must carry extracted parasitics
    unannotated = re.search(r"(?m)^unannotated drivers with a net: (\d+)$", output)
    if unannotated is None or int(unannotated.group(1)):
        raise FlowError(f"SPEF does not cover every net at {corner}, see sta_{corner}.log")

    slacks = {}
    for kind in ("max", "min"):
        found = re.search(rf"(?m)^worst slack {kind} (-?\d+\.\d+)\s*$", output)
        if not found:
            raise FlowError(f"no worst {kind} slack at {corner}, see sta_{corner}.log")
        slacks[kind] = float(found.group(1))
    progress(f"{corner}: setup slack {slacks['max']:.3f} ns, hold slack {slacks['min']:.3f} ns")
    return slacks


def main():
    flow_home = require_environment("FLOW_HOME")
    kit_lib = require_environment("PDK_ROOT") / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    progress(f"run folder {work}")
    start = time.monotonic()

    run_flow(flow_home, work)

    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {name}")
    violations = count_route_violations(reports, logs)

    # Time each corner in a session of its own
    setup, hold = [], []
    for corner, liberty in CORNERS.items():
        slacks = time_corner(corner, kit_lib / liberty, results, work)
        setup.append(slacks["max"])
        hold.append(slacks["min"])

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"done in {(time.monotonic() - start) / 60:.1f} min wall, "
             f"{(usage.ru_utime + usage.ru_stime) / 60:.1f} min CPU")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
