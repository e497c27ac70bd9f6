# Crossings

The corners pair typical transistors with 1.2 V and 25 C, slow with 1.08 V and 0 C, and fast with 1.32 V and 100 C.
The crossings in `bench/crossings.toml` add the other ends of the supply and temperature ranges: ss at 1.32 V and 0 C,
ff at 1.32 V and 0 C (where the ring is fastest), ff at 1.08 V and 100 C, ss and tt at 1.08 V and 100 C (where the ring is slowest for its control current), and the
passives against the transistors (mos ff with res and cap wcs at 1.32 V and 100 C, mos ss with res and cap bcs at
1.08 V and 0 C). Each crossing takes its nearest corner's passives unless named.

## Tuning at every crossing

The tuning bench on the extracted ring core with ph0 clocking the real divider (`signoff sim signoff/azolock.toml
tuning` at the three corners and `signoff sim bench/crossings.toml tuning` at the crossings, 2026-12-27, converter of
commit 75498d1). hot_top is the project's own row on the forced top at the two hot 1.08 V crossings, at least
880 MHz; top_divided counts the ph0 edges that the divider misses over the forced top, none allowed.

| Conditions | Forced low | fp = fn | Forced high | Monotonic | Missed divider edges |
|---|---|---|---|---|---|
| typ_1p20V_25C | 109.4 | 798.3 | 1359.7 | 1 | 0 |
| slow_1p08V_0C | 126.2 | 882.3 | 1245.1 | 1 | 0 |
| fast_1p32V_100C | 111.8 | 705.7 | 1232.4 | 1 | 0 |
| ss, 1.08 V, 100 C | 85.2 | 646.7 | 907.0 | 1 | 0 |
| tt, 1.08 V, 100 C | 103.4 | 659.2 | 1025.0 | 1 | 0 |
| ss, 1.32 V, 0 C | 130.6 | 907.7 | 1520.1 | 1 | 0 |
| ff, 1.32 V, 0 C | 121.4 | 868.2 | 1550.7 | 1 | 0 |
| ff, 1.08 V, 100 C | 111.9 | 680.5 | 1116.7 | 1 | 0 |
| ff, wcs passives, 1.32 V, 100 C | 85.8 | 598.0 | 1080.0 | 1 | 0 |
| ss, bcs passives, 1.08 V, 0 C | 134.1 | 953.4 | 1192.8 | 1 | 0 |

Frequencies in MHz. hot_top is met at both hot crossings (907.0 and 1025.0 MHz). The specification's tuning_high
(1000 MHz) is judged at the three corners and met there; at ss, 1.08 V, 100 C the forced top is 907 MHz, below it.
tuning_low and top_divided are met everywhere.

## Lock at the hot low-supply crossings

