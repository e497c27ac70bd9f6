# Attempts on unmet rows

A row that is still missed stays in the open list with its best figure. Each attempt below names the change, the run
that measured it and the figure. The figures up to the drawn core's adoption are from the schematic with estimated wire loads. From the commit "Simulate the extracted ring core in the models configuration" on, the ring in every whole-loop and oscillator bench is the extracted core.

## held_lock and period_jitter

| Attempt | Change | Run | held.freq_error_pct | held.jitter_pp_ps |
|---|---|---|---|---|
| 1 | first cut of every block | `signoff sim signoff/azolock.toml held --corner typ_1p20V_25C` | 0.805 | 26.3 |
| 2 | cascoded OTA output, self-cascoded floor sink, cascoded bias feeds (not kept) | the same | 0.833 | 27.8 |
| 3 | OTA tails, floor and pump from a temperature-flat nflat line, long OTA tails, a floor cascode gated by vcm, lower pcasc, faster bias wake-up, ring tails 10 to 14 fingers (kept) | `signoff run signoff/azolock.toml` on a clone of the merged design, 2026-12-23 | 0.378 at typical, 0.533 at fast, no figure at slow | 20.8 at typical, 11.8 at fast |
| after 3 | not aimed at this row: the drawn core in the loop, then the converter with 60 uA tails and a keeper, pbias from nflat and the OTA at 1.58 times the first cut (kept, for the tuning rows) | `.ci/run` on a fresh clone, 2026-12-24 (commit c1dc452) | 0.179 at typical, 1.559 at slow, 0.544 at fast | 38.0 at typical, 116.8 at slow, 22.9 at fast |

In attempt 1 the reference-period frequency followed the 20 MHz ripple by plus and minus 0.7%. A 30 mV step on avdd
moved the whole oscillator by about 370 MHz/V, while the ring alone with an ideal control current moved about 114 MHz/V,
so most of the sensitivity was in the control current from the OTA and the bias block.

Attempt 2 halved the oscillator's static sensitivity at typical (supply bench: 145 MHz/V, with the control current moving
0.31% for a 30 mV step), yet the held run did not improve. The ripple therefore reaches the frequency by a path that a
static step does not show, and the ring's own jitter at a stage output (27.4 ps) carries nearly all of it. That path is
not found yet. Attempt 2 was taken back, because its cascoded bias feeds delayed vcm past init and broke the
pre-charge at typical, so the product holds the first cut.

Attempt 3 cut the control current's share first: the supply bench gave 62.6 MHz/V from bias to ictl at typical (about
260 MHz/V before) and 85.1 MHz/V for the ring alone. The ripple design bench at typical gave 15.4 ps with the square on
every block, 41.6 ps on bias and OTA alone and 31.6 ps on the ring, replica and converters alone, so the two paths still
cancel in part. held_lock is met at typical, and period_jitter at fast.

The converter that follows the ring to its top (2026-12-24) made the held rows worse at fast, from 0.418% and
12.2 ps to 0.544% and 22.9 ps, while the ring's own jitter at a stage output stayed at 14.5 ps, so the larger converter
now carries the ripple into the pins; at slow, where the held run gives figures for the first time, the ring sits
near its top and moves 433 MHz/V. The next attempt is the converter's supply rejection and the slow corner's
headroom, not the control path. At slow the held bench's open-loop search deck
does not find its operating point, and the run is cut at 60 minutes.

The keeper's footers (2026-12-24, for powerdown_current) were not aimed at these rows either. `.ci/run` on a fresh
clone of commit 91283df gave held_lock 0.208, 1.578 and 0.563% and period_jitter 38.6, 119.2 and 22.7 ps at typical,
slow and fast, within a few percent of the run before them.

## phase_spacing_mismatch

| Attempt | Change | Run | worst phase.error_deg |
|---|---|---|---|
| 1 | first cut of stage and converter | `signoff sim` of the phase bench, 24 samples at the slow and fast corners | 4.5 to 12.7 |
| 2 | one shared 4/0.13 PMOS pair for both pins with NMOS diode loads | scratch ring runs at typical | not kept: chain 392 ps and 958 MHz at 58 uA |
| 3 | 4/0.2 converter pair, 2/0.6 mirror, 2/0.3 first inverter | scratch ring runs at typical | not kept: ring fell to 498 MHz at 58 uA |
| 4 | 1.2/0.6 stage diode load with a larger mirror and inverter | 6 mismatch samples at typical | 4.4 to 8.4, and 1224 MHz at 96 uA, under the range |

