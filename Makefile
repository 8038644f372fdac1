# ------------------------------------------------------------------------------
# Makefile  --  KHALBA simulations, logic builds and checks
# ------------------------------------------------------------------------------

CONFIG   := signoff/khalba.toml
BUILD    := build
COSIM    := $(BUILD)/cosim
RTL      := rtl/khalba_testmode.sv rtl/khalba_testmode_cosim.sv
PYTHON   ?= python3
CORNERS  := tt ss_cold ff_hot

# test-mode runs on transistors shorten the settle wait
SHORT_SETTLE := 8

.PHONY: all setup typ long noise plots crossed corners testmode core pictures model model_case agreement logic flow check unit clean

TOOLS    := ngspice iverilog verilator yosys openroad magic klayout signoff

all: $(COSIM)/khalba_testmode.vvp $(COSIM)/khalba_testmode_short.vvp

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

setup:
	@for tool in $(TOOLS); do \
	    command -v $$tool >/dev/null || { echo "setup: $$tool not found" >&2; exit 1; }; \
	done
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

$(COSIM)/khalba_testmode.vvp: $(RTL)
	@mkdir -p $(COSIM)
	iverilog -g2012 -Wall -o $@ -s khalba_testmode_cosim $(RTL)

$(COSIM)/khalba_testmode_short.vvp: $(RTL)
	@mkdir -p $(COSIM)
	iverilog -g2012 -Wall -o $@ -s khalba_testmode_cosim \
	    -P khalba_testmode_cosim.SETTLE_CYCLES=$(SHORT_SETTLE) $(RTL)

# ------------------------------------------------------------------------------
# Simulations
# ------------------------------------------------------------------------------

typ: setup all core
	signoff sim $(CONFIG) modulator --corner tt

# 2048 clocks after 100 at three tones on FFT bins, three ngspice runs side
# by side (about 60 CPU minutes each), and the model over the same windows;
# build/long.txt holds the figures and names the run
long: setup all core
	signoff sim $(CONFIG) long --corner tt --out $(BUILD)/long
	cp $(BUILD)/long/spec/long/tt/long.txt $(BUILD)/long.txt
	cat $(BUILD)/long.txt

# in-band noise from .noise, loop open, at tt
noise: setup core
	signoff sim $(CONFIG) noise --corner tt

# loop gains, model curves and the correlator sweep into build/plots, then doc/*.png
PLOTS := $(BUILD)/plots

# signoff sim also ends non-zero on a missed row (sense_residue, sqnr), so its
# status is not used here; the plot scripts fail on any run that left no data
plots: setup all core
	-signoff sim $(CONFIG) driver_loop --corner tt,ss_cold,ff_hot --out $(PLOTS)/driver_loop
	-signoff sim $(CONFIG) sense_loop --corner tt,ss_cold,ff_hot --out $(PLOTS)/sense_loop
	-signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot --out $(PLOTS)/model
	for corner in $(CORNERS); do \
	    $(PYTHON) scripts/model.py --curve $(PLOTS)/model/spec/model/$$corner || exit 1; \
	done
	$(PYTHON) scripts/correlator_sweep.py $(PLOTS)/correlator/spec/correlator/tt \
	    --params $(PLOTS)/model/spec/model/tt/model.params
	$(PYTHON) scripts/plots.py driver_loop $(PLOTS)/driver_loop
	$(PYTHON) scripts/plots.py sense_loop $(PLOTS)/sense_loop
	$(PYTHON) scripts/plots.py spectrum $(PLOTS)/model --bench model
	$(PYTHON) scripts/plots.py sqnr $(PLOTS)/model --bench model
	$(PYTHON) scripts/plots.py correlator $(PLOTS)/correlator --bench correlator

# each block's shortest bench at the crossed corners, outside CI
CROSSED_BENCHES := driver_loop sense_loop trim comparator dac retime startup
CROSSED_CORNERS := ss_hot_high,ss_hot_low,ff_cold_low,ff_cold_high,ff_hot_low,ff_hot_high

crossed: setup all core
	signoff sim runs/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) \
	    --out $(BUILD)/crossed | tee $(BUILD)/crossed.log

# fixed-seed mismatch of the comparator and the Cc array at every corner
corners: all core
	for corner in ss_cold ff_hot; do \
	    signoff sim $(CONFIG) modulator --corner $$corner || exit 1; \
	done
	for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) comparator --corner $$corner --samples 12 || exit 1; \
	    signoff sim $(CONFIG) trim --corner $$corner --samples 10 || exit 1; \
	done

testmode: all core
	for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) testmode --corner $$corner || exit 1; \
	done

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------

MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN    := khalba_driver khalba_sense khalba_cc_array
GDS      := $(BUILD)/gds

core: $(DRAWN:%=$(GDS)/%.gds)

$(GDS)/%.gds: layout/khalba_core.tcl
	@mkdir -p $(GDS) && rm -f $@ $(GDS)/$*.mag
	cd $(GDS) && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/khalba_core.tcl > $*.log 2>&1 \
	    || { tail -20 $*.log >&2; exit 1; }
	@test -s $@ || { echo "make core: $@ not written" >&2; exit 1; }

# layout pictures for the datasheet, committed as doc/CELL.png
pictures: core
	for cell in $(DRAWN); do \
	    klayout -zz -r scripts/layout_png.py -rd gds=$(GDS)/$$cell.gds -rd png=doc/$$cell.png || exit 1; \
	done

# real-number model at every corner; build/model/figures.csv holds every
# model figure that the documents quote and names the commit. signoff sim
# ends non-zero on a missed row, so the figures script checks the run instead
model: setup core
	-signoff sim $(CONFIG) model model_level --corner tt,ss_cold,ff_hot --out $(BUILD)/model
	$(PYTHON) scripts/model_figures.py $(BUILD)/model --out $(BUILD)/model/figures.csv

# the model's parameter case for the logic bench and the tests, from the
# block runs of the present circuit at tt
model_case: setup core
	signoff sim $(CONFIG) model_params --corner tt --out $(BUILD)/model_case
	$(PYTHON) scripts/model_params.py --copy $(BUILD)/model_case/spec/model_params/tt/model.params \
	    --out tests/cases/model_tt.params --comment "written by make model_case"

# the model against the make typ modulator on transistors, at tt
agreement: setup all core
	signoff sim $(CONFIG) agreement --corner tt --out $(BUILD)/agreement

# ------------------------------------------------------------------------------
# Test-mode logic
# ------------------------------------------------------------------------------

# correlator bench around the model, and the reset test
logic:
	sh scripts/logic.sh

# OpenROAD flow of khalba_testmode, timed at its slow and fast corners
flow:
	sh scripts/flow.sh

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

# every configuration is signed off, the pending list is printed whatever
# the verdicts, and then any FAIL or ERROR fails the check
# The drawn blocks' own configurations run beside the main one on a core each,
# so their DRC, LVS and loop-gain runs overlap its long transients.
DRAWN_CONFIGS := $(DRAWN:%=signoff/%.toml)
CONFIGS       := $(filter-out %.limits.toml $(CONFIG) $(DRAWN_CONFIGS),$(wildcard signoff/*.toml))

check: setup unit all core
	@mkdir -p $(BUILD)
	@status=0; pids=""; \
	for config in $(DRAWN_CONFIGS); do \
	    signoff run $$config -j 1 > $(BUILD)/$$(basename $$config .toml).signoff.log 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	signoff run $(CONFIG) || status=1; \
	for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(DRAWN_CONFIGS); do \
	    echo "== signoff run $$config"; cat $(BUILD)/$$(basename $$config .toml).signoff.log; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

unit:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
