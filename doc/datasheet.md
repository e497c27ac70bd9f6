# Azolock datasheet

Azolock is a twelve-phase clock generator macro for a processor, built on IHP SG13G2 with sg13_lv devices. A
charge-pump PLL multiplies a 100 MHz reference by 8 and gives twelve phases of 800 MHz, 30 degrees apart, with ph0
first. The specification asks for lock within 1.5 us of power-down release, so you can stop the macro whenever the
processor gates its clock. The control path is fully differential from the charge pump to the ring's current, and
supply noise reaches the loop filter only as common mode.

```
ref ─► clock gate ─► PFD ─► charge pump ══► loop filter + CMFB ══► OTA ─► replica bias ─► 6-stage ring ══► 6 converters ─► ph0..ph11
          ▲ pd        ▲                       ▲ init, force_hi, force_lo                                                     │
          │           └──────────── divide-by-8 ◄────────────────────────────────────────────────────────── ph0 ────────────┘
sequencer: pd, gated ref ─► init (pre-charge of the filter), rst (PFD and divider)
```

The PFD, divider and sequencer are sg13g2_stdcell cells on dvdd. Every other block, the phase converters included,
is on avdd. No figure is trimmed.

A production test controller (`rtl/azolock_test.sv`, module `azolock_test`) is placed beside the macro. It forces the
loop filter to either end of its range and counts the ring's frequency into a code for the tester. A phase-domain
model of the loop (`model/azolock_model.sv`) is provided for your system simulations.

## Pins

The macro (`spice/azolock.spice`, subcircuit `azolock`) has these pins.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| avdd | supply | analog | Supply of the bias, pump, filter, OTA, ring and converters |
| avss | ground | analog | Analog ground, joined to dvss outside the macro |
| dvdd | supply | logic | Supply of the PFD, divider and sequencer |
| dvss | ground | logic | Logic ground |
| ref | input | dvdd | 100 MHz reference. It may keep running while pd is high, because a clock gate stops it inside the macro |
| pd | input | dvdd | Power-down, active high. Every current stops while it is asserted |
| force_hi | input | dvdd | Forces fp to avdd and fn to avss, the top of the tuning range. Driven by the test controller |
| force_lo | input | dvdd | Forces fp to avss and fn to avdd, the bottom of the tuning range. Driven by the test controller |
| ph0 to ph11 | output | avdd | Phase k rises k times 30 degrees after ph0. ph(k+6) is the complement of ph(k) |
| fb | output | dvdd | Divider output, ph0 divided by 8 (100 MHz when locked). Goes to the controller's fb_clk |
| rst | output | dvdd | High in power-down and during the wake-up sequence. Goes to the controller's rst |

The test controller has these pins.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| ref_clk | input | dvdd | The reference that also drives the macro's ref |
| fb_clk | input | dvdd | The macro's fb |
| rst | input | dvdd | The macro's rst. It resets the controller asynchronously and is released in each clock domain by two flops |
| test_en | input | dvdd | Test mode, active high. Asynchronous, synchronised to ref_clk |
| test_hi | input | dvdd | End to force in test mode, high for the top and low for the bottom. Asynchronous, synchronised to ref_clk |
| force_hi, force_lo | output | dvdd | To the macro's pins of the same names. At most one is high, and both are low while test_en is low |
| code[10:0] | output | dvdd | Divider cycles counted over 512 reference cycles, saturating at 2047 |
| code_valid | output | dvdd | High while code holds a finished count of the current mode |

Each phase pin is characterised with one sg13g2_buf_2 on a supply of its own and 10 fF of wire as its load, and fb and
rst with one sg13g2_buf_1 each, which stands for the controller's synchroniser inputs. Keep your loads close to these,
because the phase spacing and the divider's clock are only characterised there. Inside the macro ph0 also drives the
divider's clock input, and no other phase carries a matching load, so the spacing next to ph0 is wider than the
phase_spacing row shows.

