# DAMSEL build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup test doubler signoff startup jitter-check crossings clean

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy pytest

test: setup
	$(PYTHON) -m pytest -q tests

# Run the whole doubler at typical and print its figures
doubler: setup
	signoff sim signoff/damsel.toml func --corner tt
	signoff sim signoff/damsel.toml spur --corner tt --samples 0

signoff: setup
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# Start the delay loop from each end of ctl2 at the slowest and fastest cells
startup: setup
	mkdir -p build/records
	bash tests/startup.sh | tee build/records/startup.txt

# Check the jitter estimate against transients with seeded noise
jitter-check: setup
	mkdir -p build/records
	signoff sim signoff/damsel.toml jitter_check --corner tt --out build/jitter_check > build/records/jitter_check.txt 2>&1; \
	status=$$?; cat build/records/jitter_check.txt; exit $$status

clean:
	rm -rf build
