# Kash build and checks
SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TMPDIR := /tmp

.PHONY: all sequencer system unit test signoff rectifier-corners pending isolation-field buffer-sweep clean

all: sequencer system

sequencer: build/kash_sequencer.spice

build/kash_sequencer.spice: rtl/kash_sequencer.sv rtl/synth.tcl rtl/cells_to_spice.py
	@mkdir -p build
	yosys -q -l build/kash_sequencer.synth.log -c rtl/synth.tcl
	$(PYTHON) rtl/cells_to_spice.py build/kash_sequencer.json $@

system: sequencer
	$(SIGNOFF) sim signoff/kash.toml system --corner tt

unit:
	$(PYTHON) -m pytest -q tests

signoff: sequencer
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run -j $(JOBS) $$config || status=1; done; exit $$status

pending:
	@echo "Open items (signoff/pending):"; cat signoff/pending

# signoff refuses rectifier_dc over corners with different rails, because the
# rectifier has no supply to take {vdd}; each corner runs on its own instead
rectifier-corners:
	@status=0; for corner in tt ss_cold ff_hot; do $(SIGNOFF) sim signoff/kash.toml rectifier_dc --corner $$corner || status=1; done; exit $$status

test: sequencer unit rectifier-corners signoff pending

# Recorded runs, outside CI; results are kept under runs/, misses too
isolation-field: sequencer
	@mkdir -p runs
	{ echo "# make isolation-field: isolation at ff_hot with vout at 0.6 V and vmid at 0.3 V, schematic"; \
	  $(SIGNOFF) sim signoff/kash.toml isolation --corner ff_hot --at vout_v=0.6 --at vmid_v=0.3; } | tee runs/isolation_field.txt

buffer-sweep: sequencer
	@mkdir -p runs
	{ echo "# make buffer-sweep: buffer error from 40 to 720 mV without mismatch, schematic"; \
	  for corner in tt ss_cold ff_hot; do \
	    $(SIGNOFF) sim signoff/kash.toml buffer_dc --corner $$corner --samples 0 --at vlo=0.04 --at vhi=0.72; \
	  done; } | tee runs/buffer_dc_wide.txt

clean:
	rm -rf build