## Operating conditions

| Parameter | Condition |
|---|---|
| avdd, dvdd | 1.08 to 1.32 V, fed through 1 ohm in the benches |
| Temperature | 0 to 100 C |
| Reference | 100 MHz, from an sg13g2_buf_2 in the benches |
| Supply ripple for the held-lock and jitter rows | 30 mV peak to peak, 20 MHz square with 1 ns edges on avdd |

The macro is characterised at three corners, with avdd and dvdd equal at each one.

| Corner | MOS | Resistors and capacitors | Supply | Temperature |
|---|---|---|---|---|
| typ_1p20V_25C | tt | typical | 1.20 V | 25 C |
| slow_1p08V_0C | ss | wcs | 1.08 V | 0 C |
| fast_1p32V_100C | ff | bcs | 1.32 V | 100 C |

## Tuning range

The tuning bench runs the bias block, the OTA and the extracted ring core with fp and fn driven and ph0 clocking the
divider, and counts ph0 at mid-rail with the filter forced low, at fp minus fn of -0.3, 0 and +0.3 V, and forced high.
The specification's rows tuning_low (at most 600 MHz at the bottom) and tuning_high (at least 1000 MHz at the top) are
judged at the three corners. The same bench was also run at the crossings of the supply and temperature ranges, and
the table gives both (`signoff sim` at the corners and `signoff sim bench/crossings.toml tuning` at the crossings,
2026-12-27, extracted ring core).

| Conditions | Forced low (MHz) | fp = fn (MHz) | Forced high (MHz) |
|---|---|---|---|
| typ_1p20V_25C | 109.4 | 798.3 | 1359.7 |
| slow_1p08V_0C | 126.2 | 882.3 | 1245.1 |
| fast_1p32V_100C | 111.8 | 705.7 | 1232.4 |
| ss, wcs passives, 1.08 V, 100 C (worst top) | 85.2 | 646.7 | 907.0 |
| tt, typical passives, 1.08 V, 100 C | 103.4 | 659.2 | 1025.0 |
| ss, wcs passives, 1.32 V, 0 C | 130.6 | 907.7 | 1520.1 |
| ff, bcs passives, 1.32 V, 0 C (best top) | 121.4 | 868.2 | 1550.7 |
| ff, bcs passives, 1.08 V, 100 C | 111.9 | 680.5 | 1116.7 |
| ff, wcs passives, 1.32 V, 100 C | 85.8 | 598.0 | 1080.0 |
| ss, bcs passives, 1.08 V, 0 C (worst bottom) | 134.1 | 953.4 | 1192.8 |

The tuning is monotonic at every one of them, and at every one ph0 clocks the divider without a missed edge up to the
forced top (row top_divided). The worst top is at slow transistors, 1.08 V and 100 C, where the ring is slowest for its
control current: 907 MHz clears 800 MHz by 13%, and the model, with its parameters measured there on the converter
before the present one, locks in 0.90 us (`make crossing-lock`, 2026-12-26). It is below the 1000 MHz of tuning_high,
which is judged at the three corners and met there.

## Power-down and wake-up

While pd is asserted, every bias current in the macro is off, the reference stops at the clock gate, and rst is held
high. The power-down current is judged at the fast corner with ref toggling at 100 MHz.

When pd falls, the sequencer synchronises it to the gated reference with two flops. On the second rising edge of ref,
init rises and a buffer of vcm (0.60 V) pre-charges fp, fn and both plates of the floating filter capacitor, while two
switches join fp with fn and one plate with the other, so the loop starts with fp equal to fn near the centre of its
range whatever the filter held before, a forced run included. The buffer and the switches are on during init only.
Six reference cycles later, on the eighth rising edge of ref after pd falls, init and rst fall together and the PFD and
divider start. With a 100 MHz reference this is 70 to 80 ns after release, depending on where pd falls within a
reference period.

