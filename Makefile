BUILD := build
PYTHON ?= python3
CONFIG := signoff/turnphase.toml

.PHONY: all setup rtl logic flow test main signoff circuits crossings layout merged plots breakdown spread spread-blocks pair-filters comparator-delay records curves exit clock powerup ripple ripple-lead rejection-breakdown placement

all: rtl circuits layout merged

rtl: $(BUILD)/rtl/trim_search.vvp $(BUILD)/rtl/trim_logic.vvp $(BUILD)/rtl/trim_pair.vvp $(BUILD)/rtl/trim_search_tb.vvp

$(BUILD)/rtl/trim_search.vvp: rtl/trim_search.sv rtl/trim_search_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -s trim_search_cosim -o $@ $^

$(BUILD)/rtl/trim_logic.vvp: rtl/trim_search.sv benches/fuse_tester.sv benches/trim_logic_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -s trim_logic_cosim -o $@ $^

$(BUILD)/rtl/trim_pair.vvp: rtl/trim_search.sv benches/fuse_tester.sv benches/trim_pair_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -s trim_pair_cosim -o $@ $^

$(BUILD)/rtl/trim_search_tb.vvp: rtl/trim_search.sv benches/fuse_tester.sv rtl/trim_search_tb.sv
	mkdir -p $(@D)
	iverilog -g2012 -s trim_search_tb -o $@ $^

circuits: circuits/tp_switchtree.spice

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

LAYOUT_CELLS := tp_comparator tp_opamp tp_bias tp_bpf_network tp_trim

layout: $(foreach cell,$(LAYOUT_CELLS),$(BUILD)/layout/$(cell).gds)

$(BUILD)/layout/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p $(@D)
	rm -f $@
	cd $(@D) && $(MAGIC) $(CURDIR)/$< . > $*.log 2>&1
	test -s $@

# the channel's benches simulate each drawn block's extraction with the parallel fingers of a transistor as
# one device, which holds the same widths, junctions and capacitors in a third of the devices
MERGED := $(foreach cell,$(LAYOUT_CELLS),$(BUILD)/merged/$(cell).spice)

merged: $(MERGED)

$(BUILD)/merged/%.spice: $(BUILD)/layout/%.gds circuits/%.spice layout/merge.py
	signoff extract signoff/$*.toml $*
	mkdir -p $(@D)
	$(PYTHON) layout/merge.py $(BUILD)/extracted/$*.spice $@

TRIM_SCHEMATIC := circuits/tp_trim.spice circuits/tp_trimdac.spice circuits/tp_switchtree.spice circuits/tp_levelshift.spice

$(BUILD)/merged/tp_trim.spice: $(BUILD)/layout/tp_trim.gds $(TRIM_SCHEMATIC) layout/merge.py
	signoff extract signoff/tp_trim.toml tp_trim
	mkdir -p $(@D)
	$(PYTHON) layout/merge.py $(BUILD)/extracted/tp_trim.spice $@

LAYOUT_PICTURES := $(foreach cell,$(LAYOUT_CELLS),doc/$(cell)_layout.png)

doc/%_layout.png: doc/plot_layout.py $(BUILD)/layout/%.gds
	$(PYTHON_EXE) $^ $@

circuits/tp_switchtree.spice: circuits/switchtree.py
	$(PYTHON) $<

logic: $(BUILD)/rtl/trim_search_tb.vvp
	vvp -n $<

flow:
	flow/run.sh

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest

test: setup all
	$(PYTHON) -m pytest -q tests

main: setup all
	signoff sim $(CONFIG) main --corner tt

signoff: setup all
	signoff run $(CONFIG)

CROSSING_BENCHES := stability startup jitter stress main trim

crossings: setup all
	signoff sim $(CONFIG) $(CROSSING_BENCHES) --corner fast_hot --at vdd=1.75 --samples 0 --out build/signoff/crossing_fast_low
	signoff sim $(CONFIG) $(CROSSING_BENCHES) --corner slow_cold --at vdd=1.85 --samples 0 --out build/signoff/crossing_slow_high
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner slow_passive_low,fast_passive_high --samples 0 --out build/signoff/crossing_passives
	signoff sim $(CONFIG) phase_equal phase_unequal --corner fast_hot --at vdd=1.75 --out build/signoff/crossing_phase_fast_low
	signoff sim signoff/tp_comparator.toml noise --corner fast_hot --at vdd=1.75 --out build/signoff/crossing_noise_fast_low
	signoff sim signoff/tp_comparator.toml noise --corner slow_cold --at vdd=1.85 --out build/signoff/crossing_noise_slow_high

JOBS ?= 3

TIMING := benches/trim_timing.toml
TIMING_OUT := build/signoff/trim_timing

# the trim mode's exit with the tone off and on at the three corners, and its waveforms in build/exit
exit: setup all
	signoff sim $(TIMING) exit --corner tt,slow_cold,fast_hot -j $(JOBS) --out $(TIMING_OUT)/exit
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) benches/exit.py plot build/exit/exit.png $(foreach corner,tt slow_cold fast_hot,$(TIMING_OUT)/exit/spec/exit/$(corner))

# main at the least trim clock (1 MHz) and with the clock stopped once both searches have ended; main itself
# runs at the most (10 MHz)
clock: setup all
	signoff sim $(TIMING) main_least_clock main_clock_stops --corner tt -j $(JOBS) --out $(TIMING_OUT)/clock

# main from a power-up, start at the least delay the datasheet allows
powerup: setup all
	signoff sim $(TIMING) main_powerup --corner tt --out $(TIMING_OUT)/powerup
CORNER ?= tt
SAMPLE ?= 2
SPREAD_OUT ?= build/signoff/spread