A diagnosis run over 9 samples at typical split the error between the ring (2.2 to 7.4 degrees at the stage crossings)
and the converters (chain delays 13 to 31 ps apart within one sample). The ring's differential slew at the crossing is
about 2.5 mV/ps, so every millivolt of offset costs about 0.12 degree, and a larger input device puts its capacitance on
the ring node and slows it. None of attempts 2 to 4 was kept, so the product still holds the first cut. The next step is
a converter with both low input capacitance and low offset, paid for by more ring current.

Attempts 5 to 7 followed the sizing budget in `doc/ring-sizing.md`, which splits 1.9 ps of spacing deviation between the
stage and two converter delays. Each figure is the standard deviation of a delay over 20 mismatched instances in a
scratch deck at typical, except the last row, which is the phase bench's own mismatch run.

| Attempt | Change | Run | Result |
|---|---|---|---|
| 5 | stage source loads and converter mirrors at 2/0.6, four times the area | scratch deck, 20 instances | stage 3.6 ps, ph(k) 6.6 ps, ph(k+6) 8.4 ps; with the ring tails raised to keep 800 MHz, the ring stops at slow |
| 6 | one differential comparator per converter, in three forms (cross-coupled loads, side mirrors against half-tail sources, a symmetric OTA) | scratch ring runs at typical | chain 448 ps with 11 to 12 ps of spread; 36 to 56 ps of spread; no clean edge |
| 7 | ring tails widened from 10 to 14 fingers (kept, for the slow corner's headroom and supply sensitivity), every other device as in the first cut | `signoff sim signoff/azolock.toml phase --corner typ_1p20V_25C --samples 30` | 2.35 to 11.52 degrees, sigma 2.38 |

The measured shares put the stage's source loads (6.2 ps) and the converter's NMOS mirrors (about 6 ps) first. Closing
the row by area would take about 60 times the area in each, far past the 2.0 mA that the ring, replica and converters
may take, so the row needs another circuit: a stage whose crossing depends less on its source loads, a converter whose
trip point does not rest on an NMOS mirror, or a larger ring swing.

Measurements of the changed design, not attempts at this row: the CI runs on the extracted core gave 6.46 to 16.95
degrees over the 30 samples with the converter of 2026-12-24 (60 uA tails and a keeper), and 4.37 to 25.43 degrees
(median 11.4) with the keeper's footers added (`.ci/run` on a fresh clone of commit 91283df). The keeper's devices are
of minimum size, and its footers and the power-down inverter add devices to every converter, so the random draws of
the two runs differ as well as the circuit; the spread of 30 samples does not separate the two.

## Ring supply sensitivity

The ring with its replica loop, fed by an ideal control current, must move at most 80 MHz/V for a 30 mV avdd step
(`bench/ringsupply.sp`).

| Attempt | Change | Run | typ | slow | fast |
|---|---|---|---|---|---|
| 1 | first cut | `signoff sim signoff/azolock.toml ringsupply` at each corner | 114 MHz/V | -101 MHz/V | not run |
| 2 | ring tails widened from 10 to 14 fingers, lower current density | the same | 114.0 MHz/V | -30.4 MHz/V | 75.5 MHz/V |
| 3 | ring tails at L = 2 um | scratch deck at typical | 128 MHz/V | | |

In a scratch run the tail current rose 0.26% for the 30 mV step, about 70 MHz/V, so most of the typical figure comes
from the tails' output resistance and the rest from the swing.

The supply bench's second ring (the extracted core with an ideal control current, beside the oscillator on the same
avdd) gave, with the wider stage and the converters on 80 uA tails of 2026-12-26 (`signoff sim signoff/azolock.toml
supply` at each corner, 2026-12-26; these are measurements of the changed design, not attempts aimed at this row):

| Figure | typ | slow | fast | Limit |
|---|---|---|---|---|
| ring, MHz/V | 49.7 | 54.2 | 62.6 | 80 |
| bias to ictl, MHz/V | 58.3 | 96.0 | 53.5 | 40 |
| oscillator, MHz/V | 103.3 | 150.3 | 98.3 | |
| oscillator at fp = fn, MHz | 797.2 | 882.3 | 705.3 | |

The ring's share is met at the three corners; the control current's share (bias to ictl) is not, and that item stays
open (supply_budget). At slow 800 MHz is 64% of the ring's forced top (1242 MHz), against the architecture's at most
60%.

## Converter top rate

