# ============================================================================
# Makefile   meeqsense build, tests and sign-off
# ============================================================================
SIGNOFF ?= signoff
TCLSH   ?= tclsh
PYTHON  ?= /usr/bin/python3
MAGIC   ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all layout test tcltest signoff pending demo range_toggle crossings channel_cases \
        overload dc_mismatch model_nominal ota_compare sndr_seeds loop_margin plots flow logic clean

# The circuits and benches run as written; the array's GDS is built.
all: layout

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
# Magic exits 0 when its script fails, so the GDS is removed first and must
# be there afterwards.
GDS := build/layout/dac_array.gds
layout:
	rm -f $(GDS)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/dac_array.tcl
	test -s $(GDS)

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

# Block benches, the converter and the loop coefficient at the corner crossings.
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

# dc with five mismatch samples at +/-60% FS and ten at zero input, in both
# ranges, chopped, and offset for the first five seeds. A missed dc sample
# must not stop the other runs.
dc_mismatch: layout
	-$(SIGNOFF) sim benches/mismatch.toml dc --corner typical --at frac=0.6,-0.6 --at hirange=0,1 \
	    --out build/runs/dc_mismatch -j 3
	-$(SIGNOFF) sim benches/mismatch.toml dc --corner typical --at frac=0 --at hirange=0,1 --samples 10 \
	    --out build/runs/dc_mismatch_zero -j 3
	$(SIGNOFF) sim benches/mismatch.toml offset --corner typical --samples 5 --at hirange=0 \
	    --out build/runs/dc_mismatch_offset -j 1

# Digital top bench against the model at its nominal parameters.
logic:
	mkdir -p build/logic
	SIGNOFF_DIR=build/logic $(TCLSH) benches/logic.tcl

# Digital top through the stock OpenROAD flow, with the flow bench's figures.
flow:
	SIGNOFF_DIR=$(CURDIR)/build/flow $(TCLSH) benches/flow.tcl

# Model parameters of both ranges at typical, for the logic bench.
model_nominal: layout
	$(SIGNOFF) sim signoff/meeqsense.toml model_params --corner typical --out build/runs/model_nominal
	cp build/runs/model_nominal/spec/model_params/typical/model.params model/nominal.params

# Model SNDR at slow_cold with an ideal OTA in place of the measured one,
# with and without the injected noise.
ota_compare: layout
	MEEQSENSE_OTA=ideal $(SIGNOFF) sim signoff/meeqsense.toml sndr --corner slow_cold --at hirange=0,1 \
	    --out build/runs/ota_compare_ideal -j 2
	$(SIGNOFF) sim signoff/meeqsense.toml sndr --corner slow_cold --at hirange=0,1 \
	    --out build/runs/ota_compare_measured -j 2
	MEEQSENSE_OTA=ideal MEEQSENSE_NOISE=off $(SIGNOFF) sim signoff/meeqsense.toml sndr --corner slow_cold \
	    --at hirange=0 --out build/runs/ota_compare_ideal_noiseless
	MEEQSENSE_NOISE=off $(SIGNOFF) sim signoff/meeqsense.toml sndr --corner slow_cold \
	    --at hirange=0 --out build/runs/ota_compare_measured_noiseless

# Model SNDR at typical, +/-2.5 uA range, with the loop coefficient raised
# by each factor through Cint (g is 0.336 at typical). A loop that has lost
# its tone stops its bench, so every factor runs.
G_SCALES := 2.4 2.6 3.0
loop_margin: layout
	for scale in $(G_SCALES); do \
	    MEEQSENSE_G_SCALE=$$scale $(SIGNOFF) sim signoff/meeqsense.toml sndr --corner typical --at hirange=0 \
	        --out build/runs/loop_margin/$$scale; \
	done

# Model SNDR at typical, +/-2.5 uA range, with six named noise seeds.
SEEDS := low_range second third fourth fifth sixth
sndr_seeds: layout
	for seed in $(SEEDS); do \
	    MEEQSENSE_NOISE_SEED=$$seed $(SIGNOFF) sim signoff/meeqsense.toml sndr --corner typical --at hirange=0 \
	        --out build/runs/sndr_seeds/$$seed || exit 1; \
	done

# Datasheet figures from the last signoff run; python3-matplotlib.
RUN             ?= build/signoff/meeqsense
RUN_NAME        ?= last signoff run
SPECTRUM_CORNER ?= slow_cold
# folder names carry the range as 0 or 0.0
sndr_file        = $(firstword $(wildcard $(RUN)/spec/sndr/$(1)_hirange_$(2)*/$(3)) $(RUN)/spec/sndr/$(1)_hirange_$(2)/$(3))
plots:
	$(PYTHON) doc/plots/dc_transfer.py doc/dc_transfer.png "dc, transistors with the extracted array, and model; $(RUN_NAME)" $(RUN)
	$(PYTHON) doc/plots/ico_curve.py doc/ico_curve.png "Ring curves of the model, schematic blocks; sndr runs of the $(RUN_NAME)" \
	    typical $(call sndr_file,typical,0,model.params) \
	    slow_cold $(call sndr_file,slow_cold,0,model.params) \
	    fast_hot $(call sndr_file,fast_hot,0,model.params)
	$(PYTHON) doc/plots/spectrum.py doc/spectrum.png "Model output with injected noise, $(SPECTRUM_CORNER), -3 dBFS; $(RUN_NAME)" \
	    "+/-2.5 uA range" $(call sndr_file,$(SPECTRUM_CORNER),0,spectrum.dat) \
	    "+/-10 uA range" $(call sndr_file,$(SPECTRUM_CORNER),1,spectrum.dat)
	$(PYTHON_EXE) layout/plot.py