`make crossing-lock` (2026-12-26 and 27): the release bench (whole macro on the extracted ring core from pd release
with every filter node at 0 V, 500 ns, and the model from rst's fall), the model bench (3 us from release) and the
long release bench (the same macro run to 1.7 us alone, row hot_lock).

| Figure | ss, 1.08 V, 100 C | tt, 1.08 V, 100 C |
|---|---|---|
| release: reference-period error from 400 to 500 ns (%) | 3.88 | 2.23 |
| release: model_error_mhz | 120.3 | 122.4 |
| model: lock_us | 0.9025 | 0.4525 |
| model: loop_pm_deg | 52.6 | 50.2 |
| long release: lock_us (hot_lock, at most 1.5) | not measured | not measured |

At 500 ns the loop is still settling at both: at ss, 1.08 V, 100 C the reference-period frequency passes 800 MHz
between 292 and 322 ns after release and stands at 828 to 831 MHz from 380 to 500 ns, and at tt, 1.08 V, 100 C it
peaks at 837 MHz near 300 ns and falls to 805 MHz by 472 ns. release_lock and release_lock_corners judge the three
corners only; at these two crossings hot_lock judges lock on transistors. Its first runs (2026-12-27) were stopped
after 131 and 110 CPU minutes, before the end of their 1.7 us, to give the CI run the machine, so hot_lock is not
measured yet and stays on the open list.

## Block benches at the crossings (design of 2026-12-24)

Each block's shortest bench was run once at the first four crossings, outside CI, by `make crossings`
(`signoff sim bench/crossings.toml ... --samples 0` in the working tree of 2026-12-24, on the converter with the keeper's
footers). These figures are of the design before the ring, converter and OTA change of 2026-12-26 and were not run again
on it; the tuning and lock figures above are of the design of 2026-12-26. The corners are ss at 1.32 V and 0 C, ff at 1.08 V and 100 C (passives as at the nearest corner), and the
passives against the transistors: mos ff with res and cap wcs at 1.32 V and 100 C, and mos ss with res and cap bcs at
1.08 V and 0 C. The phase, startup and headroom benches instantiate the ring, so their figures are from the extracted
core; the other benches judge schematic leaves. The divider and sequencer decks drive only dvdd, so signoff sim does not
run them there, and the logic is covered at the crossings by the pfd bench alone. The first run of 2026-12-23, on the
schematic with estimated wire loads, is in the git history of this file.

| Bench | ss 1.32 V 0 C | ff 1.08 V 100 C | ff, wcs passives | ss, bcs passives |
|---|---|---|---|---|
| startup: bias_ns, replica_ns | 55.2, 105.7 | 26.8, 64.9 | 53.6, 61.1 | 58.1, 98.4 |
| startup: vcm_ns, nflat_ns, pctl_ns, nbn_ns | 74.7, 57.5, 76.5, 107.0 | 66.4, 78.6, 74.1, 75.4 | 78.0, 62.1, 55.3, 69.7 | 75.4, 109.5, 163.1, 118.0 |
| startup: init_freq_error_pct | 61.5 | 0.86 | 0.32 | 62.1 |
| pump: Icp (uA), up/dn mismatch at the ends | 24.6, 0.83% | 24.8, 2.72% | 26.3, 0.87% | 22.7, 2.57% |
| init: settling (ns), residual (mV) | 50.2, 5.2 | 36.8, 7.1 | 59.0, 11.1 | 31.2, 8.6 |
| cmfb: pm_deg | 94.7 | 95.4 | 98.2 | 90.6 |
| otatf: ictl low, mid, high (uA), monotonic | 12.8, 93.8, 179.5, 1 | 19.3, 86.3, 145.2, 1 | 11.8, 86.6, 163.1, 1 | 13.2, 93.3, 153.8, 1 |
| replica: pm_deg | 55.3 | 78.2 | 79.0 | 56.2 |
| noise: cycle_jitter_rms_ps | 1.48 | 1.25 | 1.29 | 1.31 |
| phase: error_deg, order | 1.43, 1 | 0.64, 1 | 0.62, 1 | 1.05, 1 |
| phase: freq_mhz at the nearest corner's current | 950.1 | 691.4 | 799.7 | 798.7 |
| pfd: lead, lag, aligned (ps) | 1002, 1002, 0 | 1004, 1002, 2 | 1002, 1000, 0 | 1004, 1002, 0 |
| headroom: centre_mhz at fp = fn | 917.9 | 702.3 | 618.8 | 879.5 |
| headroom: worst Vds minus Vdsat (mV) | -61.4 (pump feet) | -118.4 (pump trims) | -103.2 (pump trims) | -122.5 (OTA pair at lock) |

## What failed

- Headroom: the pump's self-biased cascode feet and trims run in triode by design at every crossing (-24 to -118 mV).
  At the two crossings at 1.08 V the OTA, scaled by 1.58 on 2026-12-24 so that fp = fn gives 800 MHz, has its pair and
  floor cascode in triode: at ff 1.08 V the pair is -24 and -43 mV at balance and -64 mV at the lock point, the floor
  cascode -35 and -58 mV, and the replica amplifier's tail -3 mV and its mirror output -30 mV at the lock point; at ss
  with bcs passives the pair is -77 and -88 mV at balance and down to -122 mV at the lock point, the floor cascode -88
  mV, the replica tail -98 mV and its mirror output -101 mV, and the OTA's fp-side tail keeps 9 mV at the lock point.
  At ff with wcs passives the replica's source load is -18 mV and the amplifier tail -4 to -7 mV. The OTA still tunes
  monotonically at every crossing (otatf), and the phase, cmfb and replica rows hold there. This stays open
  (headroom_row).
- The ring's frequency at the end of init is 61 to 62% away from its settled value at the ss crossings, as at the slow
  corner (init_frequency): pctl settles at 163 ns and nbn at 118 ns at ss with bcs passives, after init ends.
- phase_frequency is outside 792 to 808 MHz at ss 1.32 V and ff 1.08 V, because the phase bench's current table is keyed
  by the three corners' supplies. That is expected of the table and is no failure of the ring.

`make crossings` exits with an error because of that phase_frequency row; every other row that the benches print
(phase_spacing, cmfb_phase_margin, replica_phase_margin, replica_startup, bias_startup, cycle_jitter, the pfd rows and
phase_order) was met at all four crossings.
