PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all rtl rtl-cells test loop divider signoff clean

all: rtl

test: rtl
	$(PYTHON) -m pytest -q tests

loop: rtl
	$(SIGNOFF) sim signoff/invar_spur.toml loop --corner tt
	$(PYTHON) doc/plots/lock.py

# the divider bench has no row of the specification, so signoff run leaves it out
divider:
	for corner in tt ss_hot ff_cold; do $(SIGNOFF) sim signoff/invar_spur.toml divider --corner $$corner || exit 1; done

signoff: rtl
	$(SIGNOFF) run signoff/invar_spur.toml

clean:
	rm -rf build

IVERILOG ?= iverilog
VERILATOR ?= verilator
YOSYS ?= yosys
STDCELL_LIBERTY ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
MODULATOR = rtl/synchroniser.sv rtl/mash111.sv

rtl: build/rtl/loop_cosim.vvp build/rtl/mash111_bench.vvp build/rtl/mash111_long

build/rtl/loop_cosim.vvp: $(MODULATOR) rtl/loop_cosim.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $^

build/rtl/mash111_bench.vvp: $(MODULATOR) tests/rtl/mash111_bench.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $^

build/rtl/mash111_long: $(MODULATOR) tests/rtl/mash111_long.cpp
	$(VERILATOR) --cc --exe --build -O2 -MAKEFLAGS OPT_FAST=-O2 --public-flat-rw -Wall -Wno-DECLFILENAME \
		--top-module mash111 -Mdir build/rtl/verilator -o mash111_long $^
	cp build/rtl/verilator/mash111_long $@

# one mapping onto the slow standard cells, for the cell count
rtl-cells: build/rtl/mash111_cells.log

build/rtl/mash111_cells.log: $(MODULATOR)
	mkdir -p $(@D)
	$(YOSYS) -q -l $@ -p "read_slang $^ --top mash111; synth -top mash111 -flatten; \
		dfflibmap -liberty $(STDCELL_LIBERTY); abc -liberty $(STDCELL_LIBERTY) -D 6500; opt_clean; \
		stat -liberty $(STDCELL_LIBERTY); write_verilog -noattr build/rtl/mash111_netlist.v"

.PHONY: tables
tables:
	$(PYTHON) sizing/sweep.py
