# Azolock build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON ?= python3

LEAVES := $(sort $(basename $(notdir $(wildcard xschem/*.sch))))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists clean
all: netlists

netlists: $(NETLISTS)

# netlist with the kit's xschemrc; undo in memory so parallel runs don't collide
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	cd build/xschem && xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(CURDIR)/build/xschem $(CURDIR)/$< >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

clean:
	rm -rf build

.PHONY: layout
layout: build/layout/ring.mag build/layout/ring.spice

# draw the ring core; Magic also writes the generated device cells beside it
build/layout/ring.mag: layout/ring.tcl
	@mkdir -p build/layout
	rm -f build/layout/*.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/ring.tcl > magic.log 2>&1
	@test -s $@ || { echo "magic wrote no ring layout, see build/layout/magic.log"; exit 1; }

# schematic for LVS and for --schematic runs: the ring with its leaves as subcircuits
build/layout/ring.spice: spice/ring.spice build/xschem/stage.spice build/xschem/replica.spice build/xschem/converter.spice
	@mkdir -p build/layout
	cp spice/ring.spice $@
	for leaf in stage replica converter; do \
	    sed -n 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/; /^\*/d; /^\.end$$/d; p' build/xschem/$$leaf.spice >> $@; \
	done

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test unit signoff demo deps
deps:
	$(PYTHON) -m pip install -q -r requirements.txt

unit:
	$(PYTHON) -m pytest -v tests

# print the open items, then sign off every configuration whole; the configurations run side by side, each into its
# own log, and all but the macro's at a lower priority (nice), so that they take the cores that the macro's run leaves
# idle while its longest benches finish. The macro's run keeps two more runs going than the machine has cores (signoff's
# -j): signoff starts runs in the order of the specification's rows, and its release runs at slow and fast, the longest
# path, come after 44 others while the release at typical and the three held runs hold four slots for half an hour
# (doc/failures/ci-time.md)
MAIN_CONFIG := signoff/azolock.toml
MAIN_JOBS := $(shell echo $$(( $$(nproc) + 2 )))
signoff: netlists layout
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); rm -f build/logs/$$name.status; \
	    priority=10; jobs=""; if [ $$config = $(MAIN_CONFIG) ]; then priority=0; jobs="-j $(MAIN_JOBS)"; fi; \
	    { nice -n $$priority signoff run $$config $$jobs > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status; } & \
	done; wait; status=0; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); echo "signoff run $$config"; cat build/logs/$$name.log; \
	    code=$$(cat build/logs/$$name.status 2>/dev/null || echo missing); \
	    if [ "$$code" != 0 ]; then echo "signoff run $$config ended with status $$code"; status=1; fi; \
	done; exit $$status

test: netlists layout unit signoff

# whole loop from power-down release at typical, and its frequency plot; the ring is the drawn core, so the layout
# comes first. The release bench's model_agreement row is missed (signoff/pending), and signoff sim then ends with
# status 1: the plot is still made from the transistor run, and the status is printed
demo: netlists layout
	signoff sim signoff/azolock.toml release --corner typ_1p20V_25C; status=$$?; \
	$(PYTHON) tools/measure.py trace build/signoff/azolock.sim.release/spec/release/typ_1p20V_25C/release.txt build/release_typ.csv && \
	$(PYTHON) tools/plot_release.py build/release_typ.csv doc/release_typ.png || exit 1; \
	if [ $$status != 0 ]; then echo "demo: signoff sim ended with status $$status; its lines above name the missed row or the failure"; fi

# place and route the test controller, then time it at slow and fast
.PHONY: flow
flow:
	$(PYTHON) flow/run.py

# each block's shortest bench at every crossing, outside CI
CROSSING_CORNERS := ss_1p32V_0C,ff_1p32V_0C,ff_1p08V_100C,ff_wcs_1p32V_100C,ss_bcs_1p08V_0C,ss_1p08V_100C,tt_1p08V_100C
CROSSING_BENCHES := startup pump init cmfb otatf replica noise phase pfd headroom tuning

.PHONY: crossings
crossings: netlists layout
	@mkdir -p build/crossings
	signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 > build/crossings/run.log 2>&1; \
	    status=$$?; cat build/crossings/run.log; exit $$status

# the whole loop from release on transistors (500 ns with the model beside it, and 1.7 us alone) and the model's lock
# at the two crossings where the ring is slowest for its control current (1.08 V, 100 C), outside CI: about five
# hours of CPU per crossing
HOT_CROSSINGS := ss_1p08V_100C,tt_1p08V_100C

# the end of the datasheet's test procedure on the whole macro at slow: force_lo, a pd cycle, then 1.7 us from release,
# outside CI: about three hours of CPU
.PHONY: forced-lock
forced-lock: netlists layout
	@mkdir -p build/forced
	signoff sim bench/forced.toml forcedrelease --corner slow_1p08V_0C --out build/forced/lock > build/forced/lock.log 2>&1; \
	    status=$$?; cat build/forced/lock.log; exit $$status

.PHONY: crossing-lock
crossing-lock: netlists layout
	@mkdir -p build/crossings
	signoff sim bench/crossings.toml release model longrelease --corner $(HOT_CROSSINGS) --out build/crossings/lock > build/crossings/lock.log 2>&1; \
	    status=$$?; cat build/crossings/lock.log; exit $$status
