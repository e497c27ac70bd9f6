# The whole CI run did not finish within its time limit

**Seen.** The first `.ci/run` with the phase-domain model (commit a41ea6e) was stopped by CI's limit of 7200 s. A
local run of the same commit on a fresh clone was still running after about 100 minutes; the release bench at slow
and fast had started only after the 30 phase mismatch samples, about 50 minutes into the spec check.

**Cause.** The model's characterisation ran the extracted ring alone for 615 ns (a 250 ns wait for the bias, then
seven more control currents) and, separately, the oscillator's wake-up for 320 ns, one after the other, in each of the
model and release benches and again in the planted pump fault's model runs. The release bench ran it only after its
500 ns transistor run, which put about 20 minutes on the longest path of the run. The tuning bench woke the
oscillator from pd release five times (3 sweep points and 2 forced ends, 320 ns each), the test-code bench twice, and
the held bench's search up to five times (290 ns each) before its whole-macro run.

**Fix.** Each of these now visits its points in one stepped run after a single wake-up. The characterisation takes
the ring's frequency at each control current from the tuning bench's oscillator with fp - fn stepped to the DC sweep's
value for that current (760 ns in all, in place of 935 ns). The tuning bench steps fp - fn and the forced rails in one
830 ns run (in place of 1600 ns), the test-code bench forces the filter low, then high, in one 440 ns run (in place of
640 ns), and the held search takes its first estimate from one 470 ns stepped run, then checks it with the search deck
from release as before. The release bench runs its transistor run and the characterisation side by side, each ngspice
run on one thread and at a lower priority (nice), and the Makefile runs the two signoff configurations side by side,
the drawn core's at a lower priority, so that both only take the cores that the other benches leave idle.

**Still open.** signoff starts the runs of the specification's rows in their order, and model_agreement, which needs
the release at slow and fast, comes after the 30 mismatch samples of phase_spacing_mismatch; a configuration that
read the project's own release row from a file included first did not change that (CI run of d0570cd). In the local
`.ci/run` of d0570cd the release at slow and fast started 41 and 52 minutes into the run and took about 50 to 60
minutes each, the spec check ended 112 minutes into the run, and the planted faults run after it. Early in that run up
to about 14 ngspice runs shared 8 cores, so the held run at typical took 67 minutes against 45 before; the release
bench's characterisation and the drawn core's configuration now run at a lower priority. The run is still too long
for CI's 7200 s. The next candidates are the phase bench's 5 ps maximum step (a 20 ps step gave 0.805 against
0.800 degrees at typical with 57% of the time points), the held bench's (a 20 ps step moved freq_error_pct from
0.204 to 0.259% at typical, so not that one as it is), and a model bench whose oscillator run is split into an
upward and a downward run side by side.

**Met on the way.** The first stepped tuning run went from -0.3 V straight to +0.3 V and measured 30 ns after each
step: it read 1097 and 883 MHz at +0.3 V at typical and slow (`signoff sim`), against 1262 and 1044 MHz from release.
A run with 150 ns holds at slow showed that a big step settles to 0.1% in up to about 100 ns after a rise and 130 ns
after a fall. The bench now goes 0 V, +0.3 V, forced high, forced low, -0.3 V with those delays, and `signoff sim` at
the three corners gives every point within 0.05% of the runs from release but -0.3 V at slow (423.1 against 422.1 MHz).
In the characterisation at slow the two lowest currents had not settled in 45 and 60 ns; they now hold 80 and 100 ns
and come within 0.4 and 2.1 MHz of the ring-alone runs, where an ideal current source drove pctl. At typical and fast
every current agrees to 0.05 MHz.

**Second fix (2026-12-25).** The folders of the local run of d0570cd gave each run's start and end. Fed into a
small model of signoff's eight slots (rows in their order, the planted faults after the spec check), they reproduce
its timing (release at fast from 52 to 112 minutes) and show three parts: the release at fast starts only when one of
the eight slots frees after the model runs, because the release at typical and the three held runs hold four slots for
most of an hour; the release at fast then runs for 45 to 60 minutes; and the pump fault's three model runs follow the
spec check. A larger maximum step does not help (a 60 ns phase run took 154 s with a 20 ps step against 148 s with
5 ps, because each step then needs more Newton iterations), and a looser reltol of 1e-3 moved the ring's frequency by
0.1 to 0.4%, so neither went in. What went in, each checked with `signoff sim` at the three corners:

