Design review
=============

The plan was read by reviewers who had no part in it, with only the specification, the plan and the locked limits in
hand. Each finding below was worked as a concrete case at its worst corner. All twelve findings of the first review are
serious, and each was fixed in the plan before any circuit was drawn. The second review's cases came later and are
tracked the same way.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - After a long power-down the filter sits at 0 V. vcm alone is about 10 uA into 60 kohm and must lift about 5 pF
       by 0.6 V, so the filter is still near 0.1 V when init ends, the OTA is off and the ring stands still.
     - serious
     - A vcm buffer of about 150 uA, on only during init, drives fp, fn and both plates of C1. Init lasts six
       reference cycles.
     - The release bench starts from pd high with every filter node at 0 V, at every corner (release_lock).
   * - R2
     - With pd high and ref still running, five ref-clocked sg13g2_dfrbp_1 draw 10 to 15 uA at ff, 1.32 V, 100 C
       before any leakage.
     - serious
     - ref passes through a clock gate enabled by pd low before every clock pin.
     - The powerdown bench runs with ref toggling at 100 MHz (powerdown_current).
   * - R3
     - A constant-gm current into rppd rises 1.4 to 1.6 times from 0 to 100 C, so vsw leaves the ring's tail no
       room at 100 C and the filter's top leaves none for the pump at 1.08 V.
     - serious
     - vcm and vsw come from a temperature-flat current, flat within 5% from 0 to 100 C.
     - Covered in later work: held_lock and the tuning rows at the fast corner, and the crossing ff, 1.08 V, 100 C
       run for every block before the corners close. The bias bench prints vcm and vsw at each corner meanwhile.
   * - R4
     - A replica amplifier pair with its sources at avss changes its current and gm 10 to 60 times from ss, 0 C to
       ff, 100 C, and loses its phase margin at ff.
     - serious
     - A tail-fed NMOS pair in weak inversion.
     - The replica bench at every corner (replica_phase_margin), and the startup bench (replica_startup).
   * - R5
     - A 10-bit test code wraps at 1598 MHz, and the ring's forced top at ff is near 1750 MHz.
     - serious
     - code[10:0], saturating at 2047.
     - Covered in later work with the test controller (test_code at the fast corner's high end).
   * - R6
     - A loop with a natural frequency of 9.5e6 rad/s locks near 1 us, but release_lock asks for 0.5% from 400 ns.
     - serious
     - The ring is centred at 800 MHz for fp = fn at typical, and the loop has Icp 25 uA, C1 20 pF and R 6 kohm.
     - release_lock at typical.
   * - R7
     - At 250 MHz/V of supply sensitivity and a 120 ps converter chain, period jitter under the ripple is about
       18 ps against 15 ps.
     - serious
     - Ring supply sensitivity target of 100 MHz/V and a converter chain of at most 80 ps at ss.
     - The held bench at every corner (period_jitter), which also prints the ring's own jitter at a stage output,
       and the supply bench, which prints the oscillator's sensitivity to avdd.
   * - R8
     - One 500 ns release run of a 650-transistor macro takes about 40 minutes, over the 30 minutes that CI aims at.
     - serious
     - The long benches get minutes = 60, save only measured nodes and keep the logic minimal. Windows are never
       shortened.
     - CI's wall time and each long bench's CPU minutes are recorded in the README.
   * - R9
     - An OTA that sources ictl into the node that the replica's PMOS diode also sources leaves nothing to sink the
       current, so pctl rises to avdd and the ring never starts.
     - serious
     - The OTA's fp-side drain sinks ictl straight from the replica's PMOS diode.
     - The tuning bench at every corner (tuning_low, tuning_high) and release_lock.
   * - R10
     - With the two OTA drain currents summed, ictl is the same for every fp minus fn, so Kvco is zero.
     - serious
     - ictl is the fp-side drain alone plus a floor sink of about 0.4 of one tail current.
     - The tuning bench sweep, whose frequency must rise at every step of fp minus fn (the project's row
       tuning_monotonic), and tuning_low and tuning_high.
   * - R11
     - An AND of up and dn into the low-active RESET_B of sg13g2_dfrbp_1 holds both flops cleared, so the pump never
       switches.
     - serious
     - RESET_B is NOR(AND(up, dn) through a delay, rst).
     - The pfd bench with ref leading, lagging and aligned with fb, judged by the project's rows pfd_lead, pfd_lag
       and pfd_aligned at every corner, and release_lock.
   * - R12
     - Six stages each taken as inverting, wired straight with one crossing, put ph1 210 degrees after ph0.
     - serious
     - outp follows inp in each stage, the stages are wired straight and the ring closes crossed.
     - The phase bench checks the order of ph0 to ph11 (the project's row phase_order) as well as their spacing
       (phase_spacing).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A tester that reads the low end and then raises test_hi with test_en still high can read a stale code, or a
       count taken while the ring still slews from its low end to its high end. If test_en is already high at pd
       release, the divider's time in reset loses counts.
     - serious
     - The test controller clears code_valid after init and on every change of test_en or test_hi, waits 32
       reference cycles, then opens a new 512-cycle window.
     - Built in rtl/azolock_test.sv. The logic bench (logic_bench, met with 0 failures in the local CI run of
       2026-12-25, commits 52e1c28 and 29d9fef, as was test_code with 0.67 counts at worst) checks that
       code_valid falls within three reference edges of each change of test_en or test_hi and stays low for 32 plus
       512 cycles, that a change in the middle of a window restarts it, and the code at both ends; test_code compares
       the code at each forced end with the tuning bench at every corner. A tester must wait 30 ns after a pin change
       before it reads code_valid, because the pins are synchronised.
   * - S2
     - The ring runs freely during init, so the first ph0 edge that the divider counts after rst falls comes anywhere
       in one ring period. A model that starts from another phase differs by up to 18 MHz from 100 ns on, against
       8 MHz allowed.
     - serious
     - The release run measures ph0's phase at rst release, and the model starts its ring from that phase. The
       window and limit of model_agreement stay as they are.
     - Built in the release bench, which starts the model from ph0's phase and frequency and fp - fn at rst's fall.
       model_agreement is measured there at every corner and is still missed (58.3, 149.3 and 33.5 MHz at typical,
       slow and fast in the local CI runs of 2026-12-25, commits 52e1c28 and 29d9fef), because the oscillator's wake-up sets the
       first 100 ns after the loop closes; it stays on the open list (doc/attempts.md).
   * - S3
     - At ss, 1.08 V, 100 C the ring's forced top was 770 MHz.
     - serious
     - Wider stage and replica devices, converters on 80 uA tails without keeper, OTA 1.13 times larger.
     - hot_top at ss and tt, 1.08 V, 100 C.
   * - S4
     - After a forced run the pre-charge left fp and fn 0.9 V apart.
     - serious
     - Equalising switches join fp with fn and the plates during init.
     - precharge_forced, init bench from both forced states.
   * - S5
     - At ff, 1.32 V, 0 C ph0 stopped clocking the divider near the ring's 1538 MHz top.
     - serious
     - The converter's first inverter 1.2/1.2 um and second pull-down 1.2 um.
     - top_divided, tuning bench with the divider, at every corner and crossing.

Corner-closing review
---------------------

The revision that closes the corners, draws the core and adds the model and test mode was read by one reviewer who
had no part in it, with the specification, the plan and the locked limits in hand. The reviewer worked the cases by
hand against the kit's mismatch coefficients (3.9 mV um for sg13g2_lv_nmos and 2.2 mV um for sg13g2_lv_pmos) and
against a supply-ripple run of the oscillator alone at typical.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - At 370 MHz/V the oscillator moves 0.69% for 15 mV at typical, and the loop's response to a 20 MHz square
       raises the worst reference period to 0.93%. The period step is 17 ps before the converters. Three ripple
       paths of mixed sign (27, 36 and 32 ps alone) mean that cutting one can make the sum worse.
     - serious
     - A static budget of 80 MHz/V for the ring and 40 MHz/V from bias to ictl, reached through output resistance
       and a replica loop without overshoot. Each path is cut on its own, and bias-line capacitors stay small.
     - The supply bench at every corner, the ripple design bench per block at typical, and held_lock and
       period_jitter at every corner. In this issue: the supply bench on the extracted core (2026-12-24, before the
       keeper's footers) gave 52.7 to 60.5 MHz/V from bias to ictl and 63.9 to 78.8 MHz/V for the ring at typical
       and fast but 433 MHz/V at slow (supply_budget, open); in the CI run of 2026-12-24 (commit 91283df) held_lock is met at typical only and
       period_jitter at no corner (open, three recorded attempts).
   * - R14
     - With a floor of 0.4 of a tail the top is 1.71 times the centre, about 926 MHz at slow once the ring is centred
       at 800 MHz and drawn, under tuning_high.
     - serious
     - A floor of about 0.15 of a tail, so the top is 1.87 times the centre. The forced top stays at least 1400 MHz
       at typical.
     - tuning_high at every corner and the project's forced-top row at typical. In this issue: the CI run of 2026-12-24 (commit 91283df), tuning_high
       1063 MHz at worst (slow, met), forced_top 1320 MHz at typical against 1400 (open).
   * - R15
     - A tuning table in 0.15 V steps errs by about 20 MHz where the degenerated pair bends, and a table from another
       ring than the release run's differs by up to 41 MHz in the agreement window.
     - serious
     - A DC sweep of ictl against fp minus fn with a few hundred points plus a few ring runs. Once drawn, the ring's
       layout key makes every bench use the same extracted core.
     - model_agreement at every corner (with the model). In this issue: the ring's layout key is in place, so
       release, held, tuning and phase all simulate the same extracted core; the model and its table come with the
       next issue (model_agreement, open).
   * - R16
     - The model runs from its static table when rst falls. A bias line still 2% off is 16 MHz at the ring, and a
       large capacitor on vsw or pctl leaves it unsettled or adds a lagging pole.
     - serious
     - Every line that sets the ring's frequency is within 1% before rst falls. Every RC on a bias line stays above
       12 MHz, and pctl's pole is in the model.
     - The startup bench's settling times and the project's row on the ring's frequency at the end of init, at
       every corner, and model_agreement. In this issue: the startup bench in the CI run of 2026-12-24 (commit 91283df) prints every line's settling
       time; at slow nflat, pctl and nbn settle at 103, 103 and 130 ns against init's end near 105 ns, and the
       frequency at the end of init is 20.8% and 75.8% off at typical and slow, so the row is not added yet
       (wake_up_lines and init_frequency, open).
   * - R17
     - Three 2.4 um2 gates on each ring node raise it from 25 to about 92 fF, and the ring and replica then need
       about 1.75 mA, 3.45 mA in all against 3 mA.
     - serious
     - One differential comparator per converter, so each ring node drives two gates, with 2.0 mA for the ring,
       replica and converters. If both rows cannot hold after three recorded attempts, the miss is recorded.
     - phase_spacing_mismatch and supply_current. In this issue: the CI run of 2026-12-24 (commit 91283df), supply_current 2.58 mA (met) and
       phase_spacing_mismatch 4.37 to 25.43 degrees over 30 samples (open, seven recorded attempts); the converter
       keeps two comparators (converter_comparator, open).
   * - R18
     - With a whole reference period of sampling delay the loop's margin is 39 to 46 degrees.
     - minor
     - The sampling is modelled as half a reference period, the usual approximation.
     - loop_phase_margin at every corner (with the model). In this issue: not run; the model comes with the next
       issue (loop_phase_margin, open).
   * - R19
     - At ss, 1.08 V, 0 C the lock point is near +0.13 V of fp minus fn, where the OTA's fn-side tail sits 15 mV
       above its Vdsat.
     - minor
     - Headroom is checked at each corner's lock point as well as at balance, and the tails are sized for it.
     - The headroom bench at every corner and crossing. In this issue: `signoff sim signoff/azolock.toml headroom`
       at the three corners and `make crossings` on the extracted core, 2026-12-24 (doc/crossings.md): the pump's
       feet run in triode by design, and at slow and the 1.08 V crossings the OTA pair and the replica tail lose
       their headroom (headroom_row, open).
   * - R20
     - Mirrored rows make two hops cross the pctl and nbn spine, about 1 fF more on a 25 fF node, 1.2 degrees of
       systematic error.
     - minor
     - Every hop with the same length, layers and crossings, with dummy crossings on the in-row hops.
     - phase_spacing and core_phase_spacing on the extracted core (with the drawn core). In this issue: the CI run of 2026-12-24 (commit 91283df),
       phase_spacing 1.03 degrees and core_phase_spacing 1.03 degrees at worst (both met).
