# The control sweep found no operating point at slow

In the local CI run of commit 1076b2f (2026-12-27), the DC sweep of the control current against fp minus fn, which
the model, testcode and release benches share, stopped at slow at its first point, fp - fn = -0.92 V: gmin stepping,
source stepping and the transient operating point all failed ("trouble with node xbias.pdb"). So lock,
loop_phase_margin, test_code, release_lock_corners and model_agreement gave no value at slow. Typical and fast ran.

## Cause

The sweep started at its low end, where the OTA puts almost all of its tail on one side and the ring runs on about
15 uA, and that point needs its operating point from nothing. The deck holds the bias block, the OTA and the whole
extracted ring core, whose DC point has many nodes near balance. With the converter of issue 22 (wider first
inverters) the search at that point failed at slow; the same deck with the earlier converter had found it. The plain
operating point at fp = fn, run just before, converged (through the transient operating point).

## Fix

The sweep runs in two halves out from fp = fn, where the operating point converges: a second source, vbelow, takes
fp - fn down from 0, and vcontrol takes it up from 0; the two tables are joined and sorted. The step is the same as
before. Run of the control deck alone (bench/loopmodel.py's control_current, cells and headers of that CI run and of
the crossings' tuning runs, 2026-12-27): it converges at the three corners and the seven crossings, and at typical and
fast the control current differs from the single sweep's by at most 2e-5 of its value from -0.85 to +0.85 V.
