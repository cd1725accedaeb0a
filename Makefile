# ------------------------------------------------------------------------------------------------
# Makefile                     UNAWIN build, benches and tests
# ------------------------------------------------------------------------------------------------

PYTHON  ?= python3
CORNER  ?= tt_027C_1v80
CONFIGS := $(sort $(wildcard signoff/*.toml))
RUNS    := $(filter-out %.limits.toml,$(CONFIGS))

COSIM   := build/cosim/unawin_encoder_cosim.vvp
SETUP   := build/setup.stamp
GDS     := build/gds/unawin_core.gds

.DELETE_ON_ERROR:
.PHONY: all setup cosim layout layout-plot logic flow ramp model model-draws thresholds dynamic dynamic-long latch-energy tables plots pytest signoff test cpu-table clean

all: setup cosim layout

# ---- measurement package and test tools ----------------------------------------------------------
$(SETUP): pyproject.toml
	mkdir -p $(dir $@)
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -e ".[test,layout]"
	touch $@

setup: $(SETUP)

# ---- encoder for the whole-converter benches -----------------------------------------------------
$(COSIM): rtl/unawin_encoder.sv benches/cosim/unawin_encoder_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Wno-timescale -o $@ $^

cosim: $(COSIM)

# ---- drawn core: leaf cells and the two-slice core into build/gds -------------------------------
# one run of the script writes every GDS, so the core's file stands for all of them
$(GDS): $(wildcard layout/*.py) $(SETUP)
	$(PYTHON) layout/unawin_core.py

layout: $(GDS)

layout-plot: layout
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -e ".[tables]"
	$(PYTHON) layout/plot_core.py

# ---- while designing -----------------------------------------------------------------------------
logic:
	bash benches/logic/run.sh

flow:
	bash flow/run.sh

model: setup layout
	signoff sim -j 1 signoff/unawin.toml model --corner $(or $(MODEL_CORNER),ss_n40C_1v62) --samples 0

# the 30 draws with their own dynamics against none, and their SNDR, for the record
DRAWS := build/signoff/unawin.model_draws

model-draws: setup layout
	@status=0; \
	UNAWIN_DRAW_DYNAMICS=1 signoff sim -j 3 --out $(DRAWS) signoff/unawin.toml model \
	  --corner ss_n40C_1v62 || status=1; \
	$(PYTHON) benches/model_bench.py --draws $(DRAWS)/spec/model || status=1; \
	exit $$status

thresholds: setup cosim layout
	signoff sim signoff/unawin.toml thresholds --corner tt_027C_1v80

dynamic: setup cosim layout
	signoff sim signoff/unawin.toml dynamic --corner tt_027C_1v80,ss_n40C_1v62

# 256 samples and 127 cycles near fs/2 at the slow cold corner, the record that the SNDR of the
# input network is read from; CI runs the 76-sample record only
dynamic-long: setup cosim layout
	UNAWIN_DYNAMIC_RECORD=256 signoff sim --out build/dynamic-long signoff/unawin.toml dynamic \
	  --corner ss_n40C_1v62

ramp: setup cosim
	signoff sim signoff/unawin.toml ramp --corner $(CORNER)
	$(PYTHON) benches/ramp_codes.py --list build/signoff/unawin.sim.ramp/spec/ramp/$(CORNER)

latch-energy: setup layout
	signoff sim signoff/unawin.toml latch_energy --corner $(CORNER) --samples 0

tables: setup
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -e ".[tables]"
	$(PYTHON) tables/gmid.py
	$(PYTHON) tables/strongarm.py

# ---- datasheet curves from the last signoff run of the converter ---------------------------------
plots: setup
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -e ".[tables]"
	$(PYTHON) doc/plot_datasheet.py $(or $(RUN),build/signoff/unawin)

# ---- tests ---------------------------------------------------------------------------------------
pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup cosim layout
	@status=0; for config in $(RUNS); do \
	  echo "==== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "==== signoff/pending"; cat signoff/pending; exit $$status

test: pytest signoff

# each bench's CPU, summed from the cpu_s of every run that the last make test left
cpu-table:
	$(PYTHON) benches/cpu_table.py $(patsubst signoff/%.toml,build/signoff/%,$(RUNS))

clean:
	rm -rf build
