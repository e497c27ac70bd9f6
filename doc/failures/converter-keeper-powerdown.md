# The converters' keeper drew 1 mA in power-down

The CI run of 2026-12-24 on the converter with a keeper printed 1049.8 uA for powerdown_current at fast against 10 uA
(2.4 uA before). In power-down both comparator outputs are pulled low, so both first inverters drive bufp and bufn
high, and each side of the cross-coupled keeper, whose input is the other side's high bufp or bufn, pulled its own side
low against a first inverter's pull-up: twelve fights of a 0.15 um NMOS against a 0.8 um PMOS.

First fix, not kept: hold the two sides opposite by pulling outn high in power-down (a 0.15 um PMOS gated by a local
pdb). The powerdown bench at fast then gave 583 uA: outn is a drain of the comparator's PMOS pair, so pulling it up
drives current backwards through the pair into the mirror diode, which the mirror's output then sinks from outn. A
copy of the run that saved every node showed mirn at 0.50 V and tailn at 0.60 V in each converter.

Second fix, not kept either: both comparator outputs are pulled low as before, and the keeper's two pull-downs return to avss through a footer
(0.3/0.13 NMOS) gated by pdb from a minimum inverter of pd inside each converter, so in power-down the keeper can only
pull up, as the inverters do. Running, the footer costs the keeper a little strength: the converter alone (scratch deck
with the extracted wire on its internal nodes) keeps a duty of 0.47 at 1.6 GHz at ss and 0.28 at 2 GHz at ff, against
0.49 and 0.39 without the footer. The inverter block's substrate tap was lengthened so that its strap clears the wider
row (an M2 space fault in KLayout's deck otherwise). DRC, LVS and extraction passed and the powerdown bench gave
2.6 uA at fast, but the core phase bench (`signoff sim signoff/ring.toml phase`, extracted core) gave 12.5, 8.7 and 7.1
degrees at slow, typical and fast against 2 (1.29, 1.38 and 0.98 without the footer). The first fix's layout, with the
pd inverter and the pull-up on the P and N sides of the block, had already given 3.2, 2.5 and 1.9 degrees, so the added
devices and the pdb jumper load the two sides unequally, and the shared footer node couples them. Neither was kept.

Third fix, kept: each keeper pull-down returns to avss through a footer of its own (0.8/0.13 NMOS, the height of the
second inverter's pull-down, so the row grows in length only), gated by pdb from a minimum inverter of pd. The pd inverter sits
at the centre of the inverter rows with a footer mirrored on each side of it, pdb has a jumper on each side of the centre,
and each channel of the inverter block lists its tracks in mirror pairs (php, bufp, then the shared net, then bufn, phn),
so that bufp and bufn meet the same neighbours. The block's substrate tap runs 5.47 um either side of the centre, so that
its strap rises beyond the row's last gate strap. The converter alone (scratch deck with the extracted wire lumped on
its internal nodes) draws 0.05 uA in power-down at fast against 175 uA without the footers, and at typical keeps a duty
of 0.41 at 1.3 GHz against 0.42 without them. On the drawn core: `signoff run signoff/ring.toml --only drc,lvs` passes,
`signoff sim signoff/ring.toml phase` at the three corners gives core_phase_spacing 1.03, 0.80 and 0.62 degrees at slow,
typical and fast (1.29, 1.38 and 0.98 before the footers), and `signoff sim signoff/azolock.toml powerdown --corner
fast_1p32V_100C` gives 2.61 uA against 10. A first drawing with the same devices but one pdb jumper and the old track
order gave 2.31, 1.95 and 1.46 degrees: pdb coupled 0.41 fF to outn and nothing to outp, and bufp carried 0.9 fF more
than bufn.
