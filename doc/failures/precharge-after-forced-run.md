# Pre-charge after a forced run left fp and fn 0.9 V apart

The init bench started every filter node at 0 V, so it never saw a differential charge on the filter. Started as
force_lo leaves the filter (fp and its plate at avss, fn and its plate at avdd), the same deck gave fp = -0.22 V and
fn = +0.61 V 59 ns into init at slow, with the plates at -0.32 and +0.66 V: 918 mV from vcm at worst and 981 mV
between a pair; at typical 993 and 1072 mV (`signoff sim` of the init bench with both forced starts, 2026-12-27, on
the filter before the fix). A loop released from there starts near the bottom of its range.

## Cause

Each leg of the vcm buffer pulls its node down through its own diode from the shared tail, and up only with a fixed
PMOS mirror current (60 uA on fp and fn, 15 uA on each plate). The leg whose node is high takes the whole tail and
brings that node to vcm, and the 20 pF floating capacitor carries the other node with it, below avss. The PMOS current
cannot recharge 20 pF by 0.8 V within the six reference cycles of init, and nothing joined fp with fn or the plates
with each other.

## Fix

Two transmission gates, on only while the buffer is (init high, pd low), join fp with fn and platep with platen, so
the differential charge of the filter goes through them while the legs set the common mode. The plates' gate carries
C1's charge and is 30 um of NMOS with 60 um of PMOS; the gate between fp and fn is 4 and 8 um; all four are 0.2 um
long. Scratch runs at slow with 0.13 um gates: the plates' gate at 20 and 40 um left the plates 15 mV apart at the
end of the window, 30 and 60 um 4.2 mV, 40 and 80 um 4.7 mV; a PMOS gate alone needed 120 um for 18 mV. With 0.13 um
NMOS gates the cmfb bench's transient stopped at fast ("timestep too small" at 1 ps, node vcm), and it runs with
0.2 um, which also cuts the gates' leakage at 100 C.

The init bench now starts one copy of the filter from 0 V and one from each forced state, and the own row
precharge_forced holds the worst node within 20 mV of vcm at the end of the window.

Figures of the fixed filter (signoff sim of the init, cmfb and pump benches at the three corners and at ss, 1.08 V,
100 C; tt, 1.08 V, 100 C; ss, 1.32 V, 0 C; ff, 1.08 V, 100 C; the two passives crossings; and ff, 1.32 V, 0 C,
2026-12-27): precharge_forced 0.6 to 14.6 mV (worst at ss, 1.08 V, 100 C), fp to fn and plate to plate at most
0.3 mV apart, cmfb pm_deg 90.6 to 98.2, the pump unchanged. The cmfb bench's differential hold is now a 1 kohm resistor
between fp and fn, which the common mode does not see; with it the cmfb figures at typical and slow are those of the
inductor to four digits (at fast the inductor's transient stopped).

`make forced-lock` (whole macro, extracted ring core, slow, commit 221c295, 2026-12-27): released after force_lo and a
pd cycle, rst falls 73.0 ns after release with fp - fn below 0.1 mV and ph0 at 247 MHz, and the loop locks 0.322 us
after release (forced_lock, at most 1.5 us; 0.009% at the end of the 1.7 us run), against 1.71 us before the fix.
