# The ring's forced top fell to 770 MHz with slow transistors at 1.08 V and 100 C

The corners paired slow transistors with 0 C only, because the plan took ss, 1.08 V, 0 C as the ring's tightest case.
The tuning bench on the extracted core at ss, 1.08 V, 100 C (res and cap wcs) gave a forced top of 770 MHz and 645 MHz
at fp = fn, and at tt, 1.08 V, 100 C 907 and 676 MHz (`signoff sim bench/crossings.toml tuning`, 2026-12-26). With
800 MHz above the forced top, the loop cannot lock there. The two crossings are now in `bench/crossings.toml`, with the
row hot_top on the forced top at both.

## Cause

Two limits meet at that crossing. The OTA's fp-side drain, pctl, falls to 0.25 V at the forced top, where the
fn-side tail runs out of headroom below the degeneration resistor's drop, so the control current stops at 133 uA. The
ring itself also tops out: with an ideal control current (scratch runs of the extracted ring, the bias block and one
pin load) it gave 786 MHz at 150 uA and 820 MHz at 280 uA at ss, 1.08 V, 100 C, against 1060 and 1076 MHz at 0 C. The
replica drives nbn to 1.01 V, 70 mV under avdd, by 150 uA, because the NMOS loads are weaker hot and vsw is 7% higher
there (0.545 V against 0.509 V, from rppd's temperature coefficient), so past that point the swing grows instead of
the frequency.

## What was tried

Each row is a scratch run of the extracted ring with its devices scaled in the netlist (wiring unchanged) and an ideal
control current, at ss, 1.08 V, 100 C unless stated.

| Change | Result |
|---|---|
| stage and replica tails and the pctl diode x1.5, pair x2, loads x1.5 | 919 MHz at 150 uA, 1045 MHz at 280 uA; at ss, 1.08 V, 0 C the converters stopped above 1.15 GHz while the ring ran to 1.4 GHz |
| diode loads alone x2.5 | 743 MHz at 150 uA |
| loads x2, pair x2.5 | 899 MHz at 150 uA, and 800 MHz needs 23% more current at typical |
| tails x2 or x2.5 | 934 and 944 MHz at 150 uA, within 3% of x1.5, so the tails' headroom is not the limit |
| vsw 0.46 V from a leg of its own with a falling temperature coefficient | 1017 MHz at 150 uA, but vsw is then 0.376 V at ff, 1.32 V, 100 C, where the converters (80 uA tails) stop above 1.05 GHz on the ring's 0.32 V swing; a first inverter with a lower threshold follows there but stops above 770 MHz at ss, 1.08 V, 0 C. No mix of the bias block's two currents gives a low vsw at ss hot without a lower one at ff or at ss cold |
| converters without the keeper, tails at 80 uA | follow the ring to 1.40 GHz at ss, 1.08 V, 0 C and 1.48 GHz at typical (the keeper latched at 1.25 GHz) |
| stage pair x1.5 | the ring stops at 190 uA at ss, 1.32 V, 0 C, where nbn nears 1.04 V and the source loads' conductance at the crossing takes the stage's gain below one; with the pair x2 it runs to 245 uA (1680 MHz) |

## Fix

Drawn and extracted: stage tail 35 um and pctl diode 25 um (fingers of 2.5 um, ratio 1.4 kept), replica tail 17.5 um,
stage pair 8 um, diode and source loads 0.9 and 1.5 um, and the replica's pair and loads at half of these. The
converter loses its keeper and its footers, its tails are 48 um (80 uA), and its inverter block is drawn as a mirror
image with mirrored nets sharing a track; the first redraw without the keeper left bufn 1.4 fF heavier than bufp and
gave 3.7 degrees of phase error at typical, the mirrored block 0.65 degrees. The OTA is 1.13 times its previous size,
so that fp = fn gives 795 MHz at typical.

The tuning bench on the extracted core then gave forced tops of 1350, 1242 and 1224 MHz at typical, slow and fast,
905 MHz at ss, 1.08 V, 100 C, 1021 MHz at tt, 1.08 V, 100 C and 1514 MHz at ss, 1.32 V, 0 C, monotonic at all six
(`signoff sim bench/crossings.toml tuning`, 2026-12-26). hot_top (880 MHz) is met. The specification's 1000 MHz of
tuning_high is missed at ss, 1.08 V, 100 C, a crossing that its three corners do not include.
