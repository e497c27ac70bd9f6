# Azolock

Azolock is a twelve-phase clock generator macro for a processor. A charge-pump PLL on IHP SG13G2 (sg13_lv devices)
multiplies a 100 MHz reference by 8 to 800 MHz and gives twelve phases 30 degrees apart, ph0 first. It locks within
1.5 us of power-down release, so the processor can gate its clock when idle. The control path is fully differential
from the charge pump to the ring's current, so supply noise reaches the loop filter only as common mode.

```
ref ─► clock gate ─► PFD ─up/dn─► charge pump ══fp/fn══► loop filter + CMFB ══fp/fn══► OTA ─ictl─► replica bias ─pctl, nbn─► 6-stage ring ══► 6 converters ─► ph0..ph11
        ▲ pd           ▲                                  ▲ init, force                                                                                 │
        │              └──────────── divide-by-8 ◄───────────────────────────────────────────────────────────────────────────────────────────── ph0 ────┘
sequencer: pd, gated ref ─► init (pre-charge of the filter), rst (PFD and divider)        bias: constant-gm core, vcm and vsw
```

## Results

RESULTS_TABLE

## Running it

You need the machine's own tools on the PATH: ngspice 45, xschem, signoff, GNU make and Python 3, with the IHP SG13G2
kit under `$PDK_ROOT` (default `/opt/pdk`). Python packages come from `requirements.txt` (`make deps`).

| Command | What it does |
|---|---|
| `make deps demo` | Runs the main job: the whole loop as transistors from power-down release at the typical corner, and plots its reference-period frequency to `doc/release_typ.png`. |
| `make deps test` | Netlists every schematic, runs the unit tests, prints the open items, and runs `signoff run` on every configuration in `signoff/`. `.ci/run` calls this. |
| `make netlists` | Generates each leaf's xschem schematic from `leaf/` and netlists it into `build/xschem/`. |

`signoff` is a tool the project needs; it is installed on the machine and is never edited here. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the open list, `signoff/pending`,
which CI prints before each run.

## Layout of the sources

| Path | Contents |
|---|---|
| `leaf/` | One description per leaf cell, from which `tools/schgen.py` writes the xschem schematic |
| `xschem/` | The leaf schematics (generated, committed) |
| `spice/` | The hand-written levels above the leaves: `ring`, `vco`, `core` and `azolock` |
| `bench/` | ngspice testbenches, one per signoff bench, and the macro fixture that the whole-loop benches share |
| `tools/` | The schematic generator, clock measurements and the plot |
| `tests/` | Unit tests of the measurement code, with their inputs in `tests/cases/` |
| `signoff/` | The signoff configuration, the locked limits and the open list |
| `doc/` | Design review, design notes and the failures met on the way |
