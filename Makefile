# ============================================================================
# Makefile : build and sign-off targets of nyapeakslope
# ============================================================================
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS         := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS  := $(patsubst %,build/xschem/%.spice,$(LEAVES))

.PHONY: all leaves rtl test signoff pending clean

all: leaves rtl

# ----------------------------------------------------------------------------
# leaf schematics
# ----------------------------------------------------------------------------
# xschem needs a writable HOME with a .xschem folder, and parallel runs need
# the undo buffer in memory.
leaves: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/xschem_home/.xschem
	HOME=$(CURDIR)/build/xschem_home xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	    -o build/xschem --tcl "set top_is_subckt 1; set undo_type memory" $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

# ----------------------------------------------------------------------------
# conversion control
# ----------------------------------------------------------------------------
# Icarus image for d_cosim, a real Verilator build, and kit cells by Yosys
RTL := rtl/conversion_control.sv

rtl: build/rtl/control_bench.vvp build/rtl/verilator/Vconversion_control build/rtl/control_gates.v

build/rtl/control_bench.vvp: bench/control_bench.sv $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

build/rtl/verilator/Vconversion_control: $(RTL) rtl/verilator_main.cpp
	@mkdir -p build/rtl
	verilator -Wall --cc --exe --build -j 2 --Mdir build/rtl/verilator \
	    --top-module conversion_control $(RTL) rtl/verilator_main.cpp
	$@

STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

build/rtl/control_gates.v: $(RTL) rtl/synth.tcl
	@mkdir -p build/rtl
	TMPDIR=/tmp STDCELL_LIB=$(STDCELL_LIB) yosys -q -l build/rtl/synth.log -c rtl/synth.tcl

# ----------------------------------------------------------------------------
# sign-off
# ----------------------------------------------------------------------------
signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: signoff pending

clean:
	rm -rf build