| Event | When |
|---|---|
| pd falls | release |
| init rises | second rising edge of ref after release |
| init and rst fall | eighth rising edge of ref after release |
| Lock | within the specification's 1.5 us of release (row lock, judged on the model at every corner) |

Lock means that the frequency averaged over each reference period stays within 0.5% of 800 MHz from that time on.
You should keep the phases out of your clock tree until 1.5 us after release, because the ring runs well away from
800 MHz during acquisition. On transistors, release_lock (typical) and release_lock_corners (slow and fast) judge the
reference-period error from 400 to 500 ns after release.

## Test mode

The tester reads the ring's frequency at each end of its tuning range as a count. You use it as follows.

1. Release pd and wait for rst to fall.
2. Set test_hi to the end you want (high for the top, low for the bottom) and raise test_en.
3. Wait for code_valid to rise, then read code.
4. To measure the other end, change test_hi while test_en stays high, and wait for code_valid again.
5. Lower test_en, then assert and release pd.

The last step is needed because the lock time holds only from release. After a forced run fp and fn sit on opposite
rails; on release the pre-charge joins them and brings both filter nodes and both plates to vcm within init (within
15 mV at every corner and crossing, init bench, row precharge_forced), so the loop starts at the centre of its range
as after a long power-down. On the whole macro at slow (extracted ring core, `make forced-lock` of commit 221c295,
2026-12-27), released after force_lo and a pd cycle, fp - fn is below 0.1 mV when rst falls and the loop locks
0.32 us after release (row forced_lock, at most 1.5 us).

The controller synchronises test_en and test_hi to ref_clk with two flops. Every change of either pin, and the end of
reset, clears code_valid and starts a new measurement. The controller drives force_hi or force_lo, waits 32 reference
cycles for the ring to settle at the forced end, and then counts fb_clk over a window of 512 reference cycles
(5.12 us). The count crosses to the ref_clk domain by a handshake, so code_valid rises a few reference cycles after the
window closes. code_valid therefore stays low for at least 544 reference cycles after a change, plus the
synchronisation and the handshake. code keeps its previous value while code_valid is low, and you should read it only
while code_valid is high.

The expected code is the ring's frequency in MHz times 0.64 (512 reference periods of 10 ns, counting one fb cycle
for every eight ring cycles). For example, 800 MHz gives 512. The code saturates at 2047, which is reached only above
3.2 GHz, well beyond the ring's top. The test_code row requires the code at each forced end and corner to fall within
one count of the count predicted from the transistor tuning bench's forced frequency. The divider follows ph0 over the ring's whole range:
with ph0 clocking it, the tuning bench finds no missed edge up to the forced top at each corner and at each crossing of
the supply and temperature ranges, 1551 MHz at the fastest, fast transistors at 1.32 V and 0 C (row top_divided, see
"Tuning range"), so the code at the top end is valid there too.

A change of test_hi with test_en low also starts a new window. The forces stay off, so this gives you a fresh count of
the closed loop, 512 when it is locked. The first window after wake-up opens once the 32 settling cycles after the fall
of rst have passed, before lock is guaranteed, so its code is only a coarse check.

The transistor benches of the whole loop do not contain the controller. With test_en low it leaves both forces off and
only counts, so it does not act on the loop. Those benches therefore tie force_hi and force_lo to dvss and load fb and
rst with its synchroniser inputs. The controller is checked around the model instead (rows test_code, logic_bench and
logic_reset), and its netlist goes through the OpenROAD flow with sg13g2_stdcell (rows flow_routing, flow_setup and
flow_hold, at the slow and fast corners with a 5% derate).

## Phase-domain model

The model is real-number SystemVerilog for Icarus Verilog (`iverilog -g2012`) with a time scale of 1 ns and a
precision of 1 fs. It is meant for your system simulations of wake-up, lock and the test mode, where a transistor run
of several microseconds is out of reach.