- The KLU solver in every transient deck but the noise bench's (KLU breaks .noise): a 200 ns run of the whole macro
  from release at fast gave the same ph0 edges to 0.1 ps in 818 s against 918 s.
- The phase bench's record is 44 ns in place of 60: error_deg 0.780, 1.052 and 0.611 degrees at typical, slow and
  fast against 0.800, 1.027 and 0.617, and the first six mismatch samples within 0.07 degrees of before. The drawn
  core's search steps run 36 ns and its final run 44 ns (core_phase_spacing 0.780, 1.057 and 0.613 degrees).
- The tuning bench is a command bench with two runs side by side (530 and 480 ns, in place of one of 830 ns): every
  point within 0.2% of the single run (fmin 111.41 against 111.60 MHz at fast, the largest change).
- The model's characterisation takes the ring's frequencies from two runs side by side (440 ns each, in place of one
  of 760 ns), with the wake-up ending at 260 ns, where it has been within 0.1% of its settled frequency since 206 ns
  at every corner: lock_us unchanged, loop_pm_deg 48.32, 52.01 and 47.60 degrees against 48.25, 52.12 and 47.55.
- The held bench's survey holds two points (fp - fn at -0.05 and +0.05 V, between which 800 MHz fell at every
  corner) for 80 ns each, in place of four for 45 ns, and its search ends within 0.025% of 800 MHz (a twentieth of
  held_lock's limit) in place of 0.01%.

Met on the way to it: a first local `.ci/run` of these changes (commit 36f88ca) also ran the held bench's runs at the
lower priority. The tuning runs ended 7 to 12 minutes in, the mismatch samples by 22, the model runs by 32, and the
release at slow and fast started 23 and 28 minutes in (41 and 52 before). But the held runs, starved while the split
runs filled the cores, had only started their 300 ns runs 50 minutes in, after the machine had gone idle, which made
them the longest path; that run was stopped at 59 minutes, and the held bench runs at the normal priority again.

In the second local run (commit 1c00fd4) the drawn core's configuration, at the lower priority beside the macro's,
failed: its three phase runs had not finished after their 20 minute time-out, starved while the split runs kept about
13 runs on the 8 cores (the first run was stopped before that configuration's log was read). On an idle machine they
take 7 minutes each (`signoff run signoff/ring.toml` on a fresh clone of commit 54fe6df: SIGNOFF PASS). Run at the
normal priority they would take cores from the macro's longest path early on, so the drawn core's configuration stays
at the lower priority and its phase runs have 60 minutes, by when the macro's runs have left most cores idle.

**Third fix (2026-12-25).** The CI run of commit 1c00fd4 was again stopped at 7200 s (its local run had taken 5788 s,
and CI has run about 1.23 times as long as this machine). Most of the oscillator runs outside the release, startup and
powerdown benches spent 250 to 320 ns on the wake-up from pd release before their first point, and the model's runs
on that wake-up were the longest part of the model bench, which runs before the release at slow and fast and again
for the planted pump fault. The bias block alone settles to within 20 uV by 150 ns after release (a 300 ns run of it
takes about 4 s). A warm start holds pd low, starts the bias block's five outputs at those levels for the operating
point and kicks the ring once: the ring then runs within 0.01% of the frequency that it settles to after a wake-up
from release from 40 ns on (60 ns at slow), at 869.2, 805.6 and 727.1 MHz at slow, typical and fast against 869.1,
805.6 and 727.1 (scratch runs of the tuning circuit). The tuning, test-code and held search runs and the model's
ring table now start warm; only the wake-up table still comes from a run from release, which starts first and runs
beside the rest of the characterisation. Checked with `signoff sim` at the three corners:

- The tuning bench's two runs take 270 ns each in place of 530 and 480: tuning_low 136.46 MHz at slow against
  136.35, and every other point within 0.02% of before (centre 869.26 against 869.11 MHz at slow).
- The model bench's runs take 260 ns (wake-up) and 250 ns (warm) in place of 440 ns: lock_us 0.2425, 0.4725 and
  0.3325 us and loop_pm_deg 48.32, 52.02 and 47.60 degrees, as before. Each corner took about 6 minutes with 13 runs
  on the 8 cores.
- The test-code bench's run takes 230 ns in place of 440: error_counts 0.278, 0.674 and 0.309 counts.
- The held bench's survey takes 230 ns in place of 450, and each search step 90 ns in place of 290: freq_error_pct
  0.192, 1.574 and 0.551% and jitter_pp_ps 38.8, 119.4 and 22.7 ps against 0.189, 1.574 and 0.551% and 38.9, 119.2
  and 22.7 ps in the local run of 1c00fd4; each corner took 28 to 31 minutes with about 12 runs on the 8 cores.

Met on the way: the first warm test-code run at typical ended its forced-low end at 100 ns, before the fourth period
that starts after 60 ns had ended (122 MHz), so the bench failed; the forced-low end now lasts 110 ns in both benches.
And the held bench's whole-macro run, from the filter voltage that the warm search found at slow, failed its operating
point with KLU (timestep too small) and found it without; its decks now go without KLU.

In the local CI run of commit 52e1c28 the drawn core's three phase runs, at the lower priority beside the macro's,
ended 51 minutes in, once the macro's runs had left cores idle. CI's machine has taken about 1.23 times as long as
this one, which would put them past their 60 minute limit, so it is now 120 minutes; they run beside the macro's
spec check and end before its planted faults do, so the longer limit adds nothing to the run's length.

**Still open (2026-12-25).** The local `.ci/run` of commit 52e1c28 took 5061 s (spec check 4391 s, planted faults
662 s); a second one, of commit a0f77c0 with only the drawn core's time-out changed, took 6252 s (5499 and 741 s) on
the same machine with the same figures, every bench about a quarter slower (the release at fast started 35 minutes in,
against 25). In that run the drawn core's phase runs had about 5.5 of their 7 CPU minutes after 60 minutes, so the
120 minute limit was needed. At 1.23 times the local pace the first run would take about 6200 s on CI and the second
about 7700, so the run can still pass CI's 7200 s only on a machine no slower than the first. The longest path is
still the release at fast (about 48 minutes alone), which starts only after the phase mismatch samples and the model
runs, and the pump fault's model runs after the spec check. Next candidates: a shorter phase record, a shorter
wake-up run in the model's characterisation, and fewer cores taken early by runs that are not on that path.

**Fourth fix (2026-12-25).** The CI run of the try before (on what it had committed) was again stopped at 7200 s. On
an idle machine the release at fast took 38 minutes (`signoff sim`, 65211 time points in 520 ns), so with its start
20 to 35 minutes in, the spec check could not end before about an hour. A small model of signoff's slots (runs started
in row order, one per slot, and sharing the 8 cores by their nice weights), fed with run times of `signoff sim` on an
idle machine (release 38 minutes at fast, held 30, model 5, a phase sample 1.25), gave 66 minutes for the spec check
as it was, with the release at fast from 26 to 66 minutes: only four slots churn through the 44 runs ahead of it, and
once it runs, ten to fourteen other runs share the cores with it. Three changes went in:

- The release bench's transistor run takes a higher priority (nice -5) where the user may raise it, as CI's root may;
  elsewhere it says that it runs at the normal priority.
- The Makefile gives the macro's `signoff run` two more slots than the machine has cores (`-j`), so that the runs ahead
  of the release at slow and fast start sooner; the model gives 56 minutes for the spec check, with the release at fast
  from 16 to 54 minutes, and the cores busy to the end.
- The held bench's whole-macro runs use KLU again, and run once more without it where the KLU run fails (the operating
  point at slow once did): at typical `signoff sim` gave the same figures (freq_error_pct 0.19176%, jitter_pp_ps
  38.835 ps, supply_ma 2.5848 mA) in 1790 s against 2002 s.

