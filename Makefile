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

# HALF-STEP RUN
# The bench at half its decision step, beside a run at the full step, for
# example make half-step BENCH=dc4 CORNER=ff_hot.
half-step: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/step/$(BENCH)_$(CORNER)_full
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --at step_scale=0.5 --out build/step/$(BENCH)_$(CORNER)_half
	$(PYTHON) -m measure.dc_error --conversions $(if $(filter dc4,$(BENCH)),4,8) \
	  --waves build/step/$(BENCH)_$(CORNER)_full/spec/$(BENCH)/$(CORNER)/codes.txt \
	  --against build/step/$(BENCH)_$(CORNER)_half/spec/$(BENCH)/$(CORNER)*/codes.txt

# CROSSINGS
# Each block's shortest bench at the corners of benches/crossings.toml, outside CI.
CROSSING_BENCHES := sampler_switch cdac_steps comparator_decision controller_smoke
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
