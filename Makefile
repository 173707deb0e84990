# artia build

PYTHON ?= python3
VLNGGEN := /usr/local/share/ngspice/scripts/vlnggen
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/offset_calibration_cosim.so
COSIM_SOURCES := rtl/offset_calibration_cosim.v rtl/offset_calibration.sv

.PHONY: all cosim deps pytest signoff test run clean

all: cosim

cosim: $(COSIM_LIB)

# Build the d_cosim library for the calibration logic
# vlnggen works in its current folder and names the library after the first .v
# file, so the wrapper goes first. It exits with status 0 on errors, so the
# library is removed beforehand and checked afterwards.
$(COSIM_LIB): $(COSIM_SOURCES)
	rm -rf $@ $(COSIM_DIR)/offset_calibration_cosim_obj_dir
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice -b $(VLNGGEN) $(abspath $(COSIM_SOURCES))
	test -f $@

# Install what is missing
deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

pytest: deps
	$(PYTHON) -m pytest -p no:cacheprovider -v tests

# Run every sign-off configuration
signoff: cosim
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

test: deps cosim pytest signoff

# Simulate the whole circuit at typical
run: cosim
	signoff sim signoff/artia.toml calibration --corner tt
	signoff sim signoff/artia.toml link --corner tt

clean:
	rm -rf build
