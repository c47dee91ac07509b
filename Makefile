# Varith

CELLS := vr_pnp vr_mux vr_ota vr_dac vr_gain vr_comp vr_bias
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN := vr_pnp vr_mux vr_ota vr_gain vr_dac vr_bias vr_comp
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(DRAWN:%=build/layout/%.gds)

.PHONY: all calibrate netlists layouts pictures crossings defects flow records plots unitspread test check signoff clean

all: calibrate

# Calibrate the whole sensor once at the typical corner
calibrate: netlists layouts
	signoff sim signoff/varith.toml cal --corner tt --samples 0

netlists: $(NETLISTS)

# Netlist one leaf cell. xschem can exit 0 without writing, so check the file.
build/%.spice: design/%.sch design/%.sym
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# Draw one cell with Magic's device generators
layouts: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/drawing.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@test -s $@ || { echo "magic wrote no layout for $*"; exit 1; }

# Run each block's shortest bench at the crossings of the ranges, then the
# decision with the shortest and longest clock pulses, outside CI
CROSSINGS := ss_hot_low,ss_hot_high,ff_hot_low,ff_cold_high,ss_cold_rlow,ff_hot_rhigh
CROSSING_BENCHES := pnp mux ota gain comp dac startup sense recovery decision loop wake powerdown
crossings: netlists layouts build/layout/vr_cal.spice
	@mkdir -p build/crossings
	@status=0; signoff sim signoff/crossings/crossings.toml $(CROSSING_BENCHES) \
	    --corner $(CROSSINGS) --samples 0 -j 4 --out build/crossings/run > build/crossings/summary.log 2>&1 || status=1; \
	signoff sim signoff/crossings/crossings.toml decision --corner $(CROSSINGS) --samples 0 \
	    --at clk_high_us=0.2,1 -j 4 --out build/crossings/pulse > build/crossings/pulse.log 2>&1 || status=1; \
	signoff sim signoff/varith.toml decision --corner tt,ss_cold,ff_hot --samples 0 \
	    --at clk_high_us=0.2,1 -j 4 --out build/crossings/pulse_corners > build/crossings/pulse_corners.log 2>&1 || status=1; \
	cat build/crossings/summary.log build/crossings/pulse.log build/crossings/pulse_corners.log; exit $$status

# Run one single defect at a time in the extracted cells at tt, eight at a time,
# and write the record, outside CI
DEFECTS := build/defects
defects: netlists layouts
	signoff sim signoff/varith.toml sense --corner tt --samples 0 --out $(DEFECTS)/good
	tclsh benches/defects.tcl $(DEFECTS)/good/spec/sense/tt $(DEFECTS)/run doc/defects.md -j 8

# Run the model over corners from the block benches' figures, outside CI
records: netlists layouts
	signoff sim signoff/varith.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/records/model
	tclsh model/records.tcl build/records/model build/records doc/records.md

# Compare 300 mismatch samples of a DAC unit's current, stack against single device, outside CI
UNITSPREAD := build/unitspread
unitspread:
	tclsh benches/unitspread.tcl $(UNITSPREAD)

# Draw the datasheet's curves from the records and the last sign-off run
plots:
	@command -v gnuplot >/dev/null || { echo "plots: gnuplot is not installed (apt-get install gnuplot-nox)"; exit 1; }
	tclsh doc/plots.tcl build/records build/signoff/varith/spec/values.csv

# Route the calibration logic through the stock OpenROAD flow
flow:
	tclsh flow/run.tcl build/flow

# Route the logic and extract its GDS, which holds the kit's cell layouts
FLOW_GDS := build/flow/results/sky130hd/vr_cal/base/6_final.gds
$(FLOW_GDS): rtl/vr_cal.sv $(wildcard flow/*)
	tclsh flow/run.tcl build/flow

build/layout/vr_cal.spice: layout/vr_cal_extract.tcl $(FLOW_GDS)
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@test -s $@ || { echo "magic wrote no netlist for vr_cal"; exit 1; }

# Place the drawn cells and the pnp pair, then render the layout pictures in doc/
build/layout/vr_floorplan.gds: layout/vr_floorplan.tcl $(LAYOUTS)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@test -s $@ || { echo "magic wrote no floorplan"; exit 1; }

pictures: $(LAYOUTS) build/layout/vr_floorplan.gds
	klayout -zz -r doc/pictures.py

# Run the tests beside the layouts, the flow and the sign-off runs, since the
# tests and the flow use one core each
test:
	$(MAKE) -j 3 check signoff

check: netlists
	tclsh tests/all.tcl

# Sign off every configuration, then list what is still open
signoff: netlists layouts build/layout/vr_cal.spice
	@status=0; for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