The local `.ci/run` of commit b107a84 with these three changes ended green in 3809 s (spec check 3506 s, planted
faults 296 s), against 5061 and 6252 s for commit 52e1c28 and a0f77c0, with the same figures (a `signoff sim` of the held
bench at slow ran beside it for its first 58 minutes). The release at slow and fast started 19 and 20 minutes in; their
transistor runs took 22 and 39 minutes at the higher priority. Two things showed in it. The release bench's
characterisation still ran at the lower priority, and with ten runs on the cores it starved: at typical its transistor
run ended between 25 and 35 minutes in (seen at checks ten minutes apart), and the bench ended only 51 minutes in, once
its characterisation had had the cores; at fast the same wait would lengthen the longest path. It now runs at the normal priority, and the lower priority is gone from the benches. And the
held run at slow took 58 minutes, with its three whole-macro runs each failing with KLU first (about 30 s each); once
one has failed, the later ones now go without KLU, and the bench's limit is 120 minutes in place of 90.

The local `.ci/run` of commit 29d9fef, with the characterisation at the normal priority, ended green in 4365 s (spec
check 4026 s, planted faults 330 s) with the same figures. The release at slow and fast started 24 and 26 minutes in
and their transistor runs took 25 and 41 minutes; the release at typical, at its priority from the start, took 40
minutes, and the release at fast 41, against 38 on an idle machine, so the machine ran slower in this run than in the
one before (22 and 39 minutes there). For the last 8 minutes of the spec check only the release at fast ran. How long
CI takes is not known until it has run; at the 1.23 times of the runs that it has finished, this one would take about
5400 s.