The converters must follow the ring up to its forced top at every corner (tuning_high, tuning_monotonic and the slow
corner's start-up and held runs rest on ph0).

| Attempt | Change | Run | Result |
|---|---|---|---|
| 1 | first pull-up 0.4 to 0.6, 0.8 and 1.2 um | scratch sweep of the extracted ring with an ideal control current | 0.6 um: 956 MHz at slow, 1331 MHz at fast; wider stops the pins at fast |
| 2 | wider tails (36 and 48 um), wider pull-downs | the same | no change of the slow limit |
| 3 | 36 um tails, centred first inverter, larger second inverter, cross-coupled keeper; pbias fed from nflat (kept) | the same, then `signoff sim signoff/azolock.toml tuning` at each corner | ph0 follows to the ring's top: forced top 1062.5 MHz at slow and 1318.5 MHz at typical, monotonic at both |

The cause and the converter-alone runs are in `failures/converter-top-frequency.md` and `failures/converter-bias-slow.md`.

## powerdown_current

The keeper of the converter's attempt 3 above fought the first inverters in power-down. Each attempt was judged by the
powerdown bench at fast and by the drawn core's phase bench, because the keeper sits on the pins' path.

| Attempt | Change | Run | powerdown.current_ua at fast | core_phase_spacing (slow, typical, fast) |
|---|---|---|---|---|
| 1 | pull-up on outn in power-down (not kept) | `signoff sim signoff/azolock.toml powerdown --corner fast_1p32V_100C` on the drawn core | 583 | 3.2, 2.5, 1.9 degrees |
| 2 | one footer under both keeper pull-downs, the pd inverter at the rows' left end (not kept) | the same, and `signoff sim signoff/ring.toml phase` at the three corners | 2.6 | 12.5, 8.7, 7.1 degrees |
| 3 | a footer for each keeper pull-down, the pd inverter at the centre of the rows, pdb jumpers either side, tracks in mirror pairs (kept) | the same, 2026-12-24 | 2.61 | 1.03, 0.80, 0.62 degrees |

The runs and the causes are in `failures/converter-keeper-powerdown.md`.

## model_agreement

The release bench runs the whole macro from release on transistors, then starts the model when rst falls (73 ns after
release) from that run's fp - fn and the phase and frequency of ph0, with parameters measured at the same corner, and
compares the reference-period frequency from 100 to 500 ns after release.

| Attempt | Change | Run | release.model_error_mhz |
|---|---|---|---|
| 1 | model ring at the tuning table's frequency through the pole of pctl from the transistor run's frequency at rst's fall; ring table at six evenly spaced currents, joined straight | the typical transistor run of the CI run of 2026-12-24 (commit 91283df) with the model's parameters from `signoff sim signoff/azolock.toml model --corner typ_1p20V_25C`, compared in a scratch script | 64.2 at typical; 470 at slow (the same way) |
| 2 | ring table dense around the centre with a monotone cubic (doc/failures/model-ring-table.md), and the oscillator's wake-up from pd release (the tuning bench's circuit with fp = fn, 320 ns) as a share of the settled frequency that multiplies the table | `signoff sim signoff/azolock.toml release` at typical and slow, 2026-12-24 | 58.3 at typical, 149.5 at slow, 33.5 at fast |
| 3 | the wake-up taken from the core in the macro's own sequence instead of the tuning bench's circuit: bias, pump, filter, CMFB and oscillator from pd release with every filter node at 0 V, init from the second reference edge after release to rst's fall, the pump idle, 360 ns (a scratch deck on the same netlist and header as the release runs; not in the release bench yet) | the release runs of attempt 2 with the model run again from the scratch wake-up table, 2026-12-24 | 44.0 at typical, 121.0 at slow |

At the moment rst falls the ring runs at 625 MHz at typical and 196 MHz at slow, against 806 and 869 MHz settled, so
the first 100 ns after the loop closes are set by the bias lines' wake-up (the open items wake_up_lines and
init_frequency). The block bench's wake-up reaches 0.87 of the settled frequency at 73 ns at typical where the macro
reaches 0.78, and overshoots to 1.07 at 80 ns, so the model's first phase error and the path of the loop differ. Both
runs converge to 800 MHz, and the typical model stays within 8 MHz of the transistors from about 200 ns on. The second
attempt's wake-up comes from the tuning bench's circuit, not from the macro's own sequence (the filter's pre-charge and
the sequencer).

The third attempt follows the macro's own sequence and brings the first reference periods together (324 against 342
MHz at slow 102 ns after release), but the loops then part: at slow the model overshoots to 1009 MHz where the
transistors reach 918, and it is still 6 MHz low at 460 ns where the transistors have settled. The model's loop is
slower to settle than the transistors' from 200 ns on at slow, which points at the pump's current or the tuning slope
away from fp = fn at that corner, and has not been traced yet.
