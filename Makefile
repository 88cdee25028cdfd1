# Demflux build, tests and sign-off

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
OSDI := build/osdi/amr_bridge.osdi
# Every block with a layout script, each signed off in signoff/NAME.toml
DRAWN := $(filter-out demflux,$(basename $(notdir $(wildcard layout/*.tcl))))
GDS := $(DRAWN:%=build/layout/%.gds)
MAGIC := magic -dnull -noconsole -rcfile $$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all osdi model cosim flow flow_picture layout extract pictures kit typical test signoff crossings records datasheet check clean

all: osdi model layout

# Bridge model
osdi: $(OSDI)

$(OSDI): models/amr_bridge.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# Behavioural model of the whole channel
MODEL := build/model/demflux.vvp

model: $(MODEL)

$(MODEL): $(wildcard model/*.sv model/*.svh)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -I model -s demflux_tb -o $@ $(filter %.sv,$^)

# Flip sequencer for d_cosim in the transistor benches
COSIM := build/cosim/flip_seq_cosim.vvp

cosim: $(COSIM)

$(COSIM): rtl/flip_seq.sv rtl/flip_seq_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s flip_seq_cosim -o $@ $^

# Flip sequencer through the stock OpenROAD flow, and its picture (committed)
flow:
	tclsh scripts/flip_seq_flow.tcl

flow_picture:
	klayout -zz -r scripts/flip_seq_plot.py

# Drawn core
layout: $(GDS)

build/layout/%.gds: layout/%.tcl
	$(MAGIC) $< < /dev/null

# The loop filter places the op-amp cell drawn with the bridge amplifier
build/layout/loop_filter.gds: build/layout/bridge_amp.gds

# Shared drawing helpers, and the row helpers of the blocks drawn in rows
build/layout/bridge_amp.gds build/layout/bias.gds build/layout/clockgen.gds: layout/common/shapes.tcl
build/layout/bias.gds build/layout/clockgen.gds: layout/common/rows.tcl

# Extracted core for the whole-channel benches, from each drawn block's own configuration,
# with each group of fingers merged into one device and named after its schematic device.
# A configuration that simulates its own merged netlist names a file that this step writes,
# so the extraction reads a copy without that key.
extract: layout
	@mkdir -p build/extracted
	@for cell in $(DRAWN); do \
	    sed '/^extracted = /d' signoff/$$cell.toml > build/extracted/$$cell.toml || exit 1; \
	    signoff extract build/extracted/$$cell.toml $$cell || exit 1; \
	    tclsh scripts/merge_fingers.tcl build/extracted/$$cell.spice build/extracted/$$cell.merged.spice ip/$$cell.spice || exit 1; \
	done

# Layout pictures for the datasheet (committed)
pictures: layout
	@for cell in $(DRAWN); do klayout -zz -r layout/plot.py -rd cell=$$cell || exit 1; done

# Kit and simulator present
kit:
	@test -n "$$PDK_ROOT" || { echo "error: PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2" >&2; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models" || { echo "error: no ihp-sg13g2 kit under PDK_ROOT=$$PDK_ROOT" >&2; exit 1; }
	@command -v ngspice >/dev/null || { echo "error: ngspice is not on PATH" >&2; exit 1; }
	@command -v openvaf >/dev/null || { echo "error: openvaf is not on PATH" >&2; exit 1; }
	@command -v signoff >/dev/null || { echo "error: signoff is not on PATH" >&2; exit 1; }
	@command -v magic >/dev/null || { echo "error: magic is not on PATH" >&2; exit 1; }
	@command -v iverilog >/dev/null && command -v vvp >/dev/null || { echo "error: Icarus Verilog (iverilog, vvp) is not on PATH" >&2; exit 1; }
	@command -v openroad >/dev/null && command -v yosys >/dev/null && command -v klayout >/dev/null || { echo "error: openroad, yosys and klayout must be on PATH for the sequencer's flow" >&2; exit 1; }
	@test -f "$$FLOW_HOME/Makefile" || { echo "error: FLOW_HOME=$$FLOW_HOME does not hold the OpenROAD flow scripts" >&2; exit 1; }

# Whole circuit at the typical corner
typical: kit osdi cosim extract
	signoff sim signoff/demflux.toml loop_dc --corner tt

# Project tests; the latch-up deck's runs read every drawn block
test: kit osdi cosim layout
	tclsh tests/all.tcl

# Every configuration, whole; the three run side by side and each prints its log when done
signoff: kit osdi model cosim extract
	@$(MAKE) --no-print-directory -j 3 --output-sync=target $(CONFIGS:signoff/%.toml=signoff-%)

# The whole channel takes every core: the drawn blocks' runs beside it end within its first
# few minutes (about two in the clean-clone run of 4ce4eea), and with two cores held back for
# them the channel's remaining 75 minutes ran on six of eight.
CORES := $(shell nproc)

signoff-demflux:
	@echo "== signoff run signoff/demflux.toml"
	@signoff run -j $(CORES) signoff/demflux.toml

signoff-%:
	@echo "== signoff run signoff/$*.toml"
	@signoff run signoff/$*.toml

# One-off runs at the crossings of the ranges, outside CI
CROSSINGS := ss_hot_low,ff_hot_low,ff_cold_high,ss_bcs,ff_wcs
crossings: kit osdi cosim extract
	signoff sim doc/crossings/crossings.toml noc chopper_ron opamp_ol bridge_amp_ac driver startup loop_dc loop_ac flip overrange static_field ovr \
	    --corner $(CROSSINGS) --samples 0 --out build/crossings

# Long records on the model at each corner, outside CI, written to doc/records
records: kit osdi model extract
	signoff sim signoff/demflux.toml model --corner tt,ss_cold,ff_hot --out build/records/sim
	tclsh scripts/records.tcl build/records/sim/spec build/records doc/records

# Datasheet figures from one-off runs at tt and the long records
datasheet: kit osdi model extract
	signoff sim signoff/demflux.toml loop_dc loop_ac noise_density flip --corner tt --samples 0 --out build/datasheet
	tclsh scripts/datasheet_plots.tcl build/datasheet/spec build/records/tt doc/images

check: test signoff

clean:
	rm -rf build