| Port | Direction | Function |
|---|---|---|
| ref_clk | input | Reference |
| rst | input | Holds the PFD and the divider in reset, as the macro's rst does |
| force_hi, force_lo | input | Put fp minus fn at plus or minus vdd, as the force switches do |
| ph0 | output | Ring phase 0 |
| fb_clk | output | Divider output |

The model contains the PFD with its minimum reset pulse, the charge pump's up and dn currents (their difference is the
pump's mismatch), an exact update of the filter's zero resistor, floating capacitor and shunt capacitors between
events, the ring's frequency as a table against fp minus fn with the pole of pctl, and the divider with its delay. The
ring phase advances in fixed steps of 5 ps, and each edge is placed inside its step by interpolation. The common-mode
feedback is taken as ideal, so only fp minus fn is kept.

The model has no pd input and no wake-up sequence. You hold rst high through power-down and release it on the eighth
reference edge after pd falls, as the macro does. It gives ph0 alone, so the spacing of the other phases, supply
ripple, jitter and noise are outside it. The bias settling after release is not modelled either. The model starts
from the state that you give it.

Every parameter is a plusarg, and a missing one stops the simulation.

| Plusarg | Unit | Meaning |
|---|---|---|
| icp_up | A | Differential pump current with up alone |
| icp_dn | A | Differential pump current with dn alone |
| reset_ns | ns | PFD minimum pulse with ref and fb aligned |
| divider_ns | ns | Delay from a ph0 edge to the fb edge it causes |
| r_zero | ohm | Zero resistor, both halves in series |
| c_series | F | Floating capacitor |
| c_shunt | F | Each shunt capacitor to ground |
| pctl_ns | ns | Time constant of the pole of pctl |
| vdd | V | Supply, which sets fp minus fn at the forced ends |
| start_vd | V | fp minus fn at the start |
| start_phase | cycles | Phase of ph0 since its last rising edge at the start |
| start_mhz | MHz | Ring frequency at the start |
| table | file | Tuning table |

The tuning table has one line per point, with fp minus fn in volts and the ring frequency in MHz, separated by a
space. The first column must rise, and the table holds 2 to 1024 points. Outside the table the end values hold, so
the table must reach plus and minus vdd for the forced ends to be right. To model a release, start with start_vd at 0
(the pre-charge), start_phase at 0 and start_mhz at the table's frequency at 0 V. `bench/model_tb.sv` is a top that
drives the reference and rst this way and records the edges.

### Parameters at each corner

The benches that run the model (model, release and testcode) measure its parameters at their own corner, through the
same kit models and netlist as the transistor benches.

| Parameter | Measurement |
|---|---|
| r_zero, c_series, c_shunt | The filter's rppd and cap_cmim devices, sized as in the netlist, by an operating point and a 1 MHz AC analysis |
| icp_up, icp_dn | Operating point of the charge pump with its bias and CMFB, fp minus fn held at 0, up and dn driven one at a time |
| reset_ns | Transient of the PFD with ref and fb aligned, the mean of the up and dn pulses |
| divider_ns | Transient of the divider clocked at 800 MHz through an sg13g2_buf_2 |
| pctl_ns | AC analysis of pctl, from the pole where its gain falls by 3 dB |
| table | A DC sweep of the control current against fp minus fn (301 points, with the forced ends added), mapped through the ring's frequency at eight control currents around the centre, from two warm transients of the tuning bench's oscillator with the extracted ring core side by side (started with the bias block's settled levels, fp minus fn stepped to the DC sweep's value for each current); the wake-up table from a third run from pd release with fp = fn |
| vdd | The corner's supply |

The model bench writes `tuning_table.txt` and `ring_table.txt` into its run folder, `spec/model/CORNER/` in the
signoff build folder, and prints each parameter in its log. You can take a corner's set from there.

