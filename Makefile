# ============================================================================
# Makefile   meeqsense build, tests and sign-off
# ============================================================================
SIGNOFF ?= signoff
TCLSH   ?= tclsh
MAGIC   ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all layout test tcltest signoff pending demo range_toggle crossings channel_cases \
        overload dc_mismatch clean

# The circuits and benches run as written; the array's GDS is built.
all: layout

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
layout:
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/dac_array.tcl

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: all tcltest signoff pending

tcltest:
	$(TCLSH) tests/all.tcl

signoff:
	@for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Runs outside CI
# ----------------------------------------------------------------------------
# The channel at typical with a +60% FS input in the +/-2.5 uA range.
demo: layout
	$(SIGNOFF) sim signoff/meeqsense.toml dc --corner typical --at frac=0.6 --at hirange=0

clean:
	rm -rf build

# Charge count with RANGE toggled at cycle 200, against fixed-range runs.
range_toggle: layout
	$(SIGNOFF) sim signoff/meeqsense.toml range_toggle --corner typical

# Block benches and the loop coefficient at the corner crossings.
crossings: layout
	bash benches/crossings.sh build/crossings

# Held-out DC and recovery cases at typical, 16 channel runs.
channel_cases: layout
	$(SIGNOFF) sim benches/cases.toml cases --out build/runs/channel_cases -j 3

# dc at +/-95% FS in both ranges at slow_cold. The verdicts printed at
# +/-95% FS lie outside the locked points and are not read.
overload: layout
	$(SIGNOFF) sim signoff/meeqsense.toml dc --corner slow_cold --at frac=0.95,-0.95 --at hirange=0,1 \
	    --out build/runs/overload -j 2

# dc with five mismatch samples at +/-60% FS, +/-2.5 uA range, and offset
# for the same seeds. A missed dc sample must not stop the offset run.
dc_mismatch: layout
	-$(SIGNOFF) sim benches/mismatch.toml dc --corner typical --at frac=0.6,-0.6 --at hirange=0 \
	    --out build/runs/dc_mismatch -j 3
	$(SIGNOFF) sim benches/mismatch.toml offset --corner typical --samples 5 --at hirange=0 \
	    --out build/runs/dc_mismatch_offset -j 1
