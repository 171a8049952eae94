# Kash build and checks
SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TMPDIR := /tmp

.PHONY: all output sequencer system unit test signoff pending isolation-field buffer-sweep clean

all: output

# The IP's main figure in under a minute: DC output and efficiency of the
# extracted core into 1.5 MOhm and 40 pF at the three corners
output: layout
	$(SIGNOFF) sim -j 3 signoff/kash.toml rectifier_dc --samples 0 --out build/output

sequencer: build/kash_sequencer.spice

build/kash_sequencer.spice: rtl/kash_sequencer.sv rtl/synth.tcl rtl/cells_to_spice.py design/kash_top.spice
	@mkdir -p build
	yosys -q -l build/kash_sequencer.synth.log -c rtl/synth.tcl
	$(PYTHON) rtl/cells_to_spice.py build/kash_sequencer.json $@ --instance design/kash_top.spice \
	  --ports "vdd vss clk rst_n start sel_075 sel_150 sel_300 sel_out sel_mid buf_en strobe done"

# kash_top for simulation, with the core's wells and the straps between blocks
build/kash_top_sim.spice: design/kash_top.spice design/kash_top_wires.spice design/rectifier_wells.spice benches/kash_top_sim.py
	@mkdir -p build
	$(PYTHON) benches/kash_top_sim.py $< $@ --wires

sequencer: build/kash_top_sim.spice

system: sequencer
	$(SIGNOFF) sim signoff/kash.toml system --corner tt

unit:
	$(PYTHON) -m pytest -q tests

