PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all rtl rtl-cells rtl-timing test loop divider signoff clean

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
STA ?= sta
STDCELL_LIBERTY ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
MODULATOR = rtl/synchroniser.sv rtl/mash111.sv
LOGIC = $(MODULATOR) rtl/edge_counter.sv rtl/band_search.sv rtl/pump_code.sv rtl/lock_detect.sv \
	rtl/regs.sv rtl/channel_load.sv rtl/sequencer.sv rtl/invar_spur_logic.sv

rtl: build/rtl/loop_cosim.vvp build/rtl/mash111_bench.vvp build/rtl/mash111_long build/rtl/invar_spur_logic.vvp

build/rtl/loop_cosim.vvp: $(MODULATOR) rtl/loop_cosim.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $^

build/rtl/invar_spur_logic.vvp: $(LOGIC)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $^ 2>&1 | tee $@.log; test ! -s $@.log

build/rtl/mash111_bench.vvp: $(MODULATOR) tests/rtl/mash111_bench.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $^

build/rtl/mash111_long: $(MODULATOR) tests/rtl/mash111_long.cpp
	$(VERILATOR) --cc --exe --build -O2 -MAKEFLAGS OPT_FAST=-O2 --public-flat-rw -Wall -Wno-DECLFILENAME \
		--top-module mash111 -Mdir build/rtl/verilator -o mash111_long $^
	cp build/rtl/verilator/mash111_long $@

# one mapping onto the slow standard cells, for the cell count
rtl-cells: build/rtl/mash111_cells.log build/rtl/invar_spur_logic_cells.log

build/rtl/mash111_cells.log: $(MODULATOR)
	mkdir -p $(@D)
	$(YOSYS) -q -l $@ -p "read_slang $^ --top mash111; synth -top mash111 -flatten; \
		dfflibmap -liberty $(STDCELL_LIBERTY); abc -liberty $(STDCELL_LIBERTY) -D 6500; opt_clean; \
		stat -liberty $(STDCELL_LIBERTY); write_verilog -noattr build/rtl/mash111_netlist.v"

# pre-layout slack of the mapped logic on the slow library
rtl-timing: build/rtl/invar_spur_logic_cells.log
	STDCELL_LIBERTY=$(STDCELL_LIBERTY) $(STA) -exit tests/rtl/invar_spur_logic_sta.tcl | tee build/rtl/invar_spur_logic_timing.log

build/rtl/invar_spur_logic_cells.log: $(LOGIC)
	mkdir -p $(@D)
	$(YOSYS) -q -l $@ -p "read_slang $^ --top invar_spur_logic; synth -top invar_spur_logic -flatten; \
		dfflibmap -liberty $(STDCELL_LIBERTY); abc -liberty $(STDCELL_LIBERTY) -D 8000; opt_clean; \
		stat -liberty $(STDCELL_LIBERTY); write_verilog -noattr build/rtl/invar_spur_logic_netlist.v"

.PHONY: tables
tables:
	$(PYTHON) sizing/sweep.py

# the fractional spur at the three corners and over the pump's eight mismatch samples at tt,
# outside CI, one simulation a run and two runs at a time
SPURS_JOBS ?= 2
.PHONY: spurs
spurs:
	mkdir -p build/spurs
	$(SIGNOFF) sim benches/spurs.toml spurs --out build/spurs/signoff -j $(SPURS_JOBS) > build/spurs/run.log 2>&1; \
		status=$$?; cat build/spurs/run.log; exit $$status

# each block's shortest bench at the crossings of the specification's ranges, outside CI,
# one simulation a bench and two benches at a time
CROSSINGS_JOBS ?= 2
.PHONY: crossings
crossings:
	mkdir -p build/crossings
	sha256sum circuits/*.sp > build/crossings/netlists.txt
	BENCH_THREADS=1 $(SIGNOFF) sim benches/crossings.toml divider vco ldo outbuf pump --out build/crossings/signoff -j $(CROSSINGS_JOBS) \
		> build/crossings/run.log 2>&1; \
		status=$$?; cat build/crossings/run.log; exit $$status

# the oscillator fitted at -40, 27 and 125 C at typical process and supply, outside CI, one
# simulation a corner and two corners at a time, then the calibration and ramp on those fits
DRIFT_JOBS ?= 2
DRIFT_FITS = build/drift/signoff/spec/drift
.PHONY: drift
drift:
	mkdir -p build/drift
	sha256sum circuits/*.sp > build/drift/netlists.txt
	BENCH_THREADS=1 $(SIGNOFF) sim benches/drift.toml drift --out build/drift/signoff -j $(DRIFT_JOBS) \
		> build/drift/fit.log 2>&1; \
		status=$$?; cat build/drift/fit.log; exit $$status
	$(PYTHON) benches/drift.py ramp $(DRIFT_FITS)/tt_cold/oscillator_fit.json $(DRIFT_FITS)/tt_hot/oscillator_fit.json \
		--middle $(DRIFT_FITS)/tt_room/oscillator_fit.json > build/drift/result.txt 2>&1; \
		status=$$?; cat build/drift/result.txt; exit $$status

# the logic through the kit's stock OpenROAD flow on two threads, then its power in a locked run
.PHONY: flow
flow:
	$(PYTHON) benches/flow.py
	$(PYTHON) flow/power.py

# the drawn charge pump and the schematic that LVS matches it against, in build/layout
.PHONY: layout
layout:
	$(PYTHON) layout/cpump.py