# the breakdown runs samples 1 to SAMPLE (at least 2, as signoff asks), on the seeds of the phase rows' samples,
# on the drawn blocks; SCHEMATIC=1 takes every block's schematic
breakdown: setup all
	signoff sim benches/spread.toml breakdown $(if $(SCHEMATIC),--schematic )--corner $(CORNER) --samples $(if $(filter 1,$(SAMPLE)),2,$(SAMPLE)) -j $(JOBS) --out build/signoff/breakdown_$(CORNER)

# phase_unequal's runs with 1 mV on vcm and 30 mV on vdd at 1 MHz, two ripple phases, tt and slow_cold; the
# lead-in runs begin each step 50 us late, about 5 time constants of the filtered mid-rail, at about 4 times the cost
RIPPLE_OUT ?= build/signoff/ripple

ripple: setup all
	signoff sim benches/ripple.toml ripple -j $(JOBS) --out $(RIPPLE_OUT)

ripple-lead: setup all
	signoff sim benches/ripple.toml ripple_lead -j $(JOBS) --out $(RIPPLE_OUT)_lead

rejection-breakdown: setup all
	signoff sim benches/ripple.toml rejection_breakdown -j $(JOBS) --out build/signoff/rejection_breakdown

spread: setup all
	signoff sim $(CONFIG) phase_equal --corner tt,slow_cold --samples 10 -j $(JOBS) --out $(SPREAD_OUT)
	$(PYTHON) benches/spread.py $(SPREAD_OUT)

# the spread on all drawn blocks, then with each drawn block's schematic in place of its layout, all on the same
# seeds; a changed device list draws other dies from a seed, so each figure stands alone within its sampling error
SPREAD_BLOCKS := tp_opamp tp_bpf_network tp_bias
SPREAD_BLOCKS_CORNERS ?= tt,slow_cold
SPREAD_BLOCKS_OUT ?= build/signoff/spread_blocks
SPREAD_BLOCKS_RUN = signoff sim benches/spread_blocks.toml phase_equal --corner $(SPREAD_BLOCKS_CORNERS) --samples 10 -j $(JOBS)

spread-blocks: setup all
	$(SPREAD_BLOCKS_RUN) --out $(SPREAD_BLOCKS_OUT)/drawn
	for block in $(SPREAD_BLOCKS); do \
		$(SPREAD_BLOCKS_RUN) -D $${block}_layout= -D $${block}_extracted= --out $(SPREAD_BLOCKS_OUT)/$$block || exit 1; \
	done
	$(PYTHON) benches/spread.py $(SPREAD_BLOCKS_OUT)/drawn $(foreach block,$(SPREAD_BLOCKS),$(SPREAD_BLOCKS_OUT)/$(block))

# the filters' share of the pair's error and the currents behind it on sixty dies a corner, whose sigmas
# signoff prints; the schematic comparator's delay on the tone with the mismatch of one group of its devices
# at a time, on forty slow_cold dies
pair-filters: setup all
	signoff sim benches/spread_blocks.toml pair_filters --corner tt,slow_cold --samples 60 -j $(JOBS) --out build/signoff/pair_filters

comparator-delay: setup all
	signoff sim benches/spread_blocks.toml comparator_delay --schematic --corner slow_cold --samples 40 -j $(JOBS) --out build/signoff/comparator_delay

CURVES_CORNERS := tt,slow_cold,fast_hot
CURVES_SAMPLES := 20
CURVES_OUT := build/signoff/curves
CURVES_RUN = signoff sim benches/curves.toml curves --corner $(CURVES_CORNERS) --samples $(CURVES_SAMPLES) -j $(JOBS) --out $(CURVES_OUT)
PHASE_OUT := build/signoff/plots_phase
PHASE_RUN = signoff sim $(CONFIG) phase_equal --corner tt,slow_cold,fast_hot --samples 2 -j $(JOBS) --out $(PHASE_OUT)
RECORDS_OUT ?= build/signoff/records_model
RECORDS_RUN = signoff sim $(CONFIG) model --corner tt,slow_cold,fast_hot -j $(JOBS) --out $(RECORDS_OUT)
YIELD := build/records/yield.json

curves: setup all
	$(CURVES_RUN)
	$(PYTHON) benches/curves.py collect $(CURVES_OUT) build/curves/curves.json $(CURVES_CORNERS) $(CURVES_SAMPLES) "$(CURVES_RUN)"

# the simulations behind the records and plots are made only where they are missing
build/curves/curves.json:
	$(MAKE) curves

$(PHASE_OUT)/spec/table.md:
	$(MAKE) setup all
	$(PHASE_RUN)

$(RECORDS_OUT)/spec/table.md:
	$(MAKE) setup all
	$(RECORDS_RUN)

# the long records use the model only: the noise record on the parameters of a model bench run at each
# locked corner, the trim yield on the code curves
records: $(RECORDS_OUT)/spec/table.md build/curves/curves.json
	$(PYTHON) benches/model.py record $(RECORDS_OUT)
	$(PYTHON) benches/trim_yield.py build/curves/curves.json $(YIELD)

# the pair's phase error per 0.1 % of RC and per kelvin between the two channels, on each model run's filters
placement: $(RECORDS_OUT)/spec/table.md
	$(PYTHON) benches/model.py placement $(RECORDS_OUT)

$(YIELD): build/curves/curves.json benches/trim_yield.py
	$(PYTHON) benches/trim_yield.py build/curves/curves.json $(YIELD)

plots: $(LAYOUT_PICTURES) build/curves/curves.json $(PHASE_OUT)/spec/table.md $(RECORDS_OUT)/spec/table.md $(YIELD)
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py build/curves/curves.json $(PHASE_OUT) "$(PHASE_RUN)" $(RECORDS_OUT) $(YIELD) doc
