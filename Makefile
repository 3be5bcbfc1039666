# MADRA build, simulation and sign-off

PYTHON   ?= python3
CONFIG   := signoff/madra.toml
CORE_CONFIG := signoff/madra_mdac.toml
BIAS_CONFIG := signoff/madra_bias.toml
CORNER   ?= tt
CORES    ?= $(shell nproc)
BUILD    := build
RTL      := rtl/madra_logic.sv
COSIM    := rtl/madra_cosim.sv

.PHONY: all build rtl flow model layout extract layout-plot sim bench unit test signoff plots crossings \
        mismatch-record slow-ramp-record comparator-record d11-kick-plot clean

all: build

build: rtl flow layout extract

# Logic, compiled for Icarus
rtl: $(BUILD)/rtl/madra_cosim.vvp

$(BUILD)/rtl/madra_cosim.vvp: $(wildcard rtl/*.sv)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(wildcard rtl/*.sv)

# Logic through the stock OpenROAD flow. Its routed netlist and parasitics serve the power estimate
# of the conversion bench, and the flow bench reads its reports. Four threads took 6 minutes where
# one took 16, with the same figures.
FLOW_THREADS ?= 4
flow: $(BUILD)/flow/figures.txt

$(BUILD)/flow/figures.txt: rtl/madra_logic.sv $(wildcard flow/*) madra/flow.py
	mkdir -p $(dir $@)
	$(PYTHON) -m madra.flow --threads $(FLOW_THREADS) $(BUILD)/flow > $@.part
	mv $@.part $@
	cat $@

# Real-number model behind the logic, for runs by hand:
# vvp -n build/model/madra_model.vvp +params=FILE +inputs=FILE +out=FILE +avg_log2=8 +noise=1 +seed=1
MODEL_SOURCES := model/madra_model_stage.sv model/madra_model.sv model/madra_model_harness.sv

model: $(BUILD)/model/madra_model.vvp

$(BUILD)/model/madra_model.vvp: $(MODEL_SOURCES) $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Wno-timescale -s madra_model_harness -o $@ $(MODEL_SOURCES) $(RTL)

# Stage core and bias generator drawn in Magic with the kit's device generators
layout: $(BUILD)/layout/madra_mdac.gds $(BUILD)/layout/madra_bias.gds

$(BUILD)/layout/%.gds: layout/%.tcl layout/draw.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/$*.tcl
	test -s $@

# The drawn core extracted by signoff, its parallel fingers merged into one device each for the
# benches (signoff checks this netlist against the schematic before simulating it)
extract: $(BUILD)/extracted/madra_mdac_merged.spice $(BUILD)/extracted/madra_bias.spice

$(BUILD)/extracted/madra_mdac_merged.spice: $(BUILD)/layout/madra_mdac.gds madra/fingers.py
	signoff extract -D core_netlist= $(CORE_CONFIG) madra_mdac
	$(PYTHON) -m madra.fingers $(BUILD)/extracted/madra_mdac.spice $@

# The drawn bias generator extracted by signoff, as the benches simulate it
$(BUILD)/extracted/madra_bias.spice: $(BUILD)/layout/madra_bias.gds
	signoff extract $(BIAS_CONFIG) madra_bias

# Datasheet pictures of the drawn blocks (need the klayout module of PYTHON_EXE)
layout-plot: layout
	$(PYTHON_EXE) -m madra.layout_plot $(BUILD)/layout/madra_mdac.gds doc/plots/madra_mdac_layout.png
	$(PYTHON_EXE) -m madra.layout_plot $(BUILD)/layout/madra_bias.gds doc/plots/madra_bias_layout.png 800x400

# The main job: the whole converter on transistors at one corner, without mismatch samples
SIM := $(BUILD)/sim
sim: build
	signoff sim $(CONFIG) conversion --corner $(CORNER) --samples 0 --out $(SIM)
	cat $(SIM)/spec/conversion/$(CORNER)/codes.csv

# One bench at one corner, for design work: make bench BENCH=settling CORNER=ss_cold
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

# Every configuration, whole: the converter (kind models) and the two drawn blocks (kind analog)
signoff:
	signoff run $(CONFIG)
	signoff run $(CORE_CONFIG)
	signoff run $(BIAS_CONFIG)

test: unit signoff

# Records too long for CI, results in build/records: every bench at the crossings of the
# specification's ranges, and a longer mismatch record at ss_cold (with the comparator's below)
crossings: build
	$(PYTHON) -m madra.records crossings -j $(CORES)

# Calibration on the 10 us supply ramp at ss_cold, with rst_n released at 1 us and cal_start high
# from the start, beside the same on a 1 us ramp: terms and codes in build/records/slow-ramp.md
slow-ramp-record: build
	$(PYTHON) -m madra.records slow-ramp -j 2

mismatch-record: build comparator-record
	$(PYTHON) -m madra.records mismatch -j $(CORES)

# Datasheet plots from the runs of the last whole `signoff run` of the converter (needs matplotlib)
SPEC_RUNS := build/signoff/madra/spec
CORNERS  := tt ss_cold ss_hot ff_hot
plots:
	$(PYTHON) -m madra.plots conversion doc/plots/conversion.png $(foreach c,$(CORNERS),$(c)=$(SPEC_RUNS)/conversion/$(c))
	$(PYTHON) -m madra.plots linearity doc/plots/linearity.png $(foreach c,$(CORNERS),$(c)=$(SPEC_RUNS)/linearity/$(c))
	$(PYTHON) -m madra.plots spectrum doc/plots/spectrum.png ff_hot=$(SPEC_RUNS)/linearity/ff_hot

# Comparator offset record outside CI: twenty mismatch samples of the comparator bench at ss_cold
comparator-record:
	mkdir -p $(BUILD)
	signoff sim -j 1 $(CONFIG) comparator --corner ss_cold --samples 20 --out $(BUILD)/comparator-record \
		> $(BUILD)/comparator-record.txt || (cat $(BUILD)/comparator-record.txt; exit 1)
	cat $(BUILD)/comparator-record.txt

# Stage B's final decision at ss_cold for +0.71 V (needs matplotlib): a conversion run, its deck
# rerun with the comparator nodes saved, and the plot. The waveform stays under build/.
D11_KICK := $(BUILD)/d11-kick
d11-kick-plot:
	signoff sim $(CONFIG) conversion --corner ss_cold --samples 0 --out $(D11_KICK)/run
	$(PYTHON) -m madra.kickplot wave $(D11_KICK)/run/spec/conversion/ss_cold $(D11_KICK)/wave
	$(PYTHON) -m madra.kickplot plot $(D11_KICK)/wave/d11_kick.raw doc/plots/d11_kick_ss_cold.png

clean:
	rm -rf $(BUILD)
