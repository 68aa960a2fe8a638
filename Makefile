# Umbraedge build and tests

RTL_BUILD := build/rtl
CORNER ?= typical
CONFIG := signoff/umbraedge.toml
OFFLINE := offline/umbraedge_offline.toml
BLOCKS := pr_block edge_block bias_block det_block corr_block
CHANNEL := func_typ dir_slow dir_fast mc_dir wake pd_current active_current c20 mark offset_dir
CROSSED := ss_cold_high,ss_hot_low,ff_hot_low,ff_cold_high,ss_cap_bcs,ff_cap_wcs

# ngspice's overrun with XSPICE bridges at maxord=1 lands in unused page space
# when glibc maps blocks of 32 KiB and up on their own (doc/failures.md)
export MALLOC_MMAP_THRESHOLD_ := 32768

.PHONY: all rtl test clean blocks crossed core_block flow seq_tb $(BLOCKS) $(CHANNEL)

all: rtl layout

# Wake-up sequencer for ngspice's d_cosim (Icarus)
rtl: $(RTL_BUILD)/ue_seq.vvp

$(RTL_BUILD)/ue_seq.vvp: rtl/ue_seq.sv rtl/ue_seq_cosim.sv
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -Wall -s ue_seq_cosim -o $@ $^

# Measurement and harness tests
test: rtl
	tclsh tests/all.tcl

# Channel benches and block benches, one corner at a time: make edge_block CORNER=slow
$(CHANNEL): rtl layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

$(BLOCKS): rtl layout
	signoff sim $(OFFLINE) $@ --corner $(CORNER)

blocks: $(BLOCKS)

# Outside CI: every block bench at the crossed corners, and the core's inhibit cases
crossed: rtl layout
	signoff sim $(OFFLINE) $(BLOCKS) --corner $(CROSSED) --out build/signoff/crossed

core_block: rtl layout
	signoff sim $(OFFLINE) core_block --corner $(CORNER) --out build/signoff/core_block

clean:
	rm -rf $(RTL_BUILD) build/test build/layout

# Sequencer's testbench and reset test in Icarus
seq_tb:
	signoff sim $(CONFIG) seq_tb --out build/signoff/seq_tb

# Sequencer through OpenROAD-flow-scripts on ihp-sg13g2, in build/seq_flow
flow:
	tclsh flow/seq_flow.tcl

# Drawn core, from the kit's device generators in Magic, and its picture
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout_picture

layout: build/layout/ue_core.gds

# Magic waits at its prompt after an error in a script, so stdin is closed and
# the GDS itself tells whether the script ran to its end.
build/layout/ue_core.gds: layout/ue_core.tcl cells/ue_ondet.spice cells/ue_offdet.spice cells/ue_corr.spice
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ue_core.tcl < /dev/null
	test -s $@

layout_picture: doc/ue_core_layout.png

doc/ue_core_layout.png: build/layout/ue_core.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py build/layout/ue_core.gds $@

# Datasheet plots, from doc/data and the sequencer's counts. gnuplot (gnuplot-nox)
# is needed here only; neither all nor test uses it.
SWEEP := doc/data/model_sweep_typical
PLOTS := doc/wake_sequence.png doc/corners.png doc/model_sweep_charge.png doc/model_sweep_map.png

.PHONY: datasheet_plots

datasheet_plots: $(PLOTS)

doc/data/wake_sequence.dat: rtl/ue_seq.sv doc/plots/wake_sequence.tcl
	tclsh doc/plots/wake_sequence.tcl rtl/ue_seq.sv $@

doc/wake_sequence.png: doc/data/wake_sequence.dat doc/plots/wake_sequence.gp
	gnuplot -c doc/plots/wake_sequence.gp $< $@

doc/corners.png: doc/data/corners_run_f.dat doc/plots/corners.gp
	gnuplot -c doc/plots/corners.gp $< $@

$(SWEEP)_charge.dat $(SWEEP)_map.dat &: $(SWEEP).csv doc/plots/model_sweep.tcl
	tclsh doc/plots/model_sweep.tcl $< $(SWEEP)_charge.dat $(SWEEP)_map.dat

doc/model_sweep_charge.png: $(SWEEP)_charge.dat doc/plots/model_sweep_charge.gp
	gnuplot -c doc/plots/model_sweep_charge.gp $< $@

doc/model_sweep_map.png: $(SWEEP)_map.dat doc/plots/model_sweep_map.gp
	gnuplot -c doc/plots/model_sweep_map.gp $< $@

# The sweep's table comes from the model's model_sweep run, which is not merged yet
$(SWEEP).csv:
	@echo "$@ is missing: it is the copy of model_sweep's table, with the run named on its first line" >&2
	@exit 1
