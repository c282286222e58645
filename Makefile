# ============================================================================
# Makefile : build and sign-off targets of nyapeakslope
# ============================================================================
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS         := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

.PHONY: all test signoff pending clean

all:

# sign-off of every configuration
signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: signoff pending

clean:
	rm -rf build
