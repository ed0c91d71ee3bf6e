CONFIG := signoff/ottaro.toml
CORNER ?= typ
BENCHES := line code_step tdc detector_offset rx spine spacing model loop ref10 logic
SV := rtl/tdc_decode.sv rtl/loop_filter.sv rtl/lock_detect.sv rtl/trim_solver.sv rtl/sequencer.sv rtl/registers.sv rtl/dll_ctrl.sv

.PHONY: all test test-python test-rtl cosim signoff plots loop-full tdc-fold crossings $(BENCHES)

all: test

# one bench at one corner: make line CORNER=slow
$(BENCHES):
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

signoff:
	signoff run $(CONFIG)

# needs the typical line and loop runs: make line loop CORNER=typ
plots:
	python3 -m pip install -q matplotlib
	python3 scripts/plots.py

# whole transistor loop at typ, hours; results go to runs/loop_full
loop-full:
	python3 scripts/loop_full.py

# the detector across its fold, -300 to -100 ps in 2 ps steps at slow, about 12 CPU minutes; result in runs/tdc_fold.md
tdc-fold:
	mkdir -p build
	sed -e 's#benches/tdc.sp#benches/tdc_fold.sp#' -e 's#scripts/tdc_fit.py"#scripts/tdc_fit.py --fold"#' $(CONFIG) > build/tdc_fold.toml
	signoff sim build/tdc_fold.toml tdc --corner slow --out build/tdc-fold

# each block's shortest bench at the crossings of the specification's ranges; results go to runs/crossings.md
CROSSINGS := slow_cold fast_hot_low fast_wcs slow_bcs
CROSSING_BENCHES := line code_step rx detector_offset spine
crossings:
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		signoff sim runs/crossings.toml $$bench --corner $$corner --samples 0 --out build/crossings/$$bench-$$corner; \
	done; done
