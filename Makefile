# crowbar-pad build and checks

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
LEAVES := diode_p diode_n trigger clamp
CORE := build/layout/crowbar_pad_core.gds
NETLISTS := $(LEAVES:%=build/%.spice)
CONFIG := signoff/crowbar_pad.toml
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

.PHONY: all netlists layout extracted test signoff clean

all: netlists layout extracted

netlists: $(NETLISTS)

# Netlist each leaf as a subcircuit. xschem runs one at a time with its undo
# kept in memory, because parallel starts can exit without a netlist.
build/%.spice: xschem/%.sch | build
	@echo "netlisting $*"
	@mkdir -p $(HOME)/.xschem
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build -N $*.spice $< >build/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; cat build/$*.xschem.log; exit 1; }

build:
	@mkdir -p build

# Draw each leaf cell. Each script writes build/layout/CELL.mag and CELL.gds.
build/layout/%.gds: layout/%.tcl | build
	@mkdir -p build/layout
	@echo "drawing $*"
	@$(MAGIC) $< </dev/null >build/layout/$*.log 2>&1 || { cat build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "Magic wrote no GDS for $*"; cat build/layout/$*.log; exit 1; }

# Magic leaves the rhigh's marker layers out, so add them.
build/layout/trigger.gds: layout/trigger.tcl layout/shapes.tcl layout/gds_fix.py | build
	@mkdir -p build/layout
	@echo "drawing trigger"
	@$(MAGIC) $< </dev/null >build/layout/trigger.log 2>&1 || { cat build/layout/trigger.log; exit 1; }
	@python3 layout/gds_fix.py $@ $@

# the diode scripts read their sizes from the schematics
build/layout/diode_p.gds: xschem/diode_p.sch
build/layout/diode_n.gds: xschem/diode_n.sch

# Draw the core from the leaf cells, then add the marker layers that Magic
# leaves out of the rhigh.
$(CORE): layout/crowbar_pad_core.tcl layout/shapes.tcl layout/gds_fix.py $(LEAVES:%=build/layout/%.gds)
	@echo "drawing crowbar_pad_core"
	@$(MAGIC) $< </dev/null >build/layout/crowbar_pad_core.log 2>&1 || { cat build/layout/crowbar_pad_core.log; exit 1; }
	@python3 layout/gds_fix.py build/layout/crowbar_pad_core.raw.gds $@

layout: $(CORE)

# Magic's extraction of the core with its parallel fingers merged, which the
# locked rows simulate, since one PSP instance a finger is too slow for the
# stress runs.
MERGED := build/merged/crowbar_pad_core.spice

$(MERGED): $(CORE) crowbar_pad/merge_fingers.py netlists
	@mkdir -p build/merged
	@signoff extract signoff/crowbar_pad_core.toml crowbar_pad_core
	@python3 -m crowbar_pad.merge_fingers build/extracted/crowbar_pad_core.spice $@

extracted: $(MERGED)

# layout picture for the documents
doc/layout.png: $(CORE) layout/plot.py
	python3 layout/plot.py $(CORE) $@

# pytest exits 5 when it collects nothing, which counts as a failure
test: netlists layout extracted
	@python3 -m pytest -v tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no tests"; exit 1; fi; exit $$status

signoff: netlists layout extracted
	signoff run signoff/crowbar_pad_core.toml
	signoff run $(CONFIG)

clean:
	rm -rf build

# design-review runs, each recorded in runs/
.PHONY: review dr1 dr2 dr3 dr4 dr7 l2 bound crossings

review: dr1 dr2 dr3 dr4 dr7 l2

dr1: netlists
	signoff sim $(CONFIG) dr1_diode_rc --corner ss_hot | tee runs/dr1_diode_rc.txt

dr2: netlists
	signoff sim $(CONFIG) dr2_diode_channel --corner ff_hot | tee runs/dr2_diode_channel.txt

dr3: netlists
	signoff sim $(CONFIG) dr3_known_cap --corner tt | tee runs/dr3_known_cap.txt

dr4: netlists
	signoff sim $(CONFIG) dr4_trigger_cold --corner ss_cold | tee runs/dr4_trigger_cold.txt

dr7: netlists
	signoff sim $(CONFIG) dr7_swing_linear --corner ff_hot | tee runs/dr7_swing_linear.txt

# Dp1's capacitance in the leaf schematic and in the extracted core
l2: extracted
	signoff sim $(CONFIG) l2_dp1_cap --corner tt | tee runs/l2_dp1_cap.txt

# lowest pad voltage at 1 A of any three-diode string inside the pad capacitance limit
bound: netlists
	signoff sim $(CONFIG) string_bound --corner ss_hot | tee runs/string_bound.txt
	grep -E '^(case|best)' build/signoff/crowbar_pad.sim.string_bound/spec/string_bound/ss_hot/run.log | tee -a runs/string_bound.txt

# each block's shortest bench at the crossings of the specification's ranges
CROSSING_CORNERS := ss_cold ff_hot_low ff_passives_wcs ss_passives_bcs
CROSSING_BENCHES := rf dr2_diode_channel dr4_trigger_cold powerup standby clamp_release

crossings: netlists extracted
	@echo "Each block's shortest bench at the crossings of the specification's ranges, on the extracted core. Every row whose bench ran is judged at each crossing, including rows whose limit belongs to one corner alone (standby_typical holds at tt)." >runs/crossings.txt
	@for corner in $(CROSSING_CORNERS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    echo "running $$bench at $$corner"; \
	    signoff sim benches/crossings.toml $$bench --corner $$corner \
	      --out build/crossings/$$bench.$$corner >>runs/crossings.txt 2>&1 \
	      || echo "$$bench at $$corner: signoff sim exited with $$?" >>runs/crossings.txt; \
	  done; \
	done
	@cat runs/crossings.txt
