# crowbar-pad build and checks

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
LEAVES := diode_p diode_n trigger clamp
NETLISTS := $(LEAVES:%=build/%.spice)
CONFIG := signoff/crowbar_pad.toml

.PHONY: all netlists test signoff clean

all: netlists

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

# pytest exits 5 when it collects nothing, which counts as a failure
test: netlists
	@python3 -m pytest -v tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no tests"; exit 1; fi; exit $$status

signoff: netlists
	signoff run $(CONFIG)

clean:
	rm -rf build

# design-review runs, each recorded in runs/
.PHONY: review dr1 dr2 dr3 dr4 dr7

review: dr1 dr2 dr3 dr4 dr7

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
