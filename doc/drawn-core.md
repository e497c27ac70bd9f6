# Drawn ring core

The cell ring (the replica, six stages and six converters of `spice/ring.spice`) is drawn in Magic by one Tcl script,
`layout/ring.tcl`. The script places the kit's transistor and MIM capacitor generators, paints every wire and via
itself, and writes the leaf cells `stage`, `converter` and `replica` and the top cell `ring`. Every size is a variable
at the top of the script, so a resized leaf is drawn again by editing those lines to match its xschem schematic.

You build the core with `make layout`. It runs Magic in batch in `build/layout`, where it writes `ring.mag` and the
generated device cells, and it writes `build/layout/ring.spice`, the schematic that LVS compares against: the ring
without its estimated wire loads, followed by the stage, replica and converter subcircuits netlisted from xschem.
`make test` builds the core before it runs signoff.

## Floorplan

Stages 0 to 2 sit left to right above the spine, and stages 3 to 5 sit right to left below it. Stage k+3 is stage k
turned by 180 degrees about the core centre, which mirrors it about both axes, so each stage's inputs face the
previous stage and its outputs face the next. pctl (above the axis) and nbn (below it) run in metal5 along the spine
and reach each stage through a metal4 drop. Each converter sits on the outer side of its stage, with its inputs
in line with the stage outputs. The replica sits at the right end of the spine, with its 18 um by 18 um compensation
capacitor on the far side. avdd, avss, pd and pbias run in metal5 across each band and meet in metal4 trunks on the
left, where their ports are labelled.

## Leaf cells

Each leaf is built from rows of devices. Every finger is its own generator instance, so matched devices can be
interleaved, and each row has a dummy at both ends with its gate, drain and source on the row's supply (or on the
pair's tail, in the pair's own well). Gates are strapped in metal2 to metal3 tracks in the channel above a row, drains
and sources to the channel below, and metal4 jumpers join a net's tracks and carry the cell's ports.

| Cell | Rows, bottom to top |
|---|---|
| stage | loads as Sn Dn Dp Sp Sp Dp Dn Sn, the input pair as A B B A in the tail's well, the tail as one 10-finger device |
| converter | both input pairs as A B B A (each in its own tail's well), mirror loads as A B B A with the power-down pulls, the tails, and a block of the four inverters with the pulldowns' drains facing the pullups' drains |
| replica | loads and the nbn amplifier (its pair as A B B A), the replica pair, the pctl diode split on both sides of the tail, the nbn mirror and the power-down switches |

Complementary tracks (outp and outn, inp and inn) have an empty track between them. A grounded track there would
load both outputs, and a neighbour in antiphase would load them twice over.

## Stage to stage hops

Every hop is 9.30 um of metal4 and crosses two quiet lines in metal5. The hops from stage 2 to 3 and from stage 5 to 0
cross pctl and nbn, and the one from stage 5 to 0 also swaps outp and outn, with outn5 bridged over outp5 in metal5
for 2.4 um. The in-row hops run under their row, where each wire crosses two stubs that drop from the nearer spine
line. An in-row pair is nested, so its inner wire (outp) takes a loop into the gap between the stages to be as long
as the outer one, and the hop from stage 2 to 3 takes a jog as long as the swap. The script prints every hop's length
as it runs.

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

The figures below come from `signoff run signoff/ring.toml --only drc,lvs,pex` and from `signoff sim signoff/ring.toml
phase` at each corner, all on the extracted core of commit "Adopt the widened ring tails and mirror the converter's
comparators about its centre".

| Check | Result |
|---|---|
| DRC, kit KLayout deck | 0 errors |
| LVS, Magic and netgen | match |
| Wiring (ring.wiring_fF) | 1736 fF in all |
| Stage output to ground and quiet nets | 24.5 to 25.8 fF |
| Stage outp to outn | 8.4 fF |
| Phase pin (ph0 to ph5, ph6 to ph11) | 3.5 fF, 3.9 fF |
| core_phase_spacing at typ_1p20V_25C | 2.38 degrees at 799.4 MHz, 122.9 uA (missed, limit 2) |
| core_phase_spacing at slow_1p08V_0C | 7.21 degrees at 796.4 MHz, 141.9 uA (missed) |
| core_phase_spacing at fast_1p32V_100C | 3.38 degrees at 799.8 MHz, 128.0 uA (missed) |

At typical every spacing lies within 0.4 degrees of 30 except ph5 to ph6 (27.7) and ph11 to ph0 (32.4), so the
converters still put ph6 to ph11 about 8 ps early against ph0 to ph5. The p side of each converter carries more wire
(outp 12.7 fF against 11.4 fF on outn, tailp 21.1 fF against 16.6 fF on tailn), which is the next thing to even out.
