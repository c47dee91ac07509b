# Varith

CELLS := vr_pnp vr_ota vr_dac vr_gain vr_comp vr_bias
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/%.spice)

.PHONY: all netlists test clean

all: netlists

netlists: $(NETLISTS)

# Netlist one leaf cell. xschem can exit 0 without writing, so check the file.
build/%.spice: design/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

test:
	tclsh tests/all.tcl

clean:
	rm -rf build
