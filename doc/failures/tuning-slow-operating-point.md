# Tuning bench hung in its operating point at the slow corner

After the control path took its currents from nflat and the bias got its faster wake-up, the tuning bench at
slow_1p08V_0C found no operating point at fp = fn: gmin stepping, source stepping and the transient operating point all
failed, and the run was cut at 30 minutes. The held bench's open-loop search deck hangs the same way at slow.

The tuning bench now holds pd high for 5 ns, so the operating point is taken with every bias off, as in the release and
startup benches, and the bias and ring then wake up in the transient. A train of current kicks on stage 0 until 205 ns
starts the ring. Each point is measured over four periods from 250 ns, because at slow the ring at the forced top only
started between 200 and 300 ns after release (no edge in a window from 130 to 200 ns). With that window the slow corner
gave 1028 MHz at fp = fn, 1620 MHz at +0.6 V and a monotonic sweep.

The held bench's search deck still starts from a DC operating point and stays open at slow.
