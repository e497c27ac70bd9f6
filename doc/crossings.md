# Crossings

Each block's shortest bench was run once at the crossings of the specification's ranges, outside CI, by `make crossings`
(`signoff sim bench/crossings.toml ... --samples 0` on a clone of the design that CI ran on 2026-12-23). The corners are
ss at 1.32 V and 0 C, ff at 1.08 V and 100 C (passives as at the nearest corner), and the passives against the
transistors: mos ff with res and cap wcs at 1.32 V and 100 C, and mos ss with res and cap bcs at 1.08 V and 0 C. Every
figure is from the schematic with estimated wire loads. The divider and sequencer decks drive only dvdd, so signoff sim
does not run them there, and the logic is covered at the crossings by the pfd bench alone.

| Bench | ss 1.32 V 0 C | ff 1.08 V 100 C | ff, wcs passives | ss, bcs passives |
|---|---|---|---|---|
| startup: bias_ns, replica_ns | 61.3, 78.4 | 24.4, 49.9 | 58.0, 48.4 | 55.9, 75.6 |
| startup: vcm_ns, nbn_ns | 76.8, 79.4 | 59.7, 53.9 | 82.5, 51.3 | 70.0, 85.4 |
| startup: init_freq_error_pct | 64.0 | 4.0 | 3.6 | 66.5 |
| pump: Icp (uA), up/dn mismatch at the ends | 24.6, 0.83% | 24.8, 2.72% | 26.3, 0.87% | 22.7, 2.57% |
| init: settling (ns), residual (mV) | 48.8, 4.9 | 36.5, 7.5 | 59.0, 10.9 | 35.0, 8.9 |
| cmfb: pm_deg | 94.7 | 95.4 | 98.2 | 90.6 |
| otatf: ictl low, mid, high (uA), monotonic | 7.4, 59.9, 117.3, 1 | 7.8, 54.5, 100.2, 1 | 7.0, 54.8, 105.4, 1 | 7.4, 59.5, 108.4, 1 |
| replica: pm_deg | 51.8 | 73.3 | 74.4 | 51.7 |
| noise: cycle_jitter_rms_ps | 1.78 | 1.62 | 1.64 | 1.69 |
| phase: error_deg, order | 0.56, 1 | 0.06, 1 | 0.04, 1 | 0.38, 1 |
| phase: freq_mhz at the nearest corner's current | 956.3 | 677.5 | 800.9 | 799.8 |
| pfd: lead, lag, aligned (ps) | 1002, 1002, 0 | 1004, 1002, 2 | 1002, 1000, 0 | 1004, 1002, 0 |
| headroom: centre_mhz at fp = fn | 1048.6 | 708.8 | 616.4 | 1094.6 |

## What failed

- The replica bench first printed no phase margin at both ff crossings, because its own copy of the replica kept the
  amplifier pair's old body connection (doc/failures/replica-bench-copy-body.md). With the copy mended it gave 73.3 and
  74.4 degrees there (`signoff sim bench/crossings.toml replica` at those two corners).
- Headroom: at ss with bcs passives the OTA pair and the floor cascode are 4 and 9 mV into triode at balance, the
  replica tail and its mirror output keep only 10 mV, and the OTA's fp-side tail keeps 4.7 mV at the lock point. At both
  ff crossings the replica amplifier's tail is 10 to 13 mV into triode. The pump's cascode feet run in triode by design at
  every corner. This stays open (headroom_row).
- The ring's frequency at the end of init is 64 to 67% away from its settled value at the ss crossings, as at the slow
  corner (init_frequency).
- phase_frequency is outside 792 to 808 MHz at ss 1.32 V and ff 1.08 V, because the phase bench's current table is keyed
  by the three corners' supplies. That is expected of the table and is no failure of the ring.
