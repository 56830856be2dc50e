# sar10 build

IVERILOG ?= iverilog

.PHONY: all clean

all: build/sar_ctrl_cosim.vvp

build/sar_ctrl_cosim.vvp: rtl/sar_ctrl_cosim.sv rtl/sar_ctrl.sv
	mkdir -p build
	$(IVERILOG) -g2012 -Wall -s sar_ctrl_cosim -o $@ $^

clean:
	rm -f build/sar_ctrl_cosim.vvp

# Comparator layout
.PHONY: layout

layout:
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/comparator.py

# Tests and sign-off
.PHONY: test signoff check

test: all
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/sar10.toml

check: test signoff