The model bench runs the model from release to 3 us and reports the lock time (rows lock and lock_fast). It also
computes the main loop's phase margin from the same parameters, with the sampling taken as a delay of half a
reference period (row loop_phase_margin). The release bench starts the model from the transistors' state when rst
falls, that is fp minus fn and the phase and frequency of ph0, and compares the two over each reference period from
100 to 500 ns after release (row model_agreement).

## Plots

The plots are drawn by `python3 tools/plot_datasheet.py BUILD_DIR doc` from the build folder of the CI run that the
results table names. In the captions, "extracted ring core" means that the ring, its replica and the six converters
come from the layout with its wiring capacitance, while the other blocks are schematics.

![Lock from release at each corner](lock_release.png)

Reference-period frequency from 100 to 500 ns after release at each corner, from the transistors (extracted ring core)
and from the model started at the transistors' state when rst falls. The band is 800 MHz within 0.5%.

![Lock of the model](lock_model.png)

Reference-period frequency of the model from release to 3 us at each corner, with the 0.5% band and the
specification's lock limit. The lower panel is a zoom on the band.

![Tuning of the extracted ring core](tuning.png)

Ring frequency against fp minus fn from the tuning bench on the extracted ring core, at its sweep points and at the
forced ends. The dashed lines are the model's tuning tables at the same corners, and the dotted lines are the limits
of tuning_low and tuning_high.

![Phase spacing over the mismatch samples](phase_mismatch.png)

Worst deviation of adjacent rising edges from 30 degrees in each mismatch sample of the phase bench at the typical
corner (extracted ring core), sorted, with the 2 degree limit.

![ph0 periods under supply ripple](held_periods.png)

ph0 periods of the held-lock run at each corner (extracted ring core) under the square ripple on avdd. The shaded
intervals are the ripple's high half.

![Drawn ring core](ring_layout.png)

The drawn ring core, rendered by `tools/plot_layout.py` from the layout that signoff writes.

## Results

The table gives the worst figure of every row over the corners that the row names, with its source and the run that
made it. The Source column takes these values.

| Source | Meaning |
|---|---|
| extracted core | Transistor bench that contains the ring, with the extracted ring core and the other blocks as schematics |
| schematic | Transistor bench of xschem leaves, with estimated or extracted wire capacitance |
| model | Phase-domain model, with its parameters measured in the same run |
| model against extracted core | Model compared with a transistor run on the extracted ring core |
| RTL and model | Test controller's RTL in Icarus around the model |
| RTL and model against extracted core | The same, compared with counts predicted from the transistor tuning bench |
| routed layout | Test controller after the OpenROAD flow, timed with its extracted parasitics |

Stretch rows are printed but gate nothing. You regenerate the table with
`python3 tools/datasheet_table.py build/signoff/azolock/spec/values.csv signoff/azolock.toml "RUN" doc/datasheet.md`.

<!-- datasheet results: generated by tools/datasheet_table.py, do not edit by hand -->
This table is generated by `tools/datasheet_table.py` from the signoff values of the run .ci/run, 2026-12-27 (7d2476e).
Do not edit it by hand.

