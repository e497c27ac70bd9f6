# Drawn ring core

The cell ring (the replica, six stages and six converters of `spice/ring.spice`) is drawn in Magic by one Tcl script,
`layout/ring.tcl`. The script places the kit's transistor and MIM capacitor generators, paints every wire and via
itself, and writes the leaf cells `stage`, `converter` and `replica` and the top cell `ring`. Every size is a variable
at the top of the script, so a resized leaf is drawn again by editing those lines to match its xschem schematic.

You build the core with `make layout`. It runs Magic in batch in `build/layout`, where it writes `ring.mag` and the
generated device cells, and it writes `build/layout/ring.spice`, the schematic that LVS compares against: the ring
of `spice/ring.spice`, followed by the stage, replica and converter subcircuits netlisted from xschem.
`make test` builds the core before it runs signoff.

## Floorplan

Stages 0 to 2 sit left to right above the spine, and stages 3 to 5 sit right to left below it. Stage k+3 is stage k
turned by 180 degrees about the core centre, which mirrors it about both axes, so each stage's inputs face the
previous stage and its outputs face the next. pctl (above the axis) and nbn (below it) run in metal5 along the spine
and reach each stage through a metal4 drop. Each converter sits on the outer side of its stage, with its inputs
in line with the stage's output risers. The replica sits at the right end of the spine, with its 18 um by 18 um
compensation capacitor on the far side. avdd, avss, pd and pbias run in metal5 across each band and meet in metal4
trunks on the left, where their ports are labelled.

## Leaf cells

Each leaf is built from rows of devices. Every finger is its own generator instance, so matched devices can be
interleaved, and each row has a dummy at both ends with its gate, drain and source on the row's supply (or on the
pair's tail, in the pair's own well). Gates are strapped in metal2 to metal3 tracks in the channel on the gate side of
a row, drains and sources to the channel on the other side, and metal4 jumpers join a net's tracks and carry the
cell's ports. A diode-connected finger has its gate tied to its drain in metal1 inside the device, so its net needs
no gate track.

| Cell | Rows, bottom to top |
|---|---|
| stage | loads as Sn Dn Dp Sp Sp Dp Dn Sn, the input pair as A B B A in the tail's well with its gates below, the tail as one 14-finger device |
| converter | both input pairs as A B B A (each in its own tail's well, gates below), mirror loads as A B B A with the power-down pulls, the tails, and a block of the four inverters with the pulldowns' drains facing the pullups' drains; the phn half of the block is the mirror image of the php half, and in each of its channels a php-side net and its phn-side image share one track, one on each half, so that mirrored nets get straps of the same length |
| replica | loads and the nbn amplifier (its pair as A B B A), the replica pair, the pctl diode split on both sides of the tail, the nbn mirror and the power-down switches |

The stage's loads and pair end where the tail row ends, so the output tracks run only a short way to the output
jumpers at the right edge. In both drain and source channels the row's own supply or tail takes the track next to the
row, and outp and outn are two empty tracks apart. outn rises to the converter at the stage edge. outp stops at
its highest track and steps 2.4 um further out before it rises, so the two risers stand 4.8 um apart. The input
jumpers end at the pair's gate channel, which lies between the loads and the pair. The converter's gate channel lies
at its lower edge, with both inputs on the tracks farthest from the pair and the tail tracks next to it.

## Stage to stage hops

Every hop is 12.85 um of metal4 and crosses two quiet lines in metal5. The hops from stage 2 to 3 and from stage 5 to
0 cross pctl and nbn, and the one from stage 5 to 0 also swaps outp and outn, with outn5 bridged over outp5 in metal5
for 2.4 um. The in-row hops run under their row, where each wire crosses two stubs that drop from the nearer spine
line. An in-row pair is nested 1.2 um apart, so its inner wire (outp) takes a 3.6 um loop into the gap between the
stages to be as long as the outer one, and the hop from stage 2 to 3 takes a jog as long as the swap. Outputs and
inputs are both 2.4 um apart, which keeps the two crossing hops straight. The script prints every hop's length as it
runs.

## Checking the core

| Command | What it does |
|---|---|
| `make layout` | Draws the core into `build/layout` and writes the LVS schematic |
| `signoff extract signoff/ring.toml ring` | Extracts the core with Magic, matches it with netgen in seconds, and writes `build/extracted/ring.spice` |
| `signoff run signoff/ring.toml --only drc,lvs` | Runs the kit's KLayout deck and the match |
| `signoff sim signoff/ring.toml phase --corner NAME` | Runs `bench/core_phase.sp` on the extracted core at one corner |

The configuration `signoff/ring.toml` holds the one row of the locked `signoff/ring.limits.toml`, core_phase_spacing,
which judges phase.error_deg of the extracted core at every corner. Its bench is the phase bench with the same bias
stand-ins and pin loads. Because the extracted ring is slower than the schematic, its control current search doubles
the current while the ring is too slow to count 20 periods in the window.

The planted fault `tests/faults/uncrossed_spine_hop.patch` draws the hop from stage 5 to 0 straight, so the ring
closes uncrossed. LVS reports stage 0's pair wired to outp5 and outn5 the wrong way round.

## Results

Every figure below comes from the drawn core's `signoff run signoff/ring.toml` in the local `.ci/run` of commit
9c875e7 (2026-12-27), which ended in SIGNOFF PASS, on the stage, replica and converter of 2026-12-26
(`failures/ring-hot-low-supply-top.md`). The wiring per net is the sum of the capacitors that touch it in that run's
extraction, `build/signoff/ring/netlists/ring.spice`. core_phase_spacing's limit is 2 degrees.

| Check | Result |
|---|---|
| DRC, kit KLayout deck | 0 errors |
| LVS, Magic and netgen | match |
| Wiring, all extracted capacitors | 1709 fF |
| Stage output, all wiring | 18.7 to 19.5 fF |
| Stage outp to outn | 4.0 to 4.2 fF |
| Stage output to avss | 8.0 to 9.0 fF |
| Converter tailp, tailn | 17.8 fF, 15.1 fF |
| Converter outp, outn | 10.7 fF, 10.2 fF |
| Converter bufp, bufn (first inverters' outputs) | 6.2 fF, 6.9 fF |
| Phase pin (ph0 to ph5, ph6 to ph11) | 3.3 fF, 3.4 fF |
| core_phase_spacing at typ_1p20V_25C | 0.65 degrees at 799.6 MHz, 102.8 uA (met) |
| core_phase_spacing at slow_1p08V_0C | 1.59 degrees at 799.4 MHz, 92.2 uA (met) |
| core_phase_spacing at fast_1p32V_100C | 0.62 degrees at 799.9 MHz, 108.4 uA (met) |

On the core of 2026-12-24, before the stage was widened, extracting the stage and the converter on their own in Magic
split the 17.2 fF on outp0 into about 8.7 fF in its own stage (about 6 fF of it in the load and pair rows themselves),
2.9 fF in the next stage's inputs, 4.6 fF in the converter's inputs and 1 fF in the hop and the links between the
cells. The goal of 12 fF per output and 2 fF between outp and outn is not reached.

The ring's frequency against its control current at ss, 1.08 V, 100 C, where it is slowest, is in
`failures/ring-hot-low-supply-top.md`; its tuning range at every corner and crossing is in `crossings.md`.