# Configurations run side by side, because the system testbench alone takes
# most of the run; each report is printed whole once all have finished. The
# system testbench is in kash.toml, so the drawn blocks' own configurations
# run at a lower priority beside it. The assembled IP waits for its layout,
# which needs the sequencer's flow, and kash.toml starts without waiting.
signoff: sequencer
	@mkdir -p build/logs; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  priority=10; [ $$name = kash ] && priority=0; \
	  build=true; [ $$name = kash_top ] && build="$(MAKE) --no-print-directory layout-top"; \
	  { $$build > build/logs/$$name.build.log 2>&1 && \
	    nice -n $$priority $(SIGNOFF) run -j $(JOBS) $$config > build/logs/$$name.log 2>&1; \
	    echo $$? > build/logs/$$name.status; } & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/logs/$$name.log 2>/dev/null || cat build/logs/$$name.build.log; \
	  [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || { echo "signoff run $$config failed"; status=1; }; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"; if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi

# The short tests run beside the sign-off, so that the system testbench, the
# longest run, starts without waiting for them.
test: sequencer
	$(MAKE) --no-print-directory -j2 unit signoff
	$(MAKE) --no-print-directory pending

# Recorded runs, outside CI; results are kept under runs/, misses too
isolation-field: sequencer
	@mkdir -p runs
	{ echo "# make isolation-field: isolation at ff_hot with vout at 0.75 V, above the open-load level at every corner, and vmid at 0.375 V, every drawn block extracted"; \
	  $(SIGNOFF) sim signoff/kash.toml isolation --corner ff_hot --at vout_v=0.75 --at vmid_v=0.375; } | tee runs/isolation_field.txt

buffer-sweep: sequencer
	@mkdir -p runs
	{ echo "# make buffer-sweep: buffer error from 40 to 720 mV without mismatch, every drawn block extracted"; \
	  for corner in tt ss_cold ff_hot; do \
	    $(SIGNOFF) sim signoff/kash.toml buffer_dc --corner $$corner --samples 0 --at vlo=0.04 --at vhi=0.72; \
	  done; } | tee runs/buffer_dc_wide.txt

# Crossings and planted copies, outside CI; results are kept under runs/, misses too
.PHONY: crossings system-planted startup-planted
PLANTED_ROOT ?= /tmp/kash-planted
CROSSINGS_ROOT ?= /tmp/kash-crossings
CROSSINGS := ss_hot ff_cold ff_hot_low_rail ss_cold_low_passives ff_hot_high_passives
CROSSING_BENCHES := rectifier_dc discharge "startup --at ramp_us=1,100" restart \
	"buffer_loop --at vin=0.05,0.3,0.52,0.72" buffer_dc isolation
STARTUP_PLANTS := startup_never_released reference_resistor_tenth core_diode_open

crossings: sequencer layout
	@mkdir -p runs
	{ echo "# make crossings: each block's shortest bench at the crossings of benches/crossings.toml"; \
	  echo "# Every drawn block is its extraction (\"Configured netlists\"), the sequencer its cell netlist."; \
	  echo "# The sequencer's only transistor bench is the system testbench (about 35 minutes a run), so it is left out."; \
	  echo "# buffer_dc runs without mismatch, which leaves out its only row (buffer_error, 5 mV over every sample), so error_mv is printed unjudged."; \
	  run=0; for crossing in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	    run=$$((run + 1)); echo "## $$crossing: $$bench"; \
	    $(SIGNOFF) sim -j 1 benches/crossings.toml $$bench --corner $$crossing --samples 0 \
	      --out $(CROSSINGS_ROOT)/run$$run 2>&1 || echo "## exit status $$?"; \
	  done; done; } | tee runs/crossings.txt

system-planted: sequencer
	@mkdir -p runs $(PLANTED_ROOT)
	tests/planted/run_copy.sh tests/planted/system_selects_swapped.patch "system --corner tt" \
	  > $(PLANTED_ROOT)/system_selects_swapped.txt 2>&1 & \
	tests/planted/run_copy.sh tests/planted/system_tie_on_inp.patch "system --corner tt" \
	  > $(PLANTED_ROOT)/system_tie_on_inp.txt 2>&1 & \
	wait
	{ echo "# make system-planted: system bench at tt on planted copies of kash_top, every drawn block extracted"; echo; \
	  cat $(PLANTED_ROOT)/system_selects_swapped.txt $(PLANTED_ROOT)/system_tie_on_inp.txt; } \
	  | tee runs/system_planted_runs.txt

startup-planted:
	@mkdir -p runs
	{ echo "# make startup-planted: startup bench at ramp_us 1 and 100 on planted copies of the reference's schematic (--schematic)"; echo; \
	  for plant in $(STARTUP_PLANTS); do \
	    tests/planted/run_copy.sh tests/planted/$$plant.patch \
	      "startup -j 1 --corner tt,ss_cold,ff_hot --samples 0 --at ramp_us=1,100 --schematic" 2>&1; \
	  done; } | tee runs/startup_planted_runs.txt

# Buffer error over 100 mismatch samples at the two extreme corners, outside CI
.PHONY: buffer-mismatch
RECORDS_ROOT ?= /tmp/kash-records
buffer-mismatch: sequencer
	@mkdir -p runs
	{ echo "# make buffer-mismatch: buffer error with seeds 1 to 100 over both input ranges at ss_cold and ff_hot, every drawn block extracted"; \
	  for corner in ss_cold ff_hot; do for range in "vlo=0.05 --at vhi=0.3" "vlo=0.3 --at vhi=0.6"; do \
	    $(SIGNOFF) sim -j 2 signoff/kash.toml buffer_dc --corner $$corner --samples 100 --at $$range \
	      --out $(RECORDS_ROOT)/buffer 2>&1 || echo "## exit status $$?"; \
	  done; done; } | tee runs/buffer_mismatch.txt

# The drawn buffer's error spread against its schematic's, outside CI. Each
# finger of the drawn devices draws its own mismatch, so the samples differ
# one by one, and only the spread is compared.
.PHONY: buffer-sigma
buffer-sigma: sequencer layout
	@mkdir -p runs
	rm -rf $(RECORDS_ROOT)/sigma_extracted $(RECORDS_ROOT)/sigma_schematic
	$(SIGNOFF) sim -j 4 signoff/kash.toml buffer_dc --corner tt --samples 100 --at vlo=0.3 --at vhi=0.6 \
	  --out $(RECORDS_ROOT)/sigma_extracted > /dev/null
	$(SIGNOFF) sim -j 4 signoff/kash.toml buffer_dc --corner tt --samples 100 --at vlo=0.3 --at vhi=0.6 --schematic \
	  --out $(RECORDS_ROOT)/sigma_schematic > /dev/null
	{ echo "# Generated by make buffer-sigma (benches/buffer_sigma.py): buffer_dc at tt over 0.3 to 0.6 V, mismatch seeds 1 to 100,"; \
	  echo "# once with every drawn block extracted and once with every block its schematic (--schematic)."; \
	  echo "# Each figure is the level error of largest magnitude of the eleven in that sample's run, signed (test_out - vout)."; \
	  $(PYTHON) benches/buffer_sigma.py $(RECORDS_ROOT)/sigma_extracted $(RECORDS_ROOT)/sigma_schematic; } > runs/buffer_sigma.txt

# Parasitic bipolars, the bank's temperature coefficient and the least link
# amplitude, outside CI; results are kept under runs/
.PHONY: bipolar-cost bank-tempco amplitude-corners

bipolar-cost: layout
	@mkdir -p runs
	{ echo "# make bipolar-cost: the extracted core with the kit's pnp_05v5 and npn_05v5 scaled to the drawn p+ and n+ areas, 1.5 MOhm and 40 pF"; \
	  for corner in tt ff_hot; do \
	    $(SIGNOFF) sim -j 1 benches/records.toml bipolar_cost --corner $$corner --samples 0 \
	      --out $(RECORDS_ROOT)/bipolar_$$corner 2>&1 || echo "## exit status $$?"; \
	    echo "## $$corner, every figure the deck printed"; \
	    grep -E '^[a-z0-9_]+ += ' $(RECORDS_ROOT)/bipolar_$$corner/spec/bipolar_cost/$$corner/run.log; \
	  done; } | tee runs/bipolar_cost.txt

bank-tempco: layout
	@mkdir -p runs
	{ echo "# make bank-tempco: each bank code through its switch (schematic) with the kit's res_xhigh_po body coefficient applied by hand,"; \
	  echo "# and the extracted core's reading into the code as simulated and as corrected, 40 pF"; \
	  for corner in tt ss_cold ff_hot; do \
	    $(SIGNOFF) sim -j 1 benches/records.toml bank_tempco --corner $$corner --samples 0 \
	      --out $(RECORDS_ROOT)/bank_$$corner 2>&1 || echo "## exit status $$?"; \
	    echo "## $$corner, every figure the deck printed"; \
	    grep -E '^[a-z0-9_]+ += ' $(RECORDS_ROOT)/bank_$$corner/spec/bank_tempco/$$corner/run.log; \
	  done; } | tee runs/bank_tempco.txt

# 10 mV steps, and 2 mV from 120 to 180 mV where vout crosses 100 mV
CORNER_AMPLITUDES := 0.1,0.11,$(shell seq -s, 0.12 0.002 0.18),0.19,0.2,0.21,0.22,0.23,0.24,0.25,0.26,0.27,0.28,0.29,0.3

amplitude-corners: layout
	@mkdir -p runs
	{ echo "# Generated by make amplitude-corners: rectifier_dc on the extracted core into 1.5 MOhm and 40 pF, 1 kOhm a side, link from 100 to 300 mV peak"; \
	  echo "# signoff sim judges each row of rectifier_dc at every run, whatever its corner and amplitude. Sign-off runs 200 mV only, and the typical rows at tt only, so it never sees the misses below."; \
	  for corner in tt ss_cold ff_hot; do \
	    echo "## $$corner"; \
	    $(SIGNOFF) sim -j 2 signoff/kash.toml rectifier_dc --corner $$corner --samples 0 --at amplitude=$(CORNER_AMPLITUDES) \
	      --out $(RECORDS_ROOT)/amplitude_$$corner 2>&1 || echo "## exit status $$?"; \
	    echo "## $$corner, every figure each run printed, and the least amplitude for 100 mV (benches/least_amplitude.py)"; \
	    $(PYTHON) benches/least_amplitude.py $(RECORDS_ROOT)/amplitude_$$corner/spec/rectifier_dc $$corner \
	      || echo "## exit status $$?"; \
	  done; } | tee runs/amplitude_corners.txt

# The transistor sequencer alone with the system testbench's tester pins and
# options, outside CI; results are kept under runs/
.PHONY: sequencer-alone
sequencer-alone: sequencer
	@mkdir -p runs
	{ echo "# make sequencer-alone: the sequencer's cell netlist as transistors, 20 fF on each select and buf_en, the system testbench's options, step limit and tester inputs, 4.3 ms"; \
	  echo "# events_off_edge counts output events missing, extra or off the clock edge that the RTL gives (benches/system_post.py --sequencer)"; \
	  $(SIGNOFF) sim -j 3 benches/records.toml sequencer_alone --corner tt,ss_cold,ff_hot --samples 0 \
	    --out $(RECORDS_ROOT)/sequencer_alone 2>&1 || echo "## exit status $$?"; \
	} | tee runs/sequencer_alone.txt

# Drawn blocks, one Magic script each
.PHONY: layout layout-plot
MAGIC_RC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
DRAWN := $(filter-out draw,$(basename $(notdir $(wildcard layout/*.tcl))))
# kash_top needs the sequencer's flow first, so it has its own target, layout-top
DRAWN := $(filter-out kash_top,$(DRAWN))

layout: $(DRAWN:%=build/layout/%.gds)
signoff: layout

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout; rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< > build/$*.magic.log 2>&1 \
	  || { cat build/$*.magic.log; exit 1; }
	@test -s $@ || { cat build/$*.magic.log; echo "no GDS written"; exit 1; }

TEST_PATH := test_buffer bias_reference load_bank test_mux

layout-plot: doc/rectifier_core_layout.png doc/test_path_layout.png

doc/rectifier_core_layout.png: build/layout/rectifier_core.gds layout/plot_layout.py
	$(KLAYOUT_PYTHON) layout/plot_layout.py $@ $<

doc/test_path_layout.png: $(TEST_PATH:%=build/layout/%.gds) layout/plot_layout.py
	$(KLAYOUT_PYTHON) layout/plot_layout.py $@ $(TEST_PATH:%=build/layout/%.gds)

# The whole IP as one hard block: the drawn blocks as make layout writes
# them and the sequencer as its flow routed it. The flow's GDS carries its
# pins on datatype 16 only, so the script draws them again as metal.
.PHONY: layout-top layout-density
SEQUENCER_GDS := build/flow/results/sky130hd/kash_sequencer/base/6_final.gds

layout-top: build/layout/kash_top.gds build/layout/kash_top.lef

$(SEQUENCER_GDS): build/kash_sequencer.spice
	$(PYTHON) flow/run_flow.py

build/layout/kash_top.gds: layout/kash_top.tcl layout/draw.tcl $(DRAWN:%=build/layout/%.gds) $(SEQUENCER_GDS)
	@mkdir -p build/layout; rm -f $@ build/layout/kash_top.lef
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< > build/kash_top.magic.log 2>&1 \
	  || { cat build/kash_top.magic.log; exit 1; }
	@test -s $@ && test -s build/layout/kash_top.lef || { cat build/kash_top.magic.log; echo "no GDS or LEF written"; exit 1; }

build/layout/kash_top.lef: build/layout/kash_top.gds

layout-density: build/layout/kash_top.gds layout/density.py
	$(KLAYOUT_PYTHON) layout/density.py $< kash_top

# The standard cells' name texts (83/44) are left out of the picture.
doc/kash_top_layout.png: build/layout/kash_top.gds layout/plot_layout.py
	$(KLAYOUT_PYTHON) -c "import klayout.db as db; layout = db.Layout(); layout.read('$<'); \
	  layout.clear_layer(layout.layer(83, 44)); layout.write('build/layout/kash_top_plot.gds')"
	$(KLAYOUT_PYTHON) layout/plot_layout.py $@ build/layout/kash_top_plot.gds

# Rectifier model, outside CI; results are kept under runs/, misses too
.PHONY: model-params model-record model-error model-sweep
MODEL_ROOT ?= /tmp/kash-model
MODEL_CORNERS := tt ss_cold ff_hot
RECORD_LOADS := 1.5e6,47e3,470e3,5e6,20e6
RECORD_AMPLITUDES := 0.1,0.125,0.15,0.175,0.2,0.225,0.25,0.275,0.3

model-params: layout
	$(SIGNOFF) sim -j 2 signoff/kash.toml model_fit --corner tt,ss_cold,ff_hot --samples 0 \
	  --out $(MODEL_ROOT)/params
	for corner in $(MODEL_CORNERS); do \
	  cp $(MODEL_ROOT)/params/spec/model_fit/$$corner/kash_params.txt model/kash_params_$$corner.txt || exit 1; \
	done

# Each point runs the fit and one transistor run of its own, two at a time
model-record: layout
	@mkdir -p runs
	{ echo "# make model-record: model_fit, the model (Icarus, parameters fitted at the corner) against the extracted core (ngspice), 40 pF, 1 kOhm a side, 2 ms"; \
	  echo "# Every corner runs the same grid, one load a run, and then the three load codes at 200 mV. signoff sim judges each row of model_fit at every run, whatever its corner, load and amplitude."; \
	  echo "# A grid run is one load, so error_pct, model_agreement and model_agreement_corners judge that point alone. model_output judges the model at 1.5 MOhm and the run's own amplitude, so the low amplitudes read misses that sign-off, at 200 mV, never sees."; \
	  for corner in $(MODEL_CORNERS); do \
	    echo "## $$corner, loads $(RECORD_LOADS) Ohm, amplitudes $(RECORD_AMPLITUDES) V"; \
	    $(SIGNOFF) sim -j 2 signoff/kash.toml model_fit --corner $$corner --samples 0 --at load=$(RECORD_LOADS) \
	      --at amplitude=$(RECORD_AMPLITUDES) --at tstop=2e-3 --out $(MODEL_ROOT)/record_$$corner 2>&1 || echo "## exit status $$?"; \
	  done; \
	  echo "## tt, ss_cold and ff_hot, the three load codes at 200 mV"; \
	  $(SIGNOFF) sim -j 2 signoff/kash.toml model_fit --corner tt,ss_cold,ff_hot --samples 0 --at tstop=2e-3 \
	    --out $(MODEL_ROOT)/record_codes 2>&1 || echo "## exit status $$?"; \
	} | tee runs/model_record.txt
	$(PYTHON) benches/model_error.py runs/model_record.txt > runs/model_error.txt

# The model's error over the record, without running it again
model-error:
	$(PYTHON) benches/model_error.py runs/model_record.txt > runs/model_error.txt

model-sweep:
	@mkdir -p runs $(MODEL_ROOT)
	iverilog -g2012 -o $(MODEL_ROOT)/kash_sweep.vvp model/kash_sweep_tb.sv model/kash_rectifier.sv
	set -o pipefail; { echo "# make model-sweep: the model alone (Icarus) with model/kash_params_tt.txt (tt), output against load and link amplitude over the range that make model-record compared"; \
	  vvp -n $(MODEL_ROOT)/kash_sweep.vvp +kash_params=model/kash_params_tt.txt; } | tee runs/model_sweep.txt

# Drain-current expressions at every corner, outside CI; the row is judged at tt
.PHONY: drain-corners
drain-corners: layout
	@mkdir -p runs
	{ echo "# make drain-corners: drain_model on the extracted core at each corner, every figure it printed"; \
	  for corner in tt ss_cold ff_hot; do \
	    echo "## $$corner"; \
	    $(SIGNOFF) sim -j 1 signoff/kash.toml drain_model --corner $$corner --samples 0 \
	      --out $(RECORDS_ROOT)/drain_$$corner >/dev/null 2>&1 || echo "## exit status $$?"; \
	    cat $(RECORDS_ROOT)/drain_$$corner/spec/drain_model/$$corner/command.log; \
	  done; } | tee runs/drain_corners.txt

# Datasheet curves from the recorded model and amplitude runs (needs matplotlib)
.PHONY: datasheet-plots
datasheet-plots:
	$(PYTHON) doc/plot_datasheet.py

# Sequencer testbench and reset test in Icarus, on the RTL and the cell netlist
.PHONY: sequencer-tb
sequencer-tb: sequencer
	$(PYTHON) benches/sequencer_tb.py

# The synthesized sequencer placed and routed by the stock OpenROAD flow on sky130hd, in build/flow
.PHONY: flow
flow: sequencer
	$(PYTHON) flow/run_flow.py

clean:
	rm -rf build

# Integrator's views of the hard block in one folder
.PHONY: views
VIEWS := build/views

views: layout-top
	rm -rf $(VIEWS); mkdir -p $(VIEWS)/model
	$(SIGNOFF) extract signoff/kash_top.toml kash_top
	cp build/layout/kash_top.gds build/layout/kash_top.lef build/extracted/kash_top.spice design/rectifier_wells.spice $(VIEWS)/
	$(PYTHON) benches/kash_top_sim.py build/extracted/kash_top.spice $(VIEWS)/kash_top_wells.spice --wells-path rectifier_wells.spice
	cp rtl/kash_top.bb.v $(VIEWS)/
	cp model/kash_rectifier.sv model/kash_params_*.txt $(VIEWS)/model/
	cp doc/datasheet.rst doc/datasheet_*.png doc/kash_top_layout.png $(VIEWS)/
	@echo "views written to $(VIEWS)"; ls -l $(VIEWS) $(VIEWS)/model

# Discharge screen on the whole circuit: the clock stopped in the fifth strobe
# and the link switched to 0 V, test_out against vout over 2 ms, outside CI
.PHONY: discharge-screen
discharge-screen: sequencer layout
	@mkdir -p runs
	{ echo "# make discharge-screen: system testbench to the fifth strobe, clock held high there, link at 0 V from 100 us later, 2 ms; every drawn block extracted, the sequencer as transistors"; \
	  $(SIGNOFF) sim -j 2 benches/records.toml discharge_screen --corner tt,ff_hot --samples 0 \
	    --out $(RECORDS_ROOT)/discharge_screen 2>&1 || echo "## exit status $$?"; \
	  for corner in tt ff_hot; do \
	    echo "## $$corner, every figure the deck printed"; \
	    grep -E '^[a-z0-9_]+ += ' $(RECORDS_ROOT)/discharge_screen/spec/discharge_screen/$$corner/run.log; \
	  done; } | tee runs/discharge_screen.txt

# Open-load settling after the vmid reading, at every corner, outside CI
.PHONY: open-settle
open-settle: sequencer layout
	@mkdir -p runs
	{ echo "# make open-settle: vout from the vmid reading at 1.5 MOhm to every load open, the mux closing on vout two clocks after the loads open;"; \
	  echo "# the IP wired as in kash_top with the selects from sources in place of the sequencer, every drawn block extracted, 40 pF"; \
	  echo "# settle_clocks counts the clocks after the mux closes before every later clock's mean stays within 1 mV of the last clock's"; \
	  $(SIGNOFF) sim -j 3 benches/records.toml open_settle --corner tt,ss_cold,ff_hot --samples 0 \
	    --out $(RECORDS_ROOT)/open_settle 2>&1 || echo "## exit status $$?"; } | tee runs/open_settle.txt

# Strap capacitances between the blocks, from the assembled extraction, into
# design/kash_top_wires.spice; run after a layout change, outside CI
.PHONY: strap-caps
strap-caps: layout layout-top
	for config in rectifier_core test_buffer bias_reference load_bank test_mux kash_top; do \
	  $(SIGNOFF) extract signoff/$$config.toml > /dev/null || exit 1; \
	done
	$(PYTHON) layout/strap_caps.py build/extracted --write design/kash_top_wires.spice \
	  --source "signoff extract of the assembled layout and of each drawn block, as committed with this file"

# Discharge against vout at ff_hot, behind the discharge screen's limit, outside CI
.PHONY: discharge-law
discharge-law: layout
	@mkdir -p runs
	{ echo "# make discharge-law: the discharge bench (link at 0 V, vout held, no load) on the extracted core at ff_hot, vout from 160 to 550 mV"; \
	  $(SIGNOFF) sim -j 2 signoff/kash.toml discharge --corner ff_hot --samples 0 --at vhold=0.16,0.2,0.25,0.3,0.35,0.45,0.55 \
	    --out $(RECORDS_ROOT)/discharge_law 2>&1 || echo "## exit status $$?"; } | tee runs/discharge_law.txt
