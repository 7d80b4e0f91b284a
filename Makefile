PYTHON ?= python3
LEAVES := hoats_extractor hoats_offset hoats_feedback hoats_startup hoats_buffer
INTERFACE_LEAVES := hoats_shifter hoats_alive hoats_filter
CELLS := $(LEAVES) $(INTERFACE_LEAVES) hoats
NETLISTS := $(CELLS:%=build/netlist/%.spice)
DRAWN := hoats_extractor hoats_offset hoats_feedback hoats_startup hoats_buffer
LVS_NETLISTS := $(CELLS:%=build/lvs/%.spice)

# xschem leaves the top cell's .subckt lines commented, and some runs fail without a ~/.xschem
XSCHEM = HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile xschem/xschemrc
UNCOMMENT = sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d'

.PHONY: all netlists lvs-netlists layout cosim test signoff check crossings mismatch-300 compare junctions tracking noise-switch noise-terms curve model-sweep model-mismatch-300 wiring psrr-sweep multi-crossings multi-mismatch-300 clean

all: netlists lvs-netlists layout cosim

netlists: $(NETLISTS)

lvs-netlists: $(LVS_NETLISTS)

build/home/.xschem:
	mkdir -p $@ build/netlist build/lvs

# A symbol beside a schematic sets the port order of its .subckt line
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc | build/home/.xschem
	rm -f $@ build/netlist/$*.log
	$(XSCHEM) --tcl 'set undo_type memory' -l build/netlist/$*.log -o build/netlist $<
	$(UNCOMMENT) $@
	grep -q '^\.subckt $* ' $@
	! grep -e 'Symbol not found' -e 'IS MISSING' build/netlist/$*.log $@

build/lvs/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc | build/home/.xschem
	rm -f $@ build/lvs/$*.log
	$(XSCHEM) --tcl 'set undo_type memory; set lvs_netlist 1; set lvs_ignore 1' -l build/lvs/$*.log -o build/lvs $<
	$(UNCOMMENT) $@
	grep -q '^\.subckt $* ' $@
	! grep -e 'Symbol not found' -e 'IS MISSING' build/lvs/$*.log $@

# The channel's netlists descend into every leaf
build/netlist/hoats.spice build/lvs/hoats.spice: $(LEAVES:%=xschem/%.sch) $(LEAVES:%=xschem/%.sym)

# One Magic run draws every cell. save must name the bare cell, so it runs from build/layout.
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_SOURCES := layout/draw.tcl layout/procs.tcl $(DRAWN:%=layout/%.tcl) layout/hoats.tcl layout/views.tcl

layout: build/layout/drawn.stamp

build/layout/drawn.stamp: $(LAYOUT_SOURCES)
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/draw.tcl > magic.log 2>&1
	cd build/layout && $(MAGIC) ../../layout/views.tcl > views.log 2>&1
	for cell in $(DRAWN); do test -s build/layout/$$cell.gds || { echo "no GDS for $$cell, see build/layout/magic.log" >&2; exit 1; }; done
	for view in gds lef; do test -s build/layout/hoats.$$view || { echo "no $$view of hoats, see build/layout/views.log" >&2; exit 1; }; done
	test -s build/layout/hoats_extractor.units || { echo "no unit centres for hoats_extractor, see build/layout/magic.log" >&2; exit 1; }
	touch $@

# The sequencer for ngspice's d_cosim, compiled by Icarus
COSIM := build/cosim/sequencer

cosim: $(COSIM)

$(COSIM): rtl/hoats_sequencer.sv benches/multi/sequencer_cosim.sv
	mkdir -p build/cosim
	iverilog -g2012 -o $@ $^

# The model's gradient test reads the unit centres that make layout writes
test: netlists lvs-netlists layout cosim
	$(PYTHON) -m pytest -q -rP tests

signoff: netlists lvs-netlists layout cosim
	signoff run signoff/hoats_core.toml
	signoff run signoff/hoats.toml
	signoff run signoff/hoats_macro.toml
	signoff run signoff/hoats_multi.toml

check: test signoff

# RECORDS OUTSIDE CI
JOBS ?= 2

crossings: netlists lvs-netlists layout
	$(PYTHON) runs/record.py crossings -j $(JOBS)

mismatch-300: netlists lvs-netlists layout
	$(PYTHON) runs/record.py mismatch -j $(JOBS)

compare: netlists lvs-netlists layout
	$(PYTHON) runs/record.py compare -j $(JOBS)

junctions: netlists lvs-netlists layout
	$(PYTHON) runs/record.py junctions -j $(JOBS)

tracking: netlists lvs-netlists layout
	$(PYTHON) runs/record.py tracking -j $(JOBS)

psrr-sweep: netlists lvs-netlists layout
	$(PYTHON) runs/record.py psrr-sweep -j $(JOBS)

noise-switch: netlists lvs-netlists layout
	$(PYTHON) runs/record.py noise -j $(JOBS)

noise-terms: netlists lvs-netlists layout
	$(PYTHON) runs/record.py noise-terms -j $(JOBS)

model-sweep: netlists lvs-netlists layout
	$(PYTHON) runs/record.py model-sweep -j $(JOBS)

model-mismatch-300: netlists lvs-netlists layout
	$(PYTHON) runs/record.py model-mismatch -j $(JOBS)

wiring: netlists lvs-netlists layout
	$(PYTHON) runs/record.py wiring

multi-crossings: netlists lvs-netlists layout
	$(PYTHON) runs/record_multi.py crossings -j $(JOBS)

multi-mismatch-300: netlists lvs-netlists layout
	$(PYTHON) runs/record_multi.py mismatch -j $(JOBS)

# NOMINAL CURVE
# hoats/nominal_curve.csv is generated here from the whole channel at tt, and committed.
curve: netlists lvs-netlists layout
	signoff sim signoff/hoats.toml curve --corner tt --out build/curve
	$(PYTHON) -m hoats.nominal_curve --install build/curve

clean:
	rm -rf build
