# sar10 build

YOSYS ?= yosys

.PHONY: all clean

all: build/sar_ctrl_gates.spice

# SAR control as XSPICE gates for the converter benches
build/sar_ctrl.json: rtl/sar_ctrl_gates.ys rtl/sar_ctrl.sv
	mkdir -p build
	$(YOSYS) -q -s rtl/sar_ctrl_gates.ys -l build/sar_ctrl_gates.log

build/sar_ctrl_gates.spice: build/sar_ctrl.json sar10/gates.py
	python3 -m sar10.gates $< $@

clean:
	rm -f build/sar_ctrl.json build/sar_ctrl_gates.log build/sar_ctrl_gates.spice

# Comparator layout
# The kit's PCell library writes each module it preprocesses into the temporary folder
# under a fixed name, so two layout builds at once, as in two planted faults, would race
# on that file: each build has its own folder. The GDS is removed first and must be
# written again, so a build that stops early fails.
LAYOUT_TMP = $(CURDIR)/build/tmp
KLAYOUT = TMPDIR=$(LAYOUT_TMP) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout
.PHONY: layout

layout:
	mkdir -p build/gds $(LAYOUT_TMP)
	rm -f build/gds/comparator.gds
	$(KLAYOUT) -zz -r layout/comparator.py
	test -s build/gds/comparator.gds

# Layout picture for the docs, blocks and ports named
.PHONY: layout-plot

layout-plot: layout
	$(KLAYOUT) -zz -r layout/plot.py
	python3 -m sar10.layout_plot

# Tests and sign-off
.PHONY: test signoff check

test: all
	python3 -m pytest -q tests

signoff: all layout
	signoff run signoff/sar10.toml
	signoff run signoff/comparator.toml

check: test signoff

# SAR control testbench and reset test in Icarus
.PHONY: logic

logic:
	bash logic/run.sh

# SAR control through the OpenROAD flow, two cores
.PHONY: flow

flow:
	bash flow/run.sh build/flow

# Model figures at one corner, parameters measured on the blocks
CORNER ?= tt
.PHONY: model

model: all layout
	signoff sim signoff/sar10.toml model --corner $(CORNER)

# Converter runs through signoff sim, two cores at most
CORES ?= 2
OFFSET_SAMPLES ?= 15

.PHONY: convert offset-seeds

# Show each run's steps from its log while signoff sim runs, then print the tables even
# where signoff sim reports a row that is still pending, such as model_agreement. Remove
# the last run first, so that a run that never starts leaves no old log to print; the
# tables fail on a missing or incomplete log.
convert: all layout
	rm -rf build/signoff/sar10.sim.conversions
	python3 -m sar10.runs conversions build/signoff/sar10.sim.conversions --corner tt \
		-- signoff sim signoff/sar10.toml conversions --corner tt -j $(CORES)

offset-seeds: all layout
	rm -rf build/signoff/sar10.sim.offset
	python3 -m sar10.runs offset build/signoff/sar10.sim.offset --samples $(OFFSET_SAMPLES) \
		-- signoff sim signoff/sar10.toml offset --corner tt --samples $(OFFSET_SAMPLES) -j $(CORES)

# Crossings of the ranges, outside CI
.PHONY: crossings

crossings: all layout
	signoff run crossings/crossings.toml -j $(CORES)

# Datasheet plots from the logs of a sign-off run
RUN ?= build/signoff
.PHONY: plots

plots:
	python3 -m sar10.plots $(RUN)
