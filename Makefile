export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
export FLOW_HOME ?= /opt/orfs/flow
export TMPDIR := /tmp

cells := synapse bitline csa bias comparator
netlists := $(cells:%=build/xschem/%.spice)
drawn := csa comparator bias bitline
layouts := $(drawn:%=build/gds/%.gds)

.PHONY: all netlists layouts column pictures plots logic routed flow demo check test signoff crossings mismatch split model-records clean

configs := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: netlists layouts logic routed column

netlists: $(netlists)

# xschem comments out the top cell's .subckt, so it is put back for plain ngspice runs
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc --tcl 'set undo_type memory' -n -s -q -x -o $(@D) -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(@D)/$*.raw.spice > $@
	rm -f $(@D)/$*.raw.spice

layouts: $(layouts)

# Magic exits 0 after a Tcl error in batch, and each script deletes its GDS
# before drawing, so a missing GDS is the failure
build/gds/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc $< < /dev/null > build/gds/$*.log 2>&1
	@test -f $@ || { cat build/gds/$*.log; echo "layout/$*.tcl wrote no GDS" >&2; exit 1; }

# the column from the block layouts, and its schematic for LVS: the leaf netlists and
# the routed logic under netlist/column.spice, whose include of the logic is dropped
column: build/gds/column.gds build/lvs/column.spice

build/gds/column.gds: layout/column.tcl layout/draw.tcl $(layouts) build/gds/column_control.gds
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc $< < /dev/null > build/gds/column.log 2>&1
	@test -f $@ || { cat build/gds/column.log; echo "layout/column.tcl wrote no GDS" >&2; exit 1; }

build/lvs/column.spice: netlist/column.spice $(netlists) build/logic/column_control_routed.spice
	@mkdir -p $(@D)
	{ sed '/^\.include/d' netlist/column.spice; \
	  cat $(filter-out build/xschem/synapse.spice,$(netlists)) build/logic/column_control_routed.spice; } > $@

# pictures of the layouts for the documents, drawn by KLayout, whose scripts are Python
picture_size_csa := 640 500
picture_size_comparator := 200 940
picture_size_bias := 500 500
picture_size_bitline := 110 1200
picture_size_column := 300 1150

pictures: $(drawn:%=doc/%_layout.png) doc/column_layout.png

doc/%_layout.png: build/gds/%.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@ $(picture_size_$*)

build/logic/column_control.json build/logic/column_control.v &: rtl/column_control.sv scripts/synth.tcl
	@mkdir -p $(@D)
	yosys -q -l build/logic/synth.log -c scripts/synth.tcl

build/logic/column_control.spice: build/logic/column_control.json scripts/write_spice.tcl
	tclsh scripts/write_spice.tcl $< $@

logic: build/logic/column_control.spice

flow_results := build/flow/results/sky130hd/column_control/base
routed_ports := phi_rst phi_int phi_dec range_wide rst_n dec rst hold wide drive clk act act_valid VDD VSS

$(flow_results)/6_final.odb $(flow_results)/6_final.gds &: build/logic/column_control.v flow/config.mk flow/column_control.sdc flow/column_control.tcl
	tclsh flow/column_control.tcl

# the routed layout with its pins drawn on their metal, as signoff checks it
build/gds/column_control.gds: $(flow_results)/6_final.gds scripts/pin_metal.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) scripts/pin_metal.py $< $@ $(routed_ports)

# every routed instance, with the tap and fill cells that 6_final.v leaves out
build/logic/column_control_routed.v: $(flow_results)/6_final.odb scripts/routed_instances.tcl
	ROUTED_DATABASE=$< ROUTED_VERILOG=$@ openroad -no_splash -exit -threads 1 scripts/routed_instances.tcl > build/logic/routed_instances.log 2>&1

build/logic/column_control_routed.json: build/logic/column_control_routed.v scripts/read_routed.tcl
	yosys -q -l build/logic/read_routed.log -c scripts/read_routed.tcl

build/logic/column_control_routed.spice: build/logic/column_control_routed.json scripts/write_spice.tcl
	tclsh scripts/write_spice.tcl $< $@

routed: build/gds/column_control.gds build/logic/column_control_routed.spice

# the stock OpenROAD flow's figures, which the bench flow of signoff prints too
flow: $(flow_results)/6_final.odb
	tclsh flow/figures.tcl

test:
	tclsh tests/all.tcl

# every configuration is run, and the pending list is printed whatever the verdict
signoff: all
	@status=0; for config in $(configs); do signoff run $$config || status=$$?; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

check: test signoff

demo: all
	signoff sim signoff/assaycolumn.toml fine --corner tt
	@awk '/^record/ { printf "count %d  out %.4f V  threshold %+.1f counts  act %d  act_valid %d\n", $$2, $$4, $$3, ($$5 > 0.9), ($$6 > 0.9) }' \
		build/signoff/assaycolumn.sim.fine/spec/fine/tt/run.log

# outside CI: the shortest benches at the crossings of the ranges, and the main
# figure from 200 fixed seeds at the worst corner
crossing_corners := ss_lowvdd_cold,ss_highvdd_cold,ss_passives_low,ff_passives_high,ff_hot_lowvdd
crossing_benches := synapse_switches csa_switches stability startup comparator fine pedestal history noise

crossings: all
	signoff sim crossings/crossings.toml $(crossing_benches) --corner $(crossing_corners) --samples 0 --out build/signoff/crossings

mismatch: all
	signoff sim signoff/assaycolumn.toml threshold --corner ff_hot --samples 200 --out build/signoff/mismatch

# outside CI: the threshold error split by source, from the threshold search's own
# figures with 8 seeds and the csa's offset in reset with 20 seeds, at ff_hot
split: all
	signoff sim signoff/assaycolumn.toml threshold --corner ff_hot --samples 8 --out build/signoff/split_threshold
	signoff sim studies/split.toml csa_offset --corner ff_hot --samples 20 --schematic --out build/signoff/split_csa

# outside CI: the datasheet's curves, from the fine, wide, stability and noise
# benches at the four corners and the record of make mismatch
plots: all
	@command -v gnuplot >/dev/null || { echo "make plots needs gnuplot, which CI does not install (apt-get install gnuplot)" >&2; exit 1; }
	for bench in fine wide stability noise; do signoff sim signoff/assaycolumn.toml $$bench || exit 1; done
	tclsh scripts/plots.tcl

# outside CI: the model's fine output for every pattern of the input and weight
# bits against the ideal line, with the model's nominal parameters
model-records:
	@mkdir -p build/model
	tclsh bench/model_records.tcl > build/model/records.log
	@cat build/model/records.log

clean:
	rm -rf build
