# cahpga: logic build, benches at one corner, calibration and tests

CONFIG := signoff/cahpga.toml
CORNER ?= tt
PYTHON ?= python3
SIM := signoff sim $(CONFIG)

.PHONY: all check test signoff pending cal cal-gain7 gain dac psrr noise stability opamp_op startup

all: logic

include mk/logic.mk

# measurement tests, controller bench, then the whole sign-off (it holds the op-amp check)
check: test logic-bench signoff

test:
	$(PYTHON) -m pytest -q tests

signoff: logic
	signoff run $(CONFIG); status=$$?; $(MAKE) -s pending; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# calibration at one corner, both offset signs
cal: logic
	$(SIM) cal --corner $(CORNER) --samples 0 --at vos=-0.02,0.02

# calibration with GAIN at 14 dB, read at 38 dB afterwards (design review DR-3)
cal-gain7: logic
	$(SIM) cal --corner $(CORNER) --samples 0 --at vos=-0.02,0.02 --at gain_cal=7

gain dac psrr noise stability opamp_op startup:
	$(SIM) $@ --corner $(CORNER) --samples 0

# drawn coarse stage, rebuilt from its script
PYTHON_EXE ?= python3
.PHONY: layout
layout:
	$(PYTHON_EXE) layout/coarse_stage.py
