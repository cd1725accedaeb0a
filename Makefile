# ------------------------------------------------------------------------------------------------
# Makefile                     UNAWIN build, benches and tests
# ------------------------------------------------------------------------------------------------

PYTHON  ?= python3
CORNER  ?= tt_027C_1v80
CONFIGS := $(sort $(wildcard signoff/*.toml))
RUNS    := $(filter-out %.limits.toml,$(CONFIGS))

COSIM   := build/cosim/unawin_encoder_cosim.vvp

.PHONY: all cosim logic ramp tables pytest signoff test clean

all: cosim

# ---- encoder for the whole-converter benches -----------------------------------------------------
$(COSIM): rtl/unawin_encoder.sv benches/cosim/unawin_encoder_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Wno-timescale -o $@ $^

cosim: $(COSIM)

# ---- while designing -----------------------------------------------------------------------------
logic:
	bash benches/logic/run.sh

ramp: cosim
	signoff sim signoff/unawin.toml ramp --corner $(CORNER)
	$(PYTHON) benches/ramp_codes.py --list build/signoff/unawin.sim.ramp/spec/ramp/$(CORNER)

tables:
	$(PYTHON) tables/gmid.py
	$(PYTHON) tables/strongarm.py

# ---- tests ---------------------------------------------------------------------------------------
pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim
	@status=0; for config in $(RUNS); do \
	  echo "==== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "==== signoff/pending"; cat signoff/pending; exit $$status

test: pytest signoff

clean:
	rm -rf build
