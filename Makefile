# crowbar-pad build and checks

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

test: netlists
	python3 -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

clean:
	rm -rf build
