PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_CONFIG := signoff/slosar.toml
# Block configurations run beside the converter's at low priority, so that they take the
# cores that its last whole-converter run leaves idle.
BLOCK_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))
RTL := rtl/sequencer.sv rtl/control.sv
LAYOUTS := detector bias

.PHONY: all rtl layout layout_plot rules sizing sim model test pytest signoff pending clean blocks crossings converter_crossings model_blocks ramp_state plots flow power

all: rtl

rtl: build/rtl/cosim.vvp

build/rtl/cosim.vvp: $(RTL) rtl/cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(RTL) rtl/cosim.sv

layout: build/layout/detector.gds

# one run draws every cell
build/layout/detector.gds: layout/core.py $(addprefix circuits/,$(addsuffix .sp,$(LAYOUTS)))
	$(PYTHON) layout/core.py

# the project's own measure of two kit rules that the kit's deck checks loosely
rules: layout
	@for cell in $(LAYOUTS); do $(PYTHON) layout/rules.py build/layout/$$cell.gds $$cell || exit 1; done

layout_plot: layout
	$(PYTHON_EXE) doc/layout_plot.py

sizing:
	$(PYTHON) sizing/tables.py --out build/sizing

sim: rtl
	signoff sim signoff/slosar.toml adc_sine --corner typ

# the real-number model with ideal parameters, not measured ones
model:
	$(PYTHON) model/run.py --out build/model --ideal

pytest: rtl sizing
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	mkdir -p build
	@for config in $(BLOCK_CONFIGS); do \
		nice -n 10 signoff run $$config > build/signoff-$$(basename $$config .toml).log 2>&1 & \
	done; \
	signoff run $(MAIN_CONFIG) | tee build/signoff-$$(basename $(MAIN_CONFIG) .toml).log; \
	wait; \
	status=0; for config in $(CONFIGS); do \
		log=build/signoff-$$(basename $$config .toml).log; \
		[ $$config = $(MAIN_CONFIG) ] || cat $$log; \
		tail -n 1 $$log | grep -q '^SIGNOFF' || status=1; \
		tail -n 1 $$log | grep -q -E '^SIGNOFF (FAIL|ERROR)' && status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: pytest rules signoff pending

clean:
	rm -rf build

# block benches of the design, at one corner, outside sign-off
BLOCK_BENCHES := comparator_block comparator_noise detector_noise precharge_block dac_steps sampled_droop sampler_track dac_rail
CORNER ?= typ

blocks:
	for bench in $(BLOCK_BENCHES); do signoff sim benches/blocks.toml $$bench --corner $(CORNER) || exit 1; done

# the blocks' shortest benches at the crossings of process, supply, temperature and passives, outside sign-off
CROSSING_BENCHES := startup bias_loop comparator_block precharge_block precharge_step dac_steps sampled_droop sampler_track
CROSSINGS := ss_high_cold,ff_low_hot,ss_fast_passives,ff_slow_passives

crossings:
	@status=0; for bench in $(CROSSING_BENCHES); do signoff sim benches/blocks.toml $$bench --corner $(CROSSINGS) --samples 0 || status=1; done; exit $$status

# the converter's DC levels at the crossings of supply and temperature against each process, outside sign-off
CONVERTER_CROSSINGS := ss_high_cold,ss_low_hot,ss_high_hot,ff_low_hot,ff_high_cold,ff_low_cold

converter_crossings: rtl layout
	signoff sim benches/converter_crossings.toml adc_dc --corner $(CONVERTER_CROSSINGS) --samples 0 --out build/runs/converter_crossings

# the model's block runs at one corner, outside sign-off, parameters.txt and transistor_charge.txt in the run folder
model_blocks: layout
	signoff sim benches/model_blocks.toml model_blocks --corner $(CORNER) --out build/runs/model_blocks_$(CORNER)

# the converter's bus and waiting plates from the supply ramp through the first two pre-charges
ramp_state: rtl layout
	signoff sim benches/ramp_state.toml ramp_state --corner $(CORNER) --samples 0 --out build/runs/ramp_state_$(CORNER)

# the controller through the stock OpenROAD flow into build/flow, with its route and slack figures
flow:
	$(PYTHON) flow/bench.py

# analog and logic power at typical, through signoff for the kit's models and the drawn cells
power: rtl layout
	signoff sim $(MAIN_CONFIG) power --corner typ --out build/runs/power

# the datasheet plots: the model and a pre-charge waveform at typ, the whole-converter
# records of the last signoff run if there is one, and the drawn cells
PLOT_RIPPLE := build/runs/plots_ripple/spec/precharge_ripple/typ_fripple_134200.0_vdd_1.08

plots: rtl layout
	signoff sim $(MAIN_CONFIG) model --corner typ --samples 0 --out build/runs/plots_model
	signoff sim $(MAIN_CONFIG) precharge_ripple --corner typ --out build/runs/plots_ripple
	$(PYTHON) doc/plots.py --model build/runs/plots_model/spec/model/typ --ripple $(PLOT_RIPPLE) \
		$(if $(wildcard build/signoff/slosar/spec/adc_sine/typ/logic.txt),--signoff build/signoff/slosar)
	$(PYTHON_EXE) doc/layout_plot.py
