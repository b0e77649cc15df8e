# DAMSEL build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup test model layout extract layout-image doubler signoff startup power-up jitter-check crossings mismatch sweep datasheet clean

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy pytest matplotlib

test: setup model
	$(PYTHON) -m pytest -q tests

# Build the real-number model of the whole doubler with Verilator
VERILATOR ?= verilator
MODEL_SOURCES := $(addprefix model/,damsel_pkg.sv limiter.sv path.sv xor_gate.sv output_buffer.sv \
  feedback_loop.sv spectrum.sv damsel_model.sv)

model: build/model/damsel_model

build/model/damsel_model: $(MODEL_SOURCES) model/main.cpp
	mkdir -p build/model/obj
	$(VERILATOR) --cc --exe --build -j 2 -O3 -CFLAGS -O2 -Wall -Wno-PINCONNECTEMPTY --top-module damsel_model \
	  --Mdir build/model/obj -o ../damsel_model $(MODEL_SOURCES) model/main.cpp

# Draw the core from its netlists
PYTHON_EXE ?= python3
layout:
	$(PYTHON_EXE) layout/core.py build/layout/core.gds

# Extract the drawn core (C only, by Magic) and join each transistor's fingers for the whole-doubler runs
extract: layout
	signoff extract signoff/core.toml core --to build/extracted
	$(PYTHON) layout/fingers.py build/extracted/core.spice build/extracted/core.joined.spice

# Picture of the core for the README
layout-image: layout
	$(PYTHON_EXE) layout/render.py build/layout/core.gds doc/core_layout.png

# Run the whole doubler at typical and print its figures
# The spurs run even when the doubling run fails, since its divided rows give no value until the
# divider is built; the target still exits with the doubling run's status.
doubler: setup extract
	@status=0; \
	signoff sim signoff/damsel.toml func --corner tt || status=1; \
	signoff sim signoff/damsel.toml spur --corner tt --samples 0 || status=1; \
	exit $$status

signoff: setup extract
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# Start the delay loop from each end of ctl2 at the slowest and fastest cells
startup: setup extract
	mkdir -p build/records
	bash tests/startup.sh | tee build/records/startup.txt

# Ramp the supply with en held low, raise en after the stated hold and after shorter ones, and judge
# the duty and supply rows' limits after it; JOBS runs at once (8)
power-up: setup extract
	bash tests/power_up.sh

# Check the jitter estimate against transients with seeded noise
jitter-check: setup extract
	mkdir -p build/records
	signoff sim signoff/damsel.toml jitter_check --corner tt --out build/jitter_check > build/records/jitter_check.txt 2>&1; \
	status=$$?; cat build/records/jitter_check.txt; exit $$status

# Run the block benches and the doubling bench once at each corner crossing
crossings: setup extract
	bash tests/crossings.sh

# Draw the spur bench's f_in spur over 30 samples of another seed than CI's
mismatch: setup
	bash tests/mismatch.sh

# Datasheet table and curves from a signoff run, the model sweep and a run of the enable bench
RUN_FOLDER ?= build/signoff/damsel
SWEEP ?= build/sweep
ENABLE_RUN = signoff sim of commit $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- spice benches signoff layout || echo ' with uncommitted changes')
datasheet: setup
	@test -n "$(RUN_NAME)" || { echo 'datasheet: name the run, for example make datasheet RUN_NAME="CI of commit 1234abc"'; exit 1; }
	@for file in build/extracted/core.joined.spice build/layout/core.gds; do \
	  test -f $$file || { echo "datasheet: $$file is missing: run make extract"; exit 1; }; \
	done
	$(PYTHON) doc/curves.py --check --folder $(RUN_FOLDER) --sweep $(SWEEP)
	$(PYTHON) doc/electrical.py --run "$(RUN_NAME)" --folder $(RUN_FOLDER) --out doc/electrical.rst
	signoff sim signoff/damsel.toml enable --corner tt -j 1 --out build/datasheet/enable
	$(PYTHON) doc/curves.py --folder $(RUN_FOLDER) --run "$(RUN_NAME)" --sweep $(SWEEP) \
	  --enable build/datasheet/enable --enable-run "$(ENABLE_RUN)" --out doc

# Sweep the model over the band and a mismatch population at each corner
# Eight transistor samples of the model's block runs give each offset's sigma.
SWEEP_SAMPLES ?= 8
sweep: setup extract model
	mkdir -p build/sweep build/records
	@for corner in tt ss_cold ff_hot; do \
	  echo "model block runs at $$corner, $(SWEEP_SAMPLES) samples"; \
	  signoff sim signoff/damsel.toml model_blocks --corner $$corner --samples $(SWEEP_SAMPLES) \
	    --out build/sweep/blocks_$$corner > build/sweep/blocks_$$corner.log 2>&1 || \
	    { tail -20 build/sweep/blocks_$$corner.log; exit 1; }; \
	done
	$(PYTHON) -m measure.sweep

clean:
	rm -rf build
