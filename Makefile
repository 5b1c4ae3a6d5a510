# OPHEL build, tests and sign-off

SHELL := /bin/bash
BUILD := build
RTL := rtl/ophel_clock_gate.sv rtl/ophel_dual_edge.sv rtl/ophel_sar.sv
COSIM := $(BUILD)/cosim/ophel_sar.so
LOGIC := $(BUILD)/logic/ophel_sar.v

.PHONY: all netlist cosim logic test rules layout pex plot tt mismatch signoff crossings clean

all: netlist cosim logic layout pex

# Type out the array netlist and check it against the committed copy.
netlist: spice/jsdac.spice
spice/jsdac.spice: spice/jsdac.tcl
	tclsh spice/jsdac.tcl > $@.new && mv $@.new $@

# Build the SAR logic for d_cosim. Its base name comes only from a .v file,
# so the library is renamed, and the port order is checked before use.
cosim: $(COSIM)
$(COSIM): $(RTL) rtl/ophel_sar_cosim.sv
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen -- --top-module ophel_sar_cosim \
	    $(addprefix $(CURDIR)/,$(RTL) rtl/ophel_sar_cosim.sv) > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	grep -q 'VL_DATA(,out_hi,22,0)' $(BUILD)/cosim/_obj_dir/outputs.h
	test "$$(grep -n VL_DATA $(BUILD)/cosim/_obj_dir/outputs.h | cut -d: -f1 | tr '\n' ' ')" = "2 3 "
	grep -q 'VL_DATA(,out_lo,21,0)' $(BUILD)/cosim/_obj_dir/outputs.h
	grep -q 'VL_DATA(8,in_vec,2,0)' $(BUILD)/cosim/_obj_dir/inputs.h
	mv $(BUILD)/cosim/.so $@

# Synthesise the logic at typical Liberty for its power figure.
logic: $(LOGIC)
$(LOGIC): $(RTL) flow/synth.tcl
	mkdir -p $(BUILD)/logic
	OPHEL_NETLIST=$@ yosys -c flow/synth.tcl > $(BUILD)/logic/synth.log 2>&1 \
	    || { tail -20 $(BUILD)/logic/synth.log; exit 1; }

# Plot the drawn array for the documents (doc/jsdac_layout.png).
plot: $(BUILD)/layout/jsdac.gds
	klayout -zz -r layout/plot.py -rd gds=$(BUILD)/layout/jsdac.gds -rd png=doc/jsdac_layout.png

# Extract the drawn array and merge its parallel fingers for the converter's benches.
pex: $(BUILD)/layout/jsdac_pex.spice
$(BUILD)/layout/jsdac_pex.spice: $(BUILD)/layout/jsdac.gds tools/merge_fingers.tcl
	signoff extract signoff/jsdac.toml jsdac > $(BUILD)/layout/extract.log 2>&1 \
	    || { cat $(BUILD)/layout/extract.log; exit 1; }
	tclsh tools/merge_fingers.tcl $(BUILD)/extracted/jsdac.spice > $@.new && mv $@.new $@

test:
	tclsh tests/all.tcl

# Check LU.b and the wide-line spacing rules on one layout (make rules GDS=path).
rules:
	@test -n "$(GDS)" || { echo "usage: make rules GDS=path" >&2; exit 2; }
	mkdir -p $(BUILD)/rules
	klayout -b -r tools/kit_rules.drc -rd input=$(GDS) \
	    -rd report=$(BUILD)/rules/$(basename $(notdir $(GDS))).lyrdb

# Draw the array with the kit's generators.
layout: $(BUILD)/layout/jsdac.gds
$(BUILD)/layout/jsdac.gds: layout/jsdac.tcl spice/jsdac.spice
	mkdir -p $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	    layout/jsdac.tcl < /dev/null > $(BUILD)/layout/magic.log 2>&1 \
	    || { tail -20 $(BUILD)/layout/magic.log; exit 1; }
	test -s $@ || { tail -20 $(BUILD)/layout/magic.log; exit 1; }

# Main job: the eight conversions at the typical corner.
tt: all
	signoff sim signoff/ophel.toml convert --corner tt

# Five fixed-seed mismatch samples of the whole converter at tt, outside CI.
mismatch: all
	signoff sim signoff/ophel.toml convert --corner tt --samples 5
	signoff sim signoff/ophel.toml transitions --corner tt --samples 5

signoff: all
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config || exit 1; \
	done

# Run the block benches once at each crossing corner, outside CI, one run at a time
# (make crossings CROSSING_BENCHES="bias vcm" CROSSING_CORNERS=ss_cold for a part).
# Every run is given --samples 0, so comparator_offset stays at nominal on one core.
CROSSINGS := benches/crossings.toml
CROSSING_CORNERS ?= ff_low_hot ss_passive_best ff_passive_worst
CROSSING_BENCHES ?= $(shell awk '/^\[\[bench\]\]/ {bench = 1; next} \
    bench && /^name/ {gsub(/"/, "", $$3); print $$3; bench = 0}' $(CROSSINGS))

crossings:
	mkdir -p $(BUILD)/crossings
	set -o pipefail; { \
	    for corner in $(CROSSING_CORNERS); do \
	        for bench in $(CROSSING_BENCHES); do \
	            echo "== $$bench at $$corner"; \
	            SECONDS=0; \
	            signoff sim $(CROSSINGS) $$bench --corner $$corner --samples 0 \
	                || failed="$$failed $$bench/$$corner"; \
	            echo "== $$bench at $$corner: $$SECONDS s wall"; \
	        done; \
	    done; \
	    test -z "$$failed" || { echo "missed rows or errors:$$failed"; exit 1; }; \
	} 2>&1 | tee $(BUILD)/crossings/crossings.log

clean:
	rm -rf $(BUILD)
