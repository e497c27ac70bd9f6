# Ring and converter sizing for phase mismatch

The phase_spacing_mismatch row holds every adjacent spacing of ph0 to ph11 within 2 degrees of 30 degrees in each of 30
mismatch samples at typical. With 0.3 degree kept for systematic error, each spacing may have a standard deviation of
0.55 degree, which is 1.9 ps at 800 MHz. This note gives the budget, what the first-cut devices spend of it, and what
the sizes would have to become.

## Budget

The spacing from ph(k) to ph(k+1) is the delay of stage k+1 plus the difference of the two converter delays, so its
variance is the stage's plus twice the converter's:

    sigma_spacing^2 = sigma_stage^2 + 2 sigma_converter^2

Splitting 1.9 ps evenly gives 1.1 ps to the stage and 1.1 ps to each converter. The ring's differential slew at a
crossing is about 2.5 mV/ps, so 1.1 ps is an input-referred offset of 2.75 mV.

The kit's threshold mismatch is 3.9 mV um for sg13g2_lv_nmos and 2.2 mV um for sg13g2_lv_pmos, per device, scaled by
1/sqrt(W L). A pair therefore has an offset of sqrt(2) A / sqrt(W L). Note that the kit also draws an absolute 2 nm on L
and 4 nm on W for every device, which do not shrink with area, only with L and W.

| Device (first cut) | W / L | Area per device (um2) | Pair offset, one sigma (mV) |
|---|---|---|---|
| stage input pair | 4 / 0.13 | 0.52 | 4.3 |
| stage diode load | 0.6 / 0.3 | 0.18 | 13.0 |
| stage source load | 1 / 0.3 | 0.30 | 10.1 |
| converter input pair | 2 / 0.13 | 0.26 | 6.1 |
| converter mirror | 1 / 0.3 | 0.30 | 10.1 |

A converter pair alone would need 2 x 2.2^2 / 2.75^2 = 1.28 um2 per device to stay within 2.75 mV, five times today's,
and its gate sits on a ring node.

## Measured shares

Each share below is the standard deviation of the delay over 20 mismatched instances in one scratch deck at typical,
seed 1, with mismatch switched off in every other device (the kit's per-instance mm_ok). Every instance is a stage
driven by an 800 MHz differential sine of 0.21 V amplitude on 0.22 V, loaded by the next stage and one converter, whose
pins drive an sg13g2_buf_2 and 13 fF. The converter's delay runs from the stage crossing to the pin edge, so for the
complement pin it also carries the stage's duty-cycle error.

| Devices with mismatch | Stage delay (ps) | ph(k) delay (ps) | ph(k+6) delay (ps) |
|---|---|---|---|
| every device | 5.1 | 6.4 | 9.0 |
| stage source loads | 6.2 | 3.3 | 8.2 |
| stage input pair | 1.9 | 0.2 | 3.7 |
| stage diode loads | 0.6 | 0.3 | 0.7 |
| converter mirrors | 0.1 | 6.0 | 5.4 |
| converter input pairs | 0.2 | 3.1 | 3.7 |
| converter inverters | 0 | 2.6 | 2.5 |
| converter tails | 0 | 0.5 | 0.6 |

The spacing deviation that follows is about 12 ps, six times the budget, and the source loads and the converter mirrors
lead. Suppose the 1.1 ps of the stage is shared out as 0.8 ps to the source loads, 0.6 ps to the input pair and 0.4 ps
to the diode loads, and the 1.1 ps of a converter as 0.7 ps to the mirror, 0.6 ps to the input pair, 0.5 ps to the
inverters and 0.2 ps to the tail. Since a share falls only as the square root of the area, the areas would have to grow
by the square of each ratio: about 60 times for the source loads, 66 times for the converter mirrors, 32 times for the
converter pairs, 25 times for the inverters and 10 times for the stage pair. The ring's node capacitance, and with it the
ring's current, would grow far past the 2.0 mA that the ring, replica and converters may take at typical.

## What was tried

| Change | Result |
|---|---|
| source loads 2/0.6 (4 times the area, same W/L), converter mirrors 2/0.6 | stage 3.6 ps, ph(k) 6.6 ps, ph(k+6) 8.4 ps |
| the same with the stage tail at 12 against 8 diode fingers | 807 MHz at 56 uA at typical, but the ring stops at the slow corner at 55 uA |
| source loads 1.5/0.45, or 2/0.6 with a 0.9/0.45 diode, both with 2/0.6 mirrors and the 12 to 8 tails | the ring runs at 55 uA and stops at 105 uA at the slow corner |
| converter mirrors 2/0.6 with the 12 to 8 tails and first-cut loads | the ring runs at the slow corner at 105 uA, but the pins stop toggling |
| converter mirrors 1.4/0.42 | ph(k) 6.5 ps against 6.4 ps, no gain within the resolution of 20 instances |
| converter tails 80 uA | ph(k) 5.5 ps, ph(k+6) 8.9 ps, chain 203 ps |

The one-comparator converters that were tried are described in the failure note on the single converter comparator.
The first cut's input pairs, loads and converters are kept. The row needs a different circuit rather than larger
devices: a stage whose crossing depends less on the current of its source loads, a converter whose trip point does not
rest on an NMOS mirror, or a larger ring swing, which lowers every share by the ratio of the slews.
