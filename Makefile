CONFIG := signoff/baudlinesar.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all rtl rtl-test dc8 test pytest signoff clean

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

# MAIN JOB
dc8: rtl
	signoff sim $(CONFIG) dc8 --corner $(CORNER)

# CI
test: rtl rtl-test pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending; exit $$status

clean:
	rm -rf build
