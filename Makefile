# ============================================================================
# Makefile : build and sign-off targets of nyapeakslope
# ============================================================================
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
# crossings.toml only adds the crossing corners for make crossings
CONFIGS         := $(filter-out %.limits.toml signoff/crossings.toml,$(SIGNOFF_CONFIGS))

# a Python with the klayout module, as on this machine
PYTHON_EXE ?= python3

XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS  := $(patsubst %,build/xschem/%.spice,$(LEAVES))
OPENED    := build/bench/peak_hold_open.spice build/bench/ramp_open.spice

.PHONY: all leaves layout reach picture rtl test signoff pending channel spread split crossings clean

all: leaves layout rtl

# ----------------------------------------------------------------------------
# leaf schematics
# ----------------------------------------------------------------------------
# xschem needs a writable HOME with a .xschem folder, and parallel runs need
# the undo buffer in memory.
leaves: $(NETLISTS) $(OPENED)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/xschem_home/.xschem
	HOME=$(CURDIR)/build/xschem_home xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	    -o build/xschem --tcl "set top_is_subckt 1; set undo_type memory" $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

# loops that close inside a cell, opened for the Tian probe
build/bench/peak_hold_open.spice: build/xschem/peak_hold.spice scripts/open_loop.py
	@mkdir -p build/bench
	python3 scripts/open_loop.py $< peak_hold XM6 2 $@

build/bench/ramp_open.spice: build/xschem/ramp.spice scripts/open_loop.py
	@mkdir -p build/bench
	python3 scripts/open_loop.py $< ramp XMP5 2 $@

# ----------------------------------------------------------------------------
# drawn CSA core
# ----------------------------------------------------------------------------
# Magic draws the core, writes its GDS and extracts it flat with fingers in
# M, and the fingers are merged into multi-finger devices for simulation.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/csa.spice

build/layout/csa.spice: layout/csa_core.tcl scripts/merge_fingers.py
	@rm -rf build/layout && mkdir -p build/layout/extracted
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/csa_core.tcl \
	    < /dev/null > magic.log 2>&1 || { cat magic.log; exit 1; }
	@test -s build/layout/csa.gds || { echo "Magic wrote no csa.gds (build/layout/magic.log)" >&2; exit 1; }
	python3 scripts/merge_fingers.py build/layout/csa_fingers.spice $@

# every part of the core's active area within 20 um of a tie of its own well
# (LU.a, LU.b), measured on each part, since the kit's LU.b rule passes an N+
# shape that any tie reaches at all
reach: build/layout/csa.spice scripts/tie_reach.py
	$(PYTHON_EXE) scripts/tie_reach.py build/layout/csa.gds csa

# picture of the drawn core for the datasheet, committed as doc/csa_layout.png
picture: build/layout/csa.spice scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py build/layout/csa.gds doc/csa_layout.png

# ----------------------------------------------------------------------------
# conversion control
# ----------------------------------------------------------------------------
# Icarus image for d_cosim, a real Verilator build, and kit cells by Yosys
RTL := rtl/conversion_control.sv

rtl: build/rtl/control_bench.vvp build/rtl/verilator/Vconversion_control build/rtl/control_gates.v \
     build/rtl/control_bench_gates.spice

build/rtl/control_bench.vvp: bench/control_bench.sv $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

build/rtl/verilator/Vconversion_control: $(RTL) rtl/verilator_main.cpp
	@mkdir -p build/rtl
	verilator -Wall --cc --exe --build -j 2 --Mdir build/rtl/verilator \
	    --top-module conversion_control $(RTL) rtl/verilator_main.cpp
	$@

STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

build/rtl/control_gates.v: $(RTL) rtl/synth.tcl
	@mkdir -p build/rtl
	TMPDIR=/tmp STDCELL_LIB=$(STDCELL_LIB) SYNTH_TOP=conversion_control SYNTH_SOURCES="$(RTL)" \
	    SYNTH_OUT=$@ yosys -q -l build/rtl/synth.log -c rtl/synth.tcl

# the bench variant at transistor level, for the power bench
build/rtl/control_bench_gates.v: bench/control_bench.sv $(RTL) rtl/synth.tcl
	@mkdir -p build/rtl
	TMPDIR=/tmp STDCELL_LIB=$(STDCELL_LIB) SYNTH_TOP=control_bench \
	    SYNTH_SOURCES="bench/control_bench.sv $(RTL)" \
	    SYNTH_OUT=$@ yosys -q -l build/rtl/synth_bench.log -c rtl/synth.tcl

build/rtl/control_bench_gates.spice: build/rtl/control_bench_gates.v scripts/gates_to_spice.py
	python3 scripts/gates_to_spice.py $< $(STDCELL_SPICE) $@

# ----------------------------------------------------------------------------
# sign-off
# ----------------------------------------------------------------------------
signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# known answers of the measurement scripts
.PHONY: check
check:
	$(PYTHON_EXE) tests/run.py

# the open items are printed whatever the sign-off's result, and its status is kept
test: check reach
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	    $(MAKE) --no-print-directory pending; exit $$status

# the main job: one 6 fC conversion through the whole channel at typical
channel: all
	signoff sim signoff/nyapeakslope.toml channel --corner tt_3v3_27c --out build/signoff/channel_tt

# thirty fixed-seed mismatch samples of the short chain at typical, outside CI
# A missed sigma row does not stop the table, and a run without its log fails it.
spread: all
	-signoff sim signoff/nyapeakslope.toml spread --corner tt_3v3_27c --samples 30 \
	    --out build/signoff/spread
	python3 scripts/spread_table.py build/signoff/spread/spec/spread

# one-device split of the pole-zero path and the first shaper stage's DC
# feedback at tt: a 1 mV gate step on each device in turn, without
# mismatch, scaled by its threshold sigma (doc/mismatch.rst). The two
# mismatch samples only give the deck, so a sigma row that two samples miss
# does not stop it, and gate_split.py fails on a deck or log that is missing.
# The split names schematic devices, so it runs on the schematic CSA.
SPLIT_DEVICES := csa:MF1:2 csa:MR csa_bias:MG csa:M1 shaper:PZ1:16 shaper:S1 shaper:S2 shaper:S4 \
                 shaper:RM1 shaper:RM2 shaper:RT1 shaper:RT2 shaper:RP1 shaper:RP2 shaper:RO1 \
                 shaper:RO2 shaper:RN2 shaper:RO3
split: all
	-signoff sim signoff/nyapeakslope.toml spread --corner tt_3v3_27c --samples 2 --schematic \
	    --out build/split/source
	python3 scripts/gate_split.py build/split/source/spec/spread/tt_3v3_27c_sample_1 \
	    build/split/pz $(shell nproc) $(SPLIT_DEVICES)

# each block's shortest bench once at the crossings of the specified ranges,
# outside CI (doc/crossings.rst)
crossings: all
	scripts/crossings.sh

clean:
	rm -rf build
