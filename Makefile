CONFIG := signoff/ottaro.toml
LAYOUT_DIR := build/layout
CORNER ?= typ
BENCHES := line code_step tdc detector_offset rx spine spacing model loop ref10 logic jitter
SV := rtl/tdc_decode.sv rtl/loop_filter.sv rtl/lock_detect.sv rtl/trim_solver.sv rtl/sequencer.sv rtl/registers.sv rtl/dll_ctrl.sv

.PHONY: all test test-python test-rtl cosim signoff plots loop-full loop-full-record tdc-fold crossings jitter-plot $(BENCHES)

all: test

# one bench at one corner: make line CORNER=slow
$(BENCHES): $(LAYOUT_DIR)/vernier_ring.spice
	signoff sim $(CONFIG) $@ --corner $(CORNER)

cosim: build/cosim/dll_ctrl.vvp

build/cosim/dll_ctrl.vvp: $(SV) rtl/cosim/dll_ctrl_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

test: test-python test-rtl

test-python:
	python3 -m pytest -q tests

test-rtl: cosim
	python3 tests/run_rtl_tests.py

signoff: layout-gds
	signoff run signoff/ring.toml
	signoff run $(CONFIG)

# the logic through the stock OpenROAD flow, timed at slow and fast; figures as the flow bench prints them
.PHONY: flow
flow:
	python3 scripts/flow.py

# needs the typical line and loop runs: make line loop CORNER=typ
plots:
	python3 -m pip install -q matplotlib
	python3 scripts/plots.py

# phase noise by source from a typ jitter run: make jitter CORNER=typ, then make jitter-plot
JITTER_RUN ?= build/signoff/ottaro
jitter-plot:
	python3 -m pip install -q matplotlib
	python3 scripts/jitter.py --plot $(JITTER_RUN)/spec/jitter/typ/phase_noise.csv doc/plots/phase_noise.png

# whole transistor loop at typ, hours; results go to runs/loop_full
loop-full:
	python3 scripts/loop_full.py

# the record again from the finished run in build/loop_full, whose deck must be unchanged
loop-full-record:
	python3 scripts/loop_full.py --reuse

# the detector across its fold, -300 to -100 ps in 2 ps steps at slow, about 12 CPU minutes; result in runs/tdc_fold.md
tdc-fold: $(LAYOUT_DIR)/vernier_ring.spice
	mkdir -p build
	sed -e 's#benches/tdc.sp#benches/tdc_fold.sp#' -e 's#scripts/tdc_fit.py"#scripts/tdc_fit.py --fold"#' $(CONFIG) > build/tdc_fold.toml
	signoff sim build/tdc_fold.toml tdc --corner slow --out build/tdc-fold

# each block's shortest bench at the crossings of the specification's ranges; results go to runs/crossings.md
CROSSINGS := slow_cold fast_hot_low fast_wcs slow_bcs
CROSSING_BENCHES := line code_step rx detector_offset spine
crossings: $(LAYOUT_DIR)/vernier_ring.spice
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		signoff sim runs/crossings.toml $$bench --corner $$corner --samples 0 --out build/crossings/$$bench-$$corner; \
	done; done

# drawn Vernier ring from source: layout, DRC with the kit's deck, LVS against the ring netlist without its
# wire estimates, and capacitance extraction; everything goes to build/layout
MAGIC_BATCH := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout layout-gds layout-drc layout-lvs layout-pex layout-plot

layout: layout-drc layout-lvs layout-pex

# the configuration reads the drawn ring and its netlist from here, so every bench target builds them first
$(LAYOUT_DIR)/vernier_ring.spice: layout/vernier_ring.tcl circuits/vernier_ring.spice circuits/enable_gen.spice
	$(MAKE) layout-gds

