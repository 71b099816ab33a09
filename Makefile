CORNER ?= tt
CHANNEL ?= short
PPM ?= 0
SEED ?= 1
CONFIG := signoff/gopar.toml

BLOCK_JOBS ?= $(shell nproc)
export BLOCK_JOBS

CORNERS := tt ss ff
CHANNELS := short long stretch

.PHONY: all setup build build-meas build-channels build-rtl build-model plot-deps test unit lane model model-tables model-program slack crossed wireload scurve flow \
  flow-delays flow-plot results datasheet clean \
  check-corner check-channel

all: build

# BUILD
setup:
	bash scripts/setup.sh

# The parts of the build and the unit tests share no files, so they run side by side on every
# core. Their output is kept together by part.
UNIT_JOBS ?= $(shell nproc)
PARALLEL = $(MAKE) --no-print-directory -j$(UNIT_JOBS) --output-sync=target

build: setup
	$(PARALLEL) build-meas build-channels build-rtl build-model

build-meas build-channels build-model:
	$(MAKE) -C $(@:build-%=%)

build-rtl:
	$(MAKE) -C rtl lint build

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "unknown corner '$(CORNER)': valid corners are $(CORNERS)" >&2; exit 2 ;; esac

check-channel:
	@case " $(CHANNELS) " in *" $(CHANNEL) "*) ;; \
	  *) echo "unknown channel '$(CHANNEL)': valid channels are $(CHANNELS)" >&2; exit 2 ;; esac

# BENCHES
lane: check-corner build
	signoff sim $(CONFIG) lane --corner $(CORNER)

# The block tables need only the measurement tools, so the model is built while they run.
MODEL_ARGS = '$(CORNER)' '$(CHANNEL)' '$(PPM)' '$(SEED)'
model: check-corner check-channel
	@bash benches/model_run.sh --check $(MODEL_ARGS)
	$(MAKE) setup
	$(MAKE) -j$(BLOCK_JOBS) -C meas
	$(MAKE) -j2 model-tables model-program
	bash benches/model_run.sh --acquire $(MODEL_ARGS)

model-tables:
	bash benches/model_run.sh --tables $(MODEL_ARGS)

model-program:
	$(MAKE) -C model

# Setup and hold of every flop kind at tt, ss and ff with wl 1 and 2, then the DFE slack as the
# dfe_timing bench gates it
slack:
	$(MAKE) -C meas tools
	bash benches/slack_table.sh

crossed: build
	bash tests/crossed.sh
	bash tests/pi_held.sh
	bash scripts/crossed.sh

# The plots need matplotlib, which only the plotting targets install.
plot-deps:
	@python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install --quiet matplotlib

scurve: check-corner build plot-deps
	bash benches/scurve.sh $(CORNER)

wireload: check-corner build
	bash benches/wireload.sh $(CORNER)

# The stock flow on the logic, the demux delays that constrain its inputs, and its plot
flow:
	bash flow/run.sh

flow-delays:
	bash flow/demux_delays.sh

flow-plot:
	$${PYTHON_EXE:-python3} flow/plot_layout.py

# RESULTS AND DATASHEET
# make results copies the values and bench figures of one signoff run into doc/results.csv, which
# make datasheet reads. RUN is the run's folder (signoff run leaves build/signoff/gopar), and
# RUN_NAME, when given, replaces the run line that the copy writes from the folder and the tree.
RUN ?= build/signoff/gopar
RUN_NAME ?=
results:
	python3 scripts/datasheet.py results "$(RUN)" doc/results.csv --label "$(RUN_NAME)"

datasheet:
	python3 scripts/datasheet.py build

# TESTS
UNIT_BUILDS := meas channels rtl model
UNIT_SCRIPTS := crossed pi_held pi_cells cell_copies bench_scripts datasheet flow_delays
.PHONY: $(UNIT_BUILDS:%=unit-%) $(UNIT_SCRIPTS:%=unit-%)

unit: build
	$(PARALLEL) $(UNIT_BUILDS:%=unit-%) $(UNIT_SCRIPTS:%=unit-%)

$(UNIT_BUILDS:%=unit-%):
	$(MAKE) -C $(@:unit-%=%) test

$(UNIT_SCRIPTS:%=unit-%):
	bash tests/$(@:unit-%=%).sh

# signoff gives every bench one core and runs as many benches at once as there are cores, so on a
# small machine a bench's own parts run one at a time under it. The planted faults run after the
# benches with most cores idle, and the DAC fault's three model benches are then the longest
# path, so a machine with more than four cores gives each bench's parts two.
SIGNOFF_JOBS := $(shell [ $$(nproc) -gt 4 ] && echo 2 || echo 1)

test: unit
	@echo "== pending items"
	@cat signoff/pending
	BLOCK_JOBS=$(SIGNOFF_JOBS) MODEL_JOBS=$(SIGNOFF_JOBS) LOGIC_JOBS=$(SIGNOFF_JOBS) signoff run $(CONFIG)

clean:
	rm -rf build
