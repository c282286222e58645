# ============================================================================
# Makefile : build and sign-off targets of nyapeakslope
# ============================================================================
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS         := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

.PHONY: all rtl test signoff pending clean

all: rtl

# conversion control in Icarus and Verilator
rtl: build/rtl/conversion_control.vvp

build/rtl/conversion_control.vvp: rtl/conversion_control.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<
	verilator --lint-only -Wno-WIDTHEXPAND $<

# sign-off of every configuration
signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: signoff pending

clean:
	rm -rf build