layout-gds:
	mkdir -p $(LAYOUT_DIR)
	RING_OUT=$(LAYOUT_DIR) $(MAGIC_BATCH) layout/vernier_ring.tcl > $(LAYOUT_DIR)/magic.log 2>&1 || (tail -20 $(LAYOUT_DIR)/magic.log; false)
	test -s $(LAYOUT_DIR)/vernier_ring.gds
	grep '^vernier_ring: ' $(LAYOUT_DIR)/magic.log
	sed -e '/^[Cc]/d' circuits/vernier_ring.spice > $(LAYOUT_DIR)/vernier_ring.spice
	{ echo '.subckt enable_driver enablex en enb sample vdd vss'; grep -E '^x(dr|sp)[0-9]+ ' circuits/enable_gen.spice; \
		echo '.ends enable_driver'; } > $(LAYOUT_DIR)/enable_driver.spice
	test $$(grep -c '^x' $(LAYOUT_DIR)/enable_driver.spice) -eq 12

layout-drc: layout-gds
	rm -f $(LAYOUT_DIR)/drc.lyrdb $(LAYOUT_DIR)/drc_maximal.lyrdb
	klayout -b -r $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc -rd input=$(CURDIR)/$(LAYOUT_DIR)/vernier_ring.gds \
		-rd report=$(CURDIR)/$(LAYOUT_DIR)/drc.lyrdb -rd topcell=vernier_ring -rd run_mode=deep -rd threads=1 \
		-rd no_offgrid=true -rd no_angle=true -rd no_pin=true -rd no_forbidden=true > $(LAYOUT_DIR)/drc.log 2>&1
	klayout -b -r $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc \
		-rd input=$(CURDIR)/$(LAYOUT_DIR)/vernier_ring.gds -rd report=$(CURDIR)/$(LAYOUT_DIR)/drc_maximal.lyrdb \
		-rd topcell=vernier_ring -rd run_mode=flat -rd threads=1 > $(LAYOUT_DIR)/drc_maximal.log 2>&1
	test -s $(LAYOUT_DIR)/drc.lyrdb && test -s $(LAYOUT_DIR)/drc_maximal.lyrdb
	@errors=$$(cat $(LAYOUT_DIR)/drc.lyrdb $(LAYOUT_DIR)/drc_maximal.lyrdb | grep -c '<item>'); echo "DRC errors: $$errors"; test $$errors -eq 0

layout-lvs: layout-gds
	rm -f $(LAYOUT_DIR)/vernier_ring_lvs.spice $(LAYOUT_DIR)/vernier_ring_pex.spice $(LAYOUT_DIR)/lvs.out
	RING_OUT=$(LAYOUT_DIR) $(MAGIC_BATCH) layout/extract.tcl > $(LAYOUT_DIR)/extract.log 2>&1
	test -s $(LAYOUT_DIR)/vernier_ring_lvs.spice
	cd $(LAYOUT_DIR) && netgen -batch lvs "vernier_ring_lvs.spice vernier_ring" "vernier_ring.spice vernier_ring" \
		$(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl lvs.out > netgen.log 2>&1
	grep -q 'Circuits match uniquely' $(LAYOUT_DIR)/lvs.out
	@if grep -qi 'do not match\|mismatch\|property errors' $(LAYOUT_DIR)/lvs.out; then \
		grep -i -A12 'property errors\|mismatch\|do not match' $(LAYOUT_DIR)/lvs.out | head -40; false; fi
	@echo "LVS: circuits match"

layout-pex: layout-lvs
	test -s $(LAYOUT_DIR)/vernier_ring_pex.spice
	@awk '/^C/ {value = $$4; sub(/f$$/, "", value); total += value; count++} END {printf "extracted capacitance: %.1f fF in %d capacitors\n", total, count}' $(LAYOUT_DIR)/vernier_ring_pex.spice

# picture of the drawn ring for its notes
layout-plot: layout-gds
	$(PYTHON_EXE) layout/plot.py $(LAYOUT_DIR)/vernier_ring.gds doc/plots/ring_layout.png