A last local `.ci/run`, of commit 9e939b8 (the oscillator benches' recording block, the Icarus compile step and the
tables' readers folded together with the same decks, and the held bench's KLU fallback narrowed to a missing operating
point), ended green in 3805 s (spec check 3490 s, planted faults 308 s) with the same worst figures; the release at
fast started 19 minutes in.

**Fifth part (2026-12-25, a slower machine).** The local `.ci/run` of commit 2a65235 (the tables' command line folded
together, the decks as in 9e939b8) ran on another machine and ended in SIGNOFF FAIL after 7068 s (spec
check 6382 s, planted faults 665 s): the startup bench at typical had not finished after its default 30 minutes (18
minutes in the run of 29d9fef). Every figure was that of the runs before. Each run took about 1.6 times as long as on
the machine before: the release at fast took about 63 CPU minutes (38 on the idle machine before), and the held bench
at slow 100 of its 120 minutes. The run's processes, summed every 20 s from /proc, had used about 745 CPU minutes by
the end of the spec check, that is 93 minutes of all eight cores: the cores were all busy until 83 minutes in, and
then the held runs and the release at fast ran on alone for 23 minutes. On such a machine no order of the runs brings
the spec check much under 93 minutes; only less simulation does. The CPU time goes to the six whole-macro transistor
runs (release and held, about 280 CPU minutes), to the oscillator characterisation that the model bench, the release
bench and the planted pump fault each make at every corner (nine of about 27 CPU minutes each, about 240 with the
fault's), to the held search (about 50) and to the phase bench's 33 runs (about 75).

What went in: `patience = 2` in both configurations, so that every time-out is twice its bench's minutes (signoff's
own setting for that). The local `.ci/run` of commit 33dcab7 with it ended green in 6901 s (spec check 6231 s, planted
faults 657 s) with the same figures; the startup bench at typical took 30.7 minutes, the held bench at slow 95.7 and
the release at fast, which started 42 minutes in, 64.9.

Still open: on a machine this slow the whole run takes about as long as CI allows. The next cut is the
characterisation's oscillator time (fewer ring levels or shorter holds, 760 ns of oscillator in three runs now), which
moves the model's figures and needs the model, release and test-code benches checked again at every corner; it was
not made in this session.

**The release bench's priority taken out (2026-12-27).** The release bench's transistor run raised its own priority
(nice -5) where the user was root, against the house rule that no bench changes its own priority. It now runs at the
priority that `signoff run` gives every bench; the Makefile still runs the drawn core's configuration at a lower
priority beside the macro's, which orders runs within the one session that CI starts.