| Row | Figure | Limit | Worst | Corner | Source | Status | Run |
|---|---|---|---|---|---|---|---|
| release_lock | release.lock_error_pct | at most 0.5 % | 0.09483 | typ_1p20V_25C | extracted core | met | .ci/run, 2026-12-27 (7d2476e) |
| held_lock | held.freq_error_pct | at most 0.5 % | 1.372 | slow_1p08V_0C, 3 runs | extracted core | missed | .ci/run, 2026-12-27 (7d2476e) |
| period_jitter | held.jitter_pp_ps | at most 15 ps | 62.69 | slow_1p08V_0C, 3 runs | extracted core | missed | .ci/run, 2026-12-27 (7d2476e) |
| supply_current | held.supply_ma | at most 3 mA | 2.863 | typ_1p20V_25C | extracted core | met | .ci/run, 2026-12-27 (7d2476e) |
| powerdown_current | powerdown.current_ua | at most 10 uA | 2.786 | fast_1p32V_100C | extracted core | met | .ci/run, 2026-12-27 (7d2476e) |
| tuning_low | tuning.fmin_mhz | at most 600 MHz | 126.2 | slow_1p08V_0C, 3 runs | extracted core | met | .ci/run, 2026-12-27 (7d2476e) |
| tuning_high | tuning.fmax_mhz | at least 1000 MHz | 1232 | fast_1p32V_100C, 3 runs | extracted core | met | .ci/run, 2026-12-27 (7d2476e) |
| phase_spacing | phase.error_deg | at most 2 deg | 0.9165 | fast_1p32V_100C, 3 runs | extracted core | met | .ci/run, 2026-12-27 (7d2476e) |
| phase_spacing_mismatch | phase.error_deg | at most 2 deg | 13.86 | typ_1p20V_25C sample 6, 30 runs | extracted core | missed | .ci/run, 2026-12-27 (7d2476e) |
| lock | model.lock_us | at most 1.5 us | 0.4725 | slow_1p08V_0C, 3 runs | model | met | .ci/run, 2026-12-27 (7d2476e) |
| lock_fast | model.lock_us | at most 1 us | 0.4725 | slow_1p08V_0C, 3 runs | model | met (stretch) | .ci/run, 2026-12-27 (7d2476e) |
| model_agreement | release.model_error_mhz | at most 8 MHz | 235.4 | slow_1p08V_0C, 3 runs | model against extracted core | missed | .ci/run, 2026-12-27 (7d2476e) |
| loop_phase_margin | model.loop_pm_deg | at least 45 deg | 47.17 | fast_1p32V_100C, 3 runs | model | met | .ci/run, 2026-12-27 (7d2476e) |
| cmfb_phase_margin | cmfb.pm_deg | at least 45 deg | 91.18 | slow_1p08V_0C, 3 runs | schematic | met | .ci/run, 2026-12-27 (7d2476e) |
| replica_phase_margin | replica.pm_deg | at least 45 deg | 62.47 | slow_1p08V_0C, 3 runs | schematic | met | .ci/run, 2026-12-27 (7d2476e) |
| replica_startup | startup.replica_ns | at most 200 ns | 123.8 | slow_1p08V_0C, 3 runs | extracted core | met | .ci/run, 2026-12-27 (7d2476e) |
| bias_startup | startup.bias_ns | at most 200 ns | 44.85 | typ_1p20V_25C, 3 runs | extracted core | met | .ci/run, 2026-12-27 (7d2476e) |
| test_code | testcode.error_counts | at most 1 counts | 0.6488 | fast_1p32V_100C, 3 runs | RTL and model against extracted core | met | .ci/run, 2026-12-27 (7d2476e) |
| logic_bench | logic.failures | at most 0 checks | 0 | typ_1p20V_25C | RTL and model | met | .ci/run, 2026-12-27 (7d2476e) |
| logic_reset | logic.unknown_outputs | at most 0 outputs | 0 | typ_1p20V_25C | RTL and model | met | .ci/run, 2026-12-27 (7d2476e) |
| flow_routing | flow.route_violations | at most 0 violations | 0 | typ_1p20V_25C | routed layout | met | .ci/run, 2026-12-27 (7d2476e) |
| flow_setup | flow.setup_slack_ns | at least 0 ns | 1.444 | typ_1p20V_25C | routed layout | met | .ci/run, 2026-12-27 (7d2476e) |
| flow_hold | flow.hold_slack_ns | at least 0 ns | 0.0973 | typ_1p20V_25C | routed layout | met | .ci/run, 2026-12-27 (7d2476e) |
| cycle_jitter | noise.cycle_jitter_rms_ps | at most 2 ps | 1.082 | fast_1p32V_100C, 3 runs | schematic | met (stretch) | .ci/run, 2026-12-27 (7d2476e) |
| pfd_lead | pfd.lead_net_ps | at least 900 and at most 1100 ps | 1004 | slow_1p08V_0C, 3 runs | schematic | met | .ci/run, 2026-12-27 (7d2476e) |
| pfd_lag | pfd.lag_net_ps | at least 900 and at most 1100 ps | 1002 | typ_1p20V_25C, 3 runs | schematic | met | .ci/run, 2026-12-27 (7d2476e) |
| pfd_aligned | pfd.aligned_net_ps | at most 20 ps | 0 | typ_1p20V_25C, 3 runs | schematic | met | .ci/run, 2026-12-27 (7d2476e) |
| tuning_monotonic | tuning.monotonic | at least 1 flag | 1 | typ_1p20V_25C, 3 runs | extracted core | met | .ci/run, 2026-12-27 (7d2476e) |
| top_divided | tuning.top_missed_edges | at most 0 edges | 0 | typ_1p20V_25C, 3 runs | extracted core | met | .ci/run, 2026-12-27 (7d2476e) |
| forced_top | tuning.fmax_mhz | at least 1400 MHz | 1360 | typ_1p20V_25C | extracted core | missed | .ci/run, 2026-12-27 (7d2476e) |
| release_lock_corners | release.lock_error_pct | at most 0.5 % | 0.4827 | slow_1p08V_0C, 2 runs | extracted core | met | .ci/run, 2026-12-27 (7d2476e) |
| precharge_forced | init.forced_residual_mv | at most 20 mV | 12.57 | fast_1p32V_100C, 3 runs | schematic | met | .ci/run, 2026-12-27 (7d2476e) |
| phase_order | phase.order_ok | at least 1 flag | 1 | typ_1p20V_25C, 3 runs | extracted core | met | .ci/run, 2026-12-27 (7d2476e) |
| phase_frequency | phase.freq_mhz | at least 792 and at most 808 MHz | 802.5 | slow_1p08V_0C, 3 runs | extracted core | met | .ci/run, 2026-12-27 (7d2476e) |
<!-- end of datasheet results -->

