# Umbraedge build and tests

RTL_BUILD := build/rtl
CORNER ?= typical
CONFIG := signoff/umbraedge.toml
BLOCKS := pr_block edge_block bias_block det_block corr_block
CHANNEL := func_typ dir_slow dir_fast mc_dir wake pd_current active_current c20 mark

.PHONY: all rtl test clean blocks $(BLOCKS) $(CHANNEL)

all: rtl

# Wake-up sequencer for ngspice's d_cosim (Icarus)
rtl: $(RTL_BUILD)/ue_seq.vvp

$(RTL_BUILD)/ue_seq.vvp: rtl/ue_seq.sv rtl/ue_seq_cosim.sv
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -Wall -s ue_seq_cosim -o $@ $^

# Measurement and harness tests
test: rtl
	tclsh tests/all.tcl

# Block benches and channel benches, one corner at a time: make edge_block CORNER=slow
$(BLOCKS) $(CHANNEL): rtl
	signoff sim $(CONFIG) $@ --corner $(CORNER)

blocks: $(BLOCKS)

clean:
	rm -rf $(RTL_BUILD) build/test
