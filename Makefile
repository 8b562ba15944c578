# cahpga: logic build, benches at one corner, calibration and tests

CONFIG := signoff/cahpga.toml
STAGE_CONFIG := signoff/coarse_stage.toml
CORNER ?= tt
PYTHON ?= python3
SIM := signoff sim $(CONFIG)

.PHONY: all check test signoff pending cal cal-gain7 gain dac psrr noise stability opamp_op startup comparator decision_noise layout extraction plots plot-cal

all: logic model

include mk/logic.mk
include mk/model.mk

# measurement tests, controller bench, then both sign-off configurations
check: test logic-bench signoff

test:
	$(PYTHON) -m pytest -q tests

# the drawn coarse stage alone first (DRC, LVS, its bandwidth row), then the whole chain
signoff: logic layout extraction
	status=0; \
	signoff run $(STAGE_CONFIG) || status=1; \
	signoff run $(CONFIG) || status=1; \
	$(MAKE) -s pending; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# calibration at one corner, both offset signs
cal: logic layout extraction
	$(SIM) cal --corner $(CORNER) --samples 0 --at vos=-0.02,0.02

# calibration with GAIN at 14 dB, read at 38 dB afterwards (design review DR-3)
cal-gain7: logic layout extraction
	$(SIM) cal --corner $(CORNER) --samples 0 --at vos=-0.02,0.02 --at gain_cal=7

gain dac psrr noise stability opamp_op startup comparator decision_noise: logic layout extraction
	$(SIM) $@ --corner $(CORNER) --samples 0

# drawn coarse stage, rebuilt from its script
PYTHON_EXE ?= python3
layout:
	$(PYTHON_EXE) layout/coarse_stage.py

# Magic's extraction of the drawn stage, then the project's own with fingers and bar pieces
# merged, which every bench simulates. A failed extraction leaves no merged netlist behind.
EXTRACTED := build/extracted/coarse_stage
extraction: layout
	rm -f $(EXTRACTED)_merged.spice
	signoff extract $(STAGE_CONFIG) -D merged_extraction=
	$(PYTHON) scripts/merge_extraction.py $(EXTRACTED).spice $(EXTRACTED)_merged.spice \
		--schematic spice/coarse_stage.spice spice/opamp.spice

# datasheet plots at tt: gain curves on the extracted coarse stage and on the schematic
GAIN_CURVES_RUN := build/signoff/cahpga.sim.gain_curves/spec/gain_curves/tt
plots: logic layout extraction
	$(SIM) gain_curves --corner tt --samples 0
	$(PYTHON) scripts/plot_gain_curves.py $(GAIN_CURVES_RUN) doc/plots/gain_curves_extracted.png \
		--title "gain of every setting, tt, extracted coarse stage (signoff sim gain_curves)"
	$(SIM) gain_curves --corner tt --samples 0 --schematic
	$(PYTHON) scripts/plot_gain_curves.py $(GAIN_CURVES_RUN) doc/plots/gain_curves_schematic.png \
		--title "gain of every setting, tt, schematic (signoff sim gain_curves --schematic)"

# datasheet plot: calibration at 38 dB, +20 mV, at the three corners on the extracted coarse stage
CAL_PLOT_RUNS := build/plots/cal/spec/cal
plot-cal: logic layout extraction
	$(SIM) cal --corner tt,slow_cold,fast_hot --samples 0 --at vos=0.02 --out build/plots/cal
	$(PYTHON) scripts/plot_cal.py doc/plots/calibration_corners.png \
		tt=$(CAL_PLOT_RUNS)/tt_vos_0.02/cal.dat slow_cold=$(CAL_PLOT_RUNS)/slow_cold_vos_0.02/cal.dat \
		fast_hot=$(CAL_PLOT_RUNS)/fast_hot_vos_0.02/cal.dat \
		--title "calibration at 38 dB, +20 mV input offset, extracted coarse stage (signoff sim cal)"
