PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/sequencer.sv rtl/control.sv

.PHONY: all rtl sizing sim test pytest signoff pending clean

all: rtl

rtl: build/rtl/cosim.vvp

build/rtl/cosim.vvp: $(RTL) rtl/cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(RTL) rtl/cosim.sv

sizing:
	$(PYTHON) sizing/tables.py --out build/sizing

sim: rtl
	signoff sim signoff/slosar.toml adc_sine --corner typ
	@cat build/signoff/slosar.sim.adc_sine/spec/adc_sine/typ/post.log

pytest: rtl sizing
	$(PYTHON) -m pytest -q tests

signoff: rtl
	mkdir -p build
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
		tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -q '^SIGNOFF FAIL' && status=1; \
		tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -q '^SIGNOFF ERROR' && status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build
