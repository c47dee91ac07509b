# Varith

CELLS := vr_pnp vr_ota vr_dac vr_gain vr_comp vr_bias
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all calibrate netlists test check signoff clean

all: calibrate

# Calibrate the whole sensor once at the typical corner
calibrate: netlists
	signoff sim signoff/varith.toml cal --corner tt --samples 0

netlists: $(NETLISTS)

# Netlist one leaf cell. xschem can exit 0 without writing, so check the file.
build/%.spice: design/%.sch design/%.sym
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

test: check signoff

check: netlists
	tclsh tests/all.tcl

# Sign off every configuration, then list what is still open
signoff: netlists
	@status=0; for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
