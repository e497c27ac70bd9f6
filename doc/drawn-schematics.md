# Drawn leaf schematics

Each leaf cell's xschem schematic `xschem/NAME.sch` is its own source. It is drawn as a designer reads it, with wires
between the devices, avdd (or dvdd) at the top and avss (or dvss) at the bottom, signal flow from left to right, matched
devices placed as mirror images, inputs on the left and outputs on the right. Every device carries the reason for its
size as a text beside it. Net labels are used for the supplies, for bias and reference lines that run to several
devices (for example nbias, pcore, ncore, mirror and vcm) and for control lines (pd, pdb, enable, the pump's up and dn
pairs and the force inputs). The standard cells take their supplies from their VDD and VSS attributes, so dvdd and dvss appear only as
ports in the logic cells. Wide cells are drawn in bands (bias has its share and level string below the core, converter
has one comparator above the other), each band with its own rails.

Every connected internal net carries a wire label with its name, so the netlists keep the net names that benches
and notes refer to (for example `xfilter.platep`). The unused Q_N outputs of the sequencer's flops are left open and
get names from xschem.

To change a size, you edit the device's `w`, `l` or `ng` attribute in xschem (or in the `.sch` text) and run
`make netlists`, which writes `build/xschem/NAME.spice` for every schematic in `xschem/`. Nothing generates a
schematic any more.

Two symbol texts need care. The kit's `rppd` symbol cannot evaluate its resistance label from sizes written with unit
suffixes, so each drawn resistor carries a `value` attribute with the resistance that the kit's formula gives for its
`w` and `l`. The attribute is for display only and does not reach the SPICE netlist, so you must update it by hand
when you resize a resistor. The `cap_cmim` symbol evaluates its capacitance label only from plain numbers, so drawn
capacitor sizes are written in metres (`w=36.5e-6`).

## Checking a drawing

Each drawing was compared with the netlist of the leaf description it replaced, as that description stood in commit
790664d. The reference netlist is made with the generator of that commit and the same xschem command as the Makefile,
in a scratch folder outside the repository:

```
mkdir -p /tmp/check/old /tmp/check/new && cd /tmp/check
git -C REPO show 790664d:leaf/pfd.leaf > pfd.leaf
git -C REPO show 790664d:tools/schgen.py > schgen.py
python3 schgen.py pfd.leaf pfd.sch
xschem -n -s -q -x --tcl 'set undo_type memory' \
    --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc -o /tmp/check/old /tmp/check/pfd.sch
```

xschem writes the top level with its `.subckt` and `.ends` lines commented out, so netgen would find no cell. Both
netlists are compared with those two lines uncommented:

```
sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' old/pfd.spice > old/pfd.cir
sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' REPO/build/xschem/pfd.spice > new/pfd.cir
netgen -batch lvs "old/pfd.cir pfd" "new/pfd.cir pfd" \
    $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl pfd.lvs.txt
```

Here REPO is your clone after `make netlists`. netgen checks the device sizes as properties, so a changed `w` or `l`
fails the comparison. It matches ports by name, while the macro's SPICE levels instantiate the leaves by position, so
the `.subckt` line of each pair was also compared. Apart from line order, the drawn netlists are identical to the
generated ones except for the capacitor size format and the sequencer's open Q_N nets. Each drawing was then rendered to PNG (xschem `print svg` in batch
mode, converted with rsvg-convert) and inspected for overlapping devices or texts, loose wire ends and wires across
devices.

## Results

| Cell | Reference | Devices | Nets | Port order | netgen summary |
|---|---|---|---|---|---|
| pfd | 790664d | 4 | 11 | unchanged | Circuits match uniquely. |
| divider | 790664d | 4 | 11 | unchanged | Circuits match uniquely. |
| sequencer | 790664d | 15 | 27 | unchanged | Circuits match uniquely. |
| cmfb | 790664d | 15 | 14 | unchanged | Circuits match uniquely. |
| filter | 790664d | 27 | 19 | unchanged | Circuits match uniquely. |
| stage | resized | 7 | 9 | unchanged | Circuits match uniquely. |
| replica | resized | 16 | 12 | unchanged | Circuits match uniquely. |
| chargepump | resized | 23 | 21 | nbias replaced by nflat | Circuits match uniquely. |
| ota | resized | 11 | 14 | nbias replaced by vcm, nflat | Circuits match uniquely. |
| bias | resized | 53 | 27 | nflat added after pbias | Circuits match uniquely. |
| converter | 790664d | 20 | 16 | unchanged | Circuits match uniquely. |

The device and net counts are those that netgen reports after it merges parallel devices. The cells with a resized
reference were resized after they were drawn and were compared again with the resized descriptions, those of the ring
path for stage and replica and those of the control path (commit fd10be1) for bias, ota and chargepump. Each
description was turned into a reference netlist with the generator of commit 790664d. The port order column says how
the `.subckt` line differs from that of commit 790664d, and in every row the drawn netlist's `.subckt` line is
identical to the reference's. Any later change of a cell's sizes or topology must be made in the drawing itself.

The block benches were run on the drawn schematics (with estimated wire loads) after `make netlists`, as a smoke test
with `signoff sim signoff/azolock.toml BENCH --corner typ_1p20V_25C`. They are not a sign-off. The runs below predate
the resizing of the control path and were not repeated after it.

| Bench | Cells drawn in the run | Result at typ_1p20V_25C |
|---|---|---|
| pfd | pfd | pfd_lead 1002 ps, pfd_lag 1002 ps, pfd_aligned 0 ps |
| divider | divider | divide_ratio 8 |
| sequencer | sequencer | init_cycles 5.996 |
| cmfb | chargepump, filter, cmfb | cmfb_phase_margin 93.6 deg |
