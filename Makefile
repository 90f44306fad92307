# auric_pump build

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# xschem exits without a netlist when HOME has no .xschem, so give it one of its own
XSCHEM_HOME := $(abspath build/xschem-home)
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'
XSCHEM_LVS := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set lvs_ignore 1; set lvs_netlist 1'

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice) $(CELLS:%=build/netlist/lvs/%.spice)

.PHONY: all netlist clean

all: netlist

netlist: $(NETLISTS)

# simulation netlists keep the wire-load capacitors
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $< >/dev/null
	@test -s $@

# LVS netlists drop every device marked lvs_ignore
build/netlist/lvs/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	$(XSCHEM_LVS) -o $(@D) -N $(@F) $< >/dev/null
	@test -s $@

clean:
	rm -rf build

# layouts: each layout/CELL.py draws build/gds/CELL.gds from the kit's PCells
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
LAYOUTS := $(patsubst layout/%.py,build/gds/%.gds,$(wildcard layout/*.py))
PICTURES := $(patsubst layout/%.py,doc/layout_%.png,$(wildcard layout/*.py))

.PHONY: layout layout-png
layout: $(LAYOUTS)

# the kit's PCell library writes a fixed file name in the temporary folder while it loads,
# so each klayout run gets a folder of its own, or parallel runs delete each other's file
build/gds/%.gds: layout/%.py
	@mkdir -p $(@D) build/tmp/$*
	TMPDIR=$(abspath build/tmp/$*) $(KLAYOUT) -rd output=$@ -r $<
	@test -s $@

# the pump script takes its sizes from the LVS netlist
build/gds/pump.gds: build/netlist/lvs/pump.spice

# pictures of the layouts for the README, committed
layout-png: $(PICTURES)

doc/layout_%.png: build/gds/%.gds tools/layout_png.py
	@mkdir -p build/tmp/png_$*
	TMPDIR=$(abspath build/tmp/png_$*) $(KLAYOUT) -rd gds=$< -rd png=$@ -rd width=900 -r tools/layout_png.py

# counters for d_cosim, through ngspice's Verilator script
COSIM_SOURCES := rtl/swallow_counters.sv rtl/swallow_counters_cosim.sv

.PHONY: cosim
all: cosim
cosim: build/cosim/swallow_counters.so

# vlnggen names its library after the first .v source, so an .sv build comes out as .so and is renamed
build/cosim/swallow_counters.so: $(COSIM_SOURCES)
	rm -rf build/cosim/work && mkdir -p build/cosim/work
	cd build/cosim/work && ngspice vlnggen -- --top-module swallow_counters_cosim $(abspath $(COSIM_SOURCES)) > vlnggen.log 2>&1 || (tail -20 vlnggen.log; false)
	test -s build/cosim/work/.so
	mv build/cosim/work/.so $@

# model testbenches, compiled here to catch errors early (the model bench compiles its own at each corner)
.PHONY: model
all: model
model: build/model/compare_tb.vvp build/model/hop_tb.vvp build/model/relock_tb.vvp

build/model/compare_tb.vvp: bench/model/compare_tb.sv model/compare_model.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

build/model/hop_tb.vvp: bench/model/hop_tb.sv model/synth_loop.sv model/compare_model.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

build/model/relock_tb.vvp: bench/model/relock_tb.sv model/synth_loop.sv model/compare_model.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# what CI runs: the build, the scripts' tests and every sign-off configuration
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

.PHONY: test unit signoff
test: all unit signoff

unit:
	@echo "== tests of the measurement scripts"
	$(PYTHON) -m unittest discover -s tests -v

signoff: all layout
	@echo "== open items (signoff/pending)"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' || true
	@status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; \
	    signoff run $$config -j $(JOBS) || status=1; \
	    echo "== CPU time per bench ($$name)"; \
	    $(PYTHON) tools/bench_times.py build/signoff/$$name || status=1; \
	done; exit $$status

# drawn cells that the macro's configuration simulates from their extracted layouts
CONFIG_LAYOUTS := $(shell sed -n 's|^layout = "\(build/gds/[^"]*\)"|\1|p' signoff/auric_pump.toml)

# main job: the whole path at typical with N = 915
.PHONY: path path-long
path: all $(CONFIG_LAYOUTS)
	signoff sim signoff/auric_pump.toml path_915 --corner typ_1p20V_27C --out build/path

# two whole compare cycles at 860 and 960, typical; the table is committed, failures too
path-long: all $(CONFIG_LAYOUTS)
	-signoff sim signoff/auric_pump.toml path_long_860 path_long_960 --corner typ_1p20V_27C --out build/path-long -j 2
	mkdir -p runs
	$(PYTHON) tools/path_long_table.py build/path-long > runs/path_long.md
	cat runs/path_long.md

# each block's shortest testbench at crossings of the specification's ranges; the table is committed, failures too
# The prescaler runs on its own at both ends of the band, because its 860 MHz row would otherwise
# take the place of the 1000 MHz run
CROSSED_BENCHES := pfd_timing pump_dc pump_start test_mode follower_loop bias_loop
CROSSED_CORNERS = $(shell sed -n 's/^name = "\(.*\)"/\1/p' runs/crossed_corners.toml | paste -sd,)

.PHONY: crossed
crossed: all layout
	-signoff sim runs/crossed_corners.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) --samples 0 --out build/crossed -j $(JOBS)
	-signoff sim runs/crossed_corners.toml prescaler_1g --corner $(CROSSED_CORNERS) --samples 0 --at fck=860meg,1000meg --out build/crossed-prescaler -j $(JOBS)
	$(PYTHON) tools/crossed_table.py build/crossed build/crossed-prescaler > runs/crossed_corners.md
	cat runs/crossed_corners.md

# counters through the kit's OpenROAD flow, with their slack at the slow and fast corners
.PHONY: flow
flow:
	$(PYTHON) flow/counter_flow.py --cores 2

# counters in Icarus: the self-checking testbench and the reset test on the RTL
.PHONY: counter counter-gates
counter:
	$(PYTHON) bench/counter/run.py counter_bench
	$(PYTHON) bench/counter/run.py counter_reset

# the same testbenches on a gate-level netlist mapped to the kit's typical Liberty
LIBERTY_TYP := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
GATES := build/counter/swallow_counters_gates.v

counter-gates: $(GATES)
	$(PYTHON) bench/counter/run.py counter_bench --netlist $(GATES) --work build/counter/gates_bench
	$(PYTHON) bench/counter/run.py counter_reset --netlist $(GATES) --work build/counter/gates_reset

# abc hangs when TMPDIR is long, so it gets /tmp
$(GATES): rtl/swallow_counters.sv
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/counter/gates.log -p "read_slang $<; synth -top swallow_counters -flatten; \
	    dfflibmap -liberty $(LIBERTY_TYP); abc -liberty $(LIBERTY_TYP); opt_clean -purge; \
	    hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; opt_clean; \
	    stat -liberty $(LIBERTY_TYP); write_verilog -noattr -noexpr $@"
	@test -s $@

# the same netlist as a SPICE subcircuit of the kit's cells, for the transistor-level benches
COUNTERS_SPICE := build/counter/counters_gates.spice

all: $(COUNTERS_SPICE)

$(COUNTERS_SPICE): $(GATES) tools/counters_spice.py
	$(PYTHON) tools/counters_spice.py $(GATES) $@

# datasheet: curves from fresh runs, and the results tables from the values of whole signoff runs
VENV := build/venv
SIGNOFF_OUT ?= build/signoff
RUN ?= the last signoff run in build/signoff/auric_pump
DATASHEET_OUT := build/datasheet
TYPICAL := typ_1p20V_27C
ALL_CORNERS := typ_1p20V_27C,slow_1p05V_m40C,slow_1p05V_85C,fast_1p32V_m40C,fast_1p32V_85C

.PHONY: datasheet
datasheet: all layout $(VENV)/ok
	signoff sim signoff/auric_pump.toml prescaler_1g --corner slow_1p05V_m40C --samples 0 --at fck=1000meg --out $(DATASHEET_OUT)/prescaler
	signoff sim signoff/auric_pump.toml pump_dc --corner $(ALL_CORNERS) --samples 0 --out $(DATASHEET_OUT)/pump -j $(JOBS)
	signoff sim signoff/auric_pump.toml follower_loop bias_loop pump_noise model --corner $(TYPICAL) --out $(DATASHEET_OUT)/typical -j $(JOBS)
	$(VENV)/bin/python tools/datasheet_plots.py $(DATASHEET_OUT) doc
	$(PYTHON) tools/datasheet.py $(SIGNOFF_OUT)/auric_pump/spec/values.csv --run "$(RUN)" \
	    $(foreach cell,prescaler pump follower,--cell $(cell)=$(SIGNOFF_OUT)/$(cell)/spec/values.csv) > doc/datasheet.md.new
	mv doc/datasheet.md.new doc/datasheet.md

# matplotlib for the curves, in a virtual environment of its own
$(VENV)/ok:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet matplotlib
	touch $@

# lowest and highest correct carrier of the extracted prescaler at each corner, on nominal devices,
# from a coarse grid and two refinements near each edge; the table is committed, failures too
RANGE := build/range
RANGE_SIM = signoff sim signoff/prescaler.toml prescaler_1g --samples 0 -j 1

.PHONY: prescaler-range
prescaler-range: all layout
	rm -rf $(RANGE)
	mkdir -p $(RANGE) runs
	$(PYTHON) tools/prescaler_range.py grid > $(RANGE)/runs_0.txt
	for pass in 0 1 2; do \
	    if [ $$pass -gt 0 ]; then $(PYTHON) tools/prescaler_range.py refine $(RANGE)/*/ > $(RANGE)/runs_$$pass.txt || exit 1; fi; \
	    awk -v out=$(RANGE)/pass$$pass '{print $$1, $$2, $$3, out "_" NR}' $(RANGE)/runs_$$pass.txt | \
	        xargs -P $(JOBS) -L 1 sh -c '$(RANGE_SIM) --corner $$0 --at fck=$$2 --at tstep=$$1 --out $$3 || true'; \
	done
	$(PYTHON) tools/prescaler_range.py table $(RANGE)/*/ > runs/prescaler_range.md
	cat runs/prescaler_range.md
