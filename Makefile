CONFIG := signoff/baudlinesar.toml
CORNER ?= tt
BENCH ?= dc8
PYTHON ?= python3

.PHONY: all rtl rtl-test layout layout-plot dc8 half-step crossings test pytest signoff clean

all: dc8

rtl: build/rtl/sar_controller.vvp

build/rtl/sar_controller.vvp: rtl/sar_controller_cosim.sv rtl/sar_controller.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

build/rtl/tb_sar_controller.vvp: rtl/tb_sar_controller.sv rtl/sar_controller.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

rtl-test: build/rtl/tb_sar_controller.vvp
	vvp -n $<

# LAYOUT
# The comparator core is drawn by one Magic script into build/layout.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/comparator_core.mag

build/layout/comparator_core.mag: layout/comparator_core.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/comparator_core.tcl > magic.log 2>&1
	@if grep -q "Error parsing" build/layout/magic.log || [ ! -f $@ ]; then \
	  echo "layout: the drawing script failed, see build/layout/magic.log" >&2; rm -f $@; exit 1; fi

# MAIN JOB
dc8: rtl
	signoff sim $(CONFIG) dc8 --corner $(CORNER)

# The layout picture of the documents, written from the drawn core.
layout-plot: layout
	cd build/layout && printf 'load comparator_core\ngds write comparator_core.gds\nquit -noprompt\n' > gds.tcl && \
	  magic -dnull -noconsole -rcfile $(MAGICRC) gds.tcl > gds.log 2>&1
	$(PYTHON_EXE) doc/plots/layout_png.py build/layout/comparator_core.gds doc/comparator_core_layout.png --width 600

# HALF-STEP RUNS
# Every bench and corner of the step records at the deck's step and at half of
# it, three simulations at a time, then the codes of each pair side by side.
# BENCH and CORNER on the command line pick one pair, for example
# make half-step BENCH=dc4 CORNER=ff_hot.
STEP_PAIRS ?= $(if $(filter command line,$(origin BENCH) $(origin CORNER)),$(BENCH)/$(CORNER),dc8/tt dc4/tt dc4/ss_cold dc4/ff_hot)
STEP_JOBS ?= 3
STEP_DIR ?= build/step

half-step: rtl
	mkdir -p $(STEP_DIR)
	@for pair in $(STEP_PAIRS); do echo $${pair%/*} $${pair#*/} 1 full; echo $${pair%/*} $${pair#*/} 0.5 half; done | \
	  xargs -P $(STEP_JOBS) -n 4 sh -c 'rm -rf $(STEP_DIR)/$$0_$$1_$$3; \
	    if [ $$2 = 1 ]; then at=; else at="--at step_scale=$$2"; fi; \
	    /usr/bin/time -f "cpu_s = %U" -o $(STEP_DIR)/$$0_$$1_$$3.time \
	      signoff sim $(CONFIG) $$0 --corner $$1 $$at --out $(STEP_DIR)/$$0_$$1_$$3 > $(STEP_DIR)/$$0_$$1_$$3.log 2>&1; true'
	@for pair in $(STEP_PAIRS); do bench=$${pair%/*}; corner=$${pair#*/}; \
	  for run in full half; do \
	    echo "$$bench $$corner $$run: $$(grep -ho 'code_error_lsb=[0-9.]*\|decision_step_max_ps=[0-9.]*' $(STEP_DIR)/$${bench}_$${corner}_$$run.log | tr '\n' ' ')$$(cat $(STEP_DIR)/$${bench}_$${corner}_$$run.time | tail -n 1)"; \
	  done; \
	  $(PYTHON) -m measure.dc_error --conversions $$(if [ $$bench = dc4 ]; then echo 4; else echo 8; fi) \
	    --waves $(STEP_DIR)/$${bench}_$${corner}_full/spec/$$bench/$$corner/codes.txt \
	    --against $(STEP_DIR)/$${bench}_$${corner}_half/spec/$$bench/$${corner}_step_scale_0.5/codes.txt; \
	done

# CROSSINGS
# Each block's shortest bench at the corners of benches/crossings.toml, outside CI.
CROSSING_BENCHES := sampler_switch cdac_steps cdac_track_gate comparator_decision v2t_bias_startup front_end controller_smoke
CROSSING_CORNERS := ss_cold_nominal_rc ff_hot_low_supply ss_low_rc ff_high_rc
JOBS ?= 4

crossings: rtl
	mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do echo $$bench $$corner; done; done | \
	  xargs -P $(JOBS) -n 2 sh -c 'signoff sim benches/crossings.toml $$0 --corner $$1 --out build/crossings/$$0-$$1 \
	    > build/crossings/$$0-$$1.log 2>&1 || echo "$$0 at $$1 failed, see build/crossings/$$0-$$1.log"'
	@grep -h "^[a-z_0-9]* [a-z_0-9]*: " build/crossings/*.log

# CI
test: rtl rtl-test layout pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending; exit $$status

clean:
	rm -rf build
