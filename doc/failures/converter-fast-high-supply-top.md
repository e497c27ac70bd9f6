# Converters at ff, 1.32 V, 0 C stopped clocking the divider near the top of the range

With fast transistors at 1.32 V and 0 C the ring runs to 1538 MHz, but ph0 swung only from 0 to 0.82 V with 14%
duty and the divider gave no edge: the tuning bench with ph0 clocking the real divider counted 124 missed edges over
the forced top (top_missed_edges, `signoff sim bench/crossings.toml tuning --corner ff_1p32V_0C`, extracted core,
2026-12-27). At typical the same bench gave 0.

## Cause

The comparator's output (outp) can rise no higher than its tail node, which sits a PMOS Vgs above the ring's swing:
0.82 to 0.88 V at every supply. The first inverter (0.8 um pull-up, 0.5 um pull-down) trips near half the supply, about
0.62 V at 1.32 V, so at the ring's top outp spends too short a time above the trip point for the 0.5 um pull-down to
win against the pull-up, which is still on with its gate at 0.82 V. In a scratch run of the transistor trace at the
top (2026-12-27) bufp fell only to 0.48 V and the second inverter gave ph0 0.82 V for 14% of the period. At 1.08 V the
trip point is lower and the comparator's top higher, which is why the trials of the change before ran at ss, 1.08 V,
0 C and at typical only.

## Attempts

Scratch runs of one comparator with its two inverters, ph0's load (one sg13g2_buf_2, 10 fF and the real divider) and
8 fF of wiring on outp and bufp (which reproduces the fault of the drawn core at ff, 1.32 V, 0 C), driven with the
ring's swing at 1.05 and 1.12 times each crossing's forced top (ff and ss at 1.32 V, 0 C; ss at 1.08 V, 0 C and 100 C;
typical; ff at 1.32 V and 1.08 V, 100 C):

| First inverter | Result |
|---|---|
| 0.8 / 0.5 um (as drawn) | stops at ff and ss, 1.32 V, 0 C |
| lower trip point: 0.5 / 0.8, 0.5 / 1.0, 0.4 / 1.0 um | follows at 1.32 V, stops at ss, 1.08 V, 0 C (the weak pull-up) |
| pull-up current-limited from pbias (40 uA) | follows at neither end |
| pull-up a pbias current source of 40 or 60 uA | bufp never reaches the second inverter's trip point |
| 1.0 / 1.2 um | follows at 1.05 times the top everywhere, stops at ss, 1.08 V, 0 C at 1.2 times |
| 1.2 / 1.2 um, second pull-down 1.2 um | follows at 1.12 times the top at every crossing |

## Fix

The first inverter is 1.2 um on both sides, so it trips below the comparator's top at 1.32 V while its pull-up is strong
enough at 1.08 V, and the second inverter's pull-down is 1.2 um for the pin's fall into the divider at slow. In the
scratch runs the first inverter draws 17.0 uA on average at 800 MHz at typical against 14.6 uA before, about 29 uA more
for the twelve. The drawn core is redrawn from the same script with the new sizes; DRC, LVS and extraction pass.

The tuning bench now runs with ph0 clocking the real divider, as in the macro, and its own row top_divided allows no
missed edge over the forced top at every corner and crossing; ff, 1.32 V, 0 C is one of the crossings.

Figures of the fixed converter (extracted core, `signoff sim`, 2026-12-27): ff, 1.32 V, 0 C gives top_missed_edges 0
with the forced top at 1550.7 MHz.
ss, 1.32 V, 0 C gives 0 with the forced top at 1520.1 MHz; typical, slow and fast 0 at 1359.7, 1245.1 and 1232.4 MHz;
ss, 1.08 V, 100 C 0 at 907.0 MHz; ff, 1.08 V, 100 C 0 at 1116.7 MHz; tt, 1.08 V, 100 C 0 at 1025.0 MHz; ff with wcs
passives 0 at 1080.0 MHz; ss with bcs passives 0 at 1192.8 MHz.

In the local CI run of commit 7d2476e (2026-12-27, extracted core), with this converter: top_divided 0 at the three
corners with the same tops; supply_current 2.863 mA at typical (2.831 mA before, limit 3); phase_spacing 0.64, 0.73
and 0.92 degrees at typical, slow and fast; release_lock 0.095%; release_lock_corners 0.483% at slow and 0.077% at fast;
test_code 0.65 counts at worst; held_lock 0.306, 1.372 and 0.484% (slow still open). The first CI run with it (commit
1076b2f) stopped at slow in the control sweep, `control-sweep-operating-point.md`.