## Open items

A row whose status reads missed or not measured is open. The open list, `signoff/pending`, gives the reason for each
one, and the best figure of each is in the table above.

In the local CI run of commit 7d2476e (2026-12-27), five rows were missed:

- held_lock was met at typical and fast and missed at slow, with the ripple on avdd. At slow the supply reaches the
  frequency through the control current.
- period_jitter was missed at every corner under the same ripple.
- phase_spacing_mismatch was missed over the mismatch samples at typical, and phase_spacing without mismatch was met
  at every corner on the ring core alone, where every phase carries the same load. In the macro ph0 also clocks the
  divider, and there the spacing without mismatch fails the 2 degree limit at the slow corner.
- model_agreement: the model's reference-period frequency differs from the transistors' by up to 76, 235 and 34 MHz
  at typical, slow and fast from 100 to 500 ns after release, against 8. lock and loop_phase_margin, which the model
  judges, are met at every corner, but read the model's lock transient as a guide, not as the part's.
- forced_top, a row of the project's own that keeps margin on the tuning range, was missed at typical. tuning_low and
  tuning_high, the specification's rows, were met at every corner. At the crossing of slow transistors, 1.08 V and
  100 C the forced top is 907 MHz, below tuning_high's 1000 MHz (see "Tuning range"); the model locks there in
  0.90 us, and the lock on transistors over 1.5 us has not been measured there yet.

held_lock, period_jitter, phase_spacing_mismatch and model_agreement each have at least three recorded attempts and
stand as unmet
(see "Attempts on unmet rows"). For you this means that the phases carry more period jitter under avdd ripple than the
specification allows, and that the spacing of adjacent phases in a given part can be far from 30 degrees. Do not rely
on the spacing of adjacent phases unless you calibrate it in the part.
