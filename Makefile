# kulna-biquad build, benches and tests

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := ota bias clkgen modectl sc_array testmux
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/kulna_biquad.toml
CORNER ?= tt

.PHONY: all netlist test signoff tone sim clean

all: netlist

# NETLISTS
netlist: $(NETLISTS)

# xschem leaves the top cell's .subckt and its continuation lines commented out; restoring them
# lets a deck include the file directly.
# A missing ~/.xschem makes some batch runs exit 1 with no netlist, so it is made first.
build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sym cells/*.sch)
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o build/netlist -N $*.raw.spice $<
	sed -e '/^\*\*\.subckt /{s/^\*\*//;:more' -e 'n;s/^\*+/+/;t more' -e '}' -e 's/^\*\*\.ends/.ends/' build/netlist/$*.raw.spice > $@
	rm -f build/netlist/$*.raw.spice
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; rm -f $@; exit 1; }

# TESTS
test: netlist
	tclsh tests/all.tcl
	signoff run $(CONFIG)

# BENCHES
tone: netlist
	signoff sim $(CONFIG) tone --corner $(CORNER)

sim: netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
