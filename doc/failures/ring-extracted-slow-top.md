# Wider ring devices could not carry the first drawn core's wiring at slow

Before the core was redrawn for less wire, the extracted ring needed about 2.2 times the schematic's control current
for 800 MHz, and the OTA was first scaled by 2.23 to give it. At ss, 1.08 V, 0 C the replica amplifier then drove nbn
to the rail at about 140 uA, because the NMOS loads could not sink the stage current at the swing that vsw asks for.
Past that point the swing grew instead of the frequency, and the ring topped out near 825 MHz. The ring also did not
start in the startup bench at slow, at 131 uA.

Each variant below was drawn with layout/ring.tcl, extracted with `signoff extract`, and run in a scratch deck of the
extracted ring with an ideal control current, the phase bench's bias stand-ins and one sg13g2_buf_2 on ph0, at ss,
1.08 V, 0 C (2026-12-23). Widths are totals. A frequency of 0 means that ph0 showed no edges.

| Variant | Stage loads (diode, source) | Stage pair | Tails (stage, replica diode) | 100 uA | 140 uA | 180 uA | 220 uA |
|---|---|---|---|---|---|---|---|
| first drawn core | 0.6, 1 um | 4 um | 24.5, 17.5 um | 694 MHz | 794 MHz | 824 MHz | 827 MHz |
| loads 1.5x | 0.9, 1.5 um | 4 um | 24.5, 17.5 um | 686 MHz | 0 | 0 | 0 |
| loads and pair 1.5x | 0.9, 1.5 um | 6 um | 24.5, 17.5 um | 673 MHz | 0 | 0 | 0 |
| loads and pair 2x | 1.2, 2 um | 8 um | 24.5, 17.5 um | 615 MHz | 0 | 0 | 0 |
| tails 2x | 0.6, 1 um | 4 um | 49, 35 um | 719 MHz | 0 | 826 MHz | 810 MHz |
| tails 2x, loads 1.5x | 0.9, 1.5 um | 4 um | 49, 35 um | 0 | 0 | 0 | 0 |
| tails 2x, loads 2x | 1.2, 2 um | 8 um | 49, 35 um | not run | 0 | 0 | 0 |

In one of the stopped cases (loads 1.5x, tails 2x, 140 uA) the ring had settled at its balanced point with both
outputs at 0.12 V, where the diode load is off and the source load runs in triode, so the stage's gain at the crossing
was too low for a six-stage ring. The others were not taken apart, and some may be the converters, which stop
following a fast ring at slow (see `converter-top-frequency.md`).

The fix was the wiring itself (`core-wiring-load.md`). With the redrawn core the ring needs 84.1 uA at typical and
76.6 uA at slow, and the OTA is scaled by 1.5 from its first cut instead of 2.23. The device sizes of the ring are
unchanged.
