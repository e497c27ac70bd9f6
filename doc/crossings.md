# Crossings

Each block's shortest bench was run once at the crossings of the specification's ranges, outside CI, by `make crossings`
(`signoff sim bench/crossings.toml ... --samples 0` in the working tree of 2026-12-24, on the converter with the keeper's
footers). The corners are ss at 1.32 V and 0 C, ff at 1.08 V and 100 C (passives as at the nearest corner), and the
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
