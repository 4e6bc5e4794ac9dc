# =============================================================================
# Makefile        benches, corners, tests and sign-off of the modulator
# =============================================================================

CONFIG  := signoff/modulator.toml
CORNERS := tt ss_cold ff_hot
LAYOUTS := $(patsubst %,build/layout/%.gds,ota integ1_sc integrator1)
PYTHON  ?= python3
SIGNOFF ?= signoff
MAGIC   ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Bench names are read from the configuration, so a bench added there gets its
# targets here. Benches without corners (logic, flow) have targets of their own.
BENCH_NAMES = $(shell $(PYTHON) -c 'import sys, tomllib; \
    benches = tomllib.load(open(sys.argv[1], "rb")).get("bench", []); \
    print(*(bench["name"] for bench in benches if ("no_corners" in bench) == (sys.argv[2] == "once")))' \
    $(CONFIG) $(1))
BENCHES      := $(call BENCH_NAMES,corners)
ONCE_BENCHES := $(filter-out logic flow,$(call BENCH_NAMES,once))

ifeq ($(strip $(BENCHES)),)
$(error no bench names could be read from $(CONFIG) with $(PYTHON))
endif

.PHONY: all check demo kit layout layout_figure merged logic signoff rate tones switch_floor overload crossings flow sweeps datasheet noise_table noise_check clean $(BENCHES) $(ONCE_BENCHES)

all: check

# -----------------------------------------------------------------------------
# Tests of the measurement code
# -----------------------------------------------------------------------------
check:
	$(SIGNOFF) validate $(CONFIG)
	$(PYTHON) -m pytest -q tests

# -----------------------------------------------------------------------------
# Kit, checked before any target that reads it
# -----------------------------------------------------------------------------
kit:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set: it must name the folder that holds the sky130A kit (/opt/pdk on the design machines)" >&2; exit 1; }
	@test -d "$(PDK_ROOT)/sky130A" || { echo "PDK_ROOT=$(PDK_ROOT) holds no sky130A kit" >&2; exit 1; }

# -----------------------------------------------------------------------------
# Layout, one Magic script a drawn cell
# -----------------------------------------------------------------------------
# Old GDS files go first, so every cell is drawn again.
layout: kit
	rm -f $(LAYOUTS)
	$(MAKE) $(LAYOUTS)

build/layout/integrator1.gds: build/layout/ota.gds build/layout/integ1_sc.gds

build/layout/%.gds: layout/%.tcl | kit
	mkdir -p build/layout && rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 || (tail -20 build/layout/$*.log; exit 1)
	test -s $@

# PNG of the first integrator for the datasheet, drawn by KLayout
layout_figure: kit build/layout/integrator1.gds
	$(PYTHON_EXE) layout/plot_layout.py build/layout/integrator1.gds doc/figures/integrator1_layout.png

# -----------------------------------------------------------------------------
# Simulated netlists of the drawn leaves
# -----------------------------------------------------------------------------
# Magic writes each finger as a device, which costs a third of the top level's
# run time, so the leaves are simulated with parallel fingers merged.
merged: layout
	$(SIGNOFF) extract layout/extract.toml ota integ1_sc
	mkdir -p build/merged
	for cell in ota integ1_sc; do \
	    $(PYTHON) layout/merge_parallel.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

# -----------------------------------------------------------------------------
# Whole modulator at tt, spectrum plot
# -----------------------------------------------------------------------------
demo: kit
	$(SIGNOFF) sim $(CONFIG) top_spectrum --corner tt --out build/demo
	$(PYTHON) post/plot_spectrum.py --commit $$(git rev-parse --short HEAD) --date $$(date -u +%F) \
	    build/demo/spec/top_spectrum/tt doc/figures/spectrum_tt.png

# -----------------------------------------------------------------------------
# One bench: make BENCH (all corners), make BENCH-CORNER, make BENCH-mc
# -----------------------------------------------------------------------------
# A corner runs the mismatch samples of the bench's rows as well, at that corner.
$(BENCHES): kit
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(subst $(space),$(comma),$(CORNERS)) --out build/bench/$@

$(foreach c,$(CORNERS),$(addsuffix -$(c),$(BENCHES))): kit
	$(SIGNOFF) sim $(CONFIG) $(subst -$(lastword $(subst -, ,$@)),,$@) \
	    --corner $(lastword $(subst -, ,$@)) --out build/bench/$@

$(addsuffix -mc,$(BENCHES)): kit
	$(SIGNOFF) sim $(CONFIG) $(@:-mc=) --corner tt --samples 10 --out build/bench/$@

$(ONCE_BENCHES): kit
	$(SIGNOFF) sim $(CONFIG) $@ --out build/bench/$@

comma := ,
space := $(empty) $(empty)

# -----------------------------------------------------------------------------
# Simulation rate of the whole modulator, 32 clocks
# -----------------------------------------------------------------------------
# The post script refuses a 32-clock record, so only the CPU time is read.
rate: kit
	-$(SIGNOFF) sim $(CONFIG) top_sine --corner tt,ss_cold --at nclk=32 --out build/rate
	grep -H "Total analysis time" build/rate/spec/top_sine/*/run.log

# -----------------------------------------------------------------------------
# Floor of the switch SFDR bench, resistors in place of the switches
# -----------------------------------------------------------------------------
switch_floor: kit
	$(SIGNOFF) sim benches/floor.toml switch_sfdr_linear --corner tt --out build/floor
	grep -H "Total analysis time" build/floor/spec/switch_sfdr_linear/tt/run.log

# -----------------------------------------------------------------------------
# Overload reset and recovery of the whole modulator at ss_cold, outside CI
# -----------------------------------------------------------------------------
# About 2300 clocks, near 25 CPU minutes.
overload:
	$(SIGNOFF) sim benches/overload.toml top_overload --corner ss_cold --out build/overload

# -----------------------------------------------------------------------------
# Shortest bench of each block at the crossings, outside CI
# -----------------------------------------------------------------------------
# A row missed here is printed and the loop goes on, because every figure is
# recorded in the design notes.
CROSSINGS        := ss_hot,ff_cold,ff_hot_low,ss_cold_passives_low,ff_hot_passives_high
CROSSING_BENCHES := bias_startup clock_gen comparator ota_op ota1_loop ota2_loop int1_op \
                    int1_resonator ota1_slew int1_settle switch_sfdr

crossings: kit
	for bench in $(CROSSING_BENCHES); do \
	    $(SIGNOFF) sim benches/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 \
	        --out build/crossings/$$bench; \
	done

# -----------------------------------------------------------------------------
# First integrator's ph2 noise by contributor, tt and ff_hot
# -----------------------------------------------------------------------------
NOISE_CORNERS := tt ff_hot

# A missed ota1_noise_share row must not stop the table. A run that fails
# leaves no raw files, and the script then fails on them.
noise_table:
	rm -rf build/noise_table
	-$(SIGNOFF) sim $(CONFIG) int1_noise --corner $(subst $(space),$(comma),$(NOISE_CORNERS)) \
	    --at table=1 --out build/noise_table
	$(PYTHON) post/noise_table.py $(foreach c,$(NOISE_CORNERS),build/noise_table/spec/int1_noise/$(c)_table_1.0) \
	    > build/noise_table/table.md
	cat build/noise_table/table.md

# -----------------------------------------------------------------------------
# Clocked check of the noise estimate's Cs1 term, tt
# -----------------------------------------------------------------------------
# 4112 clocks of integrator1 with a noise step every 4 ns, near two CPU hours.
# The source's size and step in the int1_noise run must match the deck's.
noise_check: kit merged
	rm -rf build/noise_check
	$(SIGNOFF) sim benches/checks.toml int1_noise --corner tt --at ref_sigma=6m --at ref_hold=4n \
	    --out build/noise_check/estimate
	$(SIGNOFF) sim benches/checks.toml int1_noise_tran --corner tt --out build/noise_check/tran
	cd post && $(PYTHON) noise_check.py ../build/noise_check/estimate/spec/int1_noise/tt_*/run.log \
	    ../build/noise_check/tran/spec/int1_noise_tran/tt | tee ../build/noise_check/check.txt

# -----------------------------------------------------------------------------
# SNDR of the ideal loop against tone frequency
# -----------------------------------------------------------------------------
tones:
	cd post && $(PYTHON) loop_tones.py

# -----------------------------------------------------------------------------
# Controller bench and reset test in Icarus
# -----------------------------------------------------------------------------
logic:
	SIGNOFF_DIR=build/logic bash tb/logic.sh

# -----------------------------------------------------------------------------
# Controller through the stock OpenROAD flow, into build/flow
# -----------------------------------------------------------------------------
flow: kit
	flow/run.sh

# -----------------------------------------------------------------------------
# Datasheet tables and plots from a sign-off run (RUN=build/signoff by default)
# -----------------------------------------------------------------------------
# The files name the run by commit and date, never by its folder. Both come
# from the run.txt that .ci/run leaves in the run folder, or else from the
# clone that holds the folder and the time of its values.csv.
RUN        ?= build/signoff
RUN_COMMIT ?= $(shell sed -n 's/^commit = //p' $(RUN)/run.txt 2>/dev/null || \
                  git -C $(RUN) rev-parse --short HEAD 2>/dev/null)
RUN_DATE   ?= $(shell sed -n 's/^date = //p' $(RUN)/run.txt 2>/dev/null || \
                  date -u -r $(RUN)/modulator/spec/values.csv +%F 2>/dev/null)
RUN_NAME    = --commit "$(RUN_COMMIT)" --date "$(RUN_DATE)"

datasheet:
	@test -n "$(RUN_COMMIT)" -a -n "$(RUN_DATE)" || { echo "datasheet: no commit or date for $(RUN), give RUN_COMMIT=HASH RUN_DATE=YYYY-MM-DD" >&2; exit 1; }
	$(PYTHON) post/results_table.py --rst $(RUN_NAME) $(CONFIG) $(RUN)/modulator/spec/values.csv > doc/results_modulator.rst
	$(PYTHON) post/results_table.py --rst $(RUN_NAME) signoff/integrator1.toml $(RUN)/integrator1/spec/values.csv > doc/results_integrator1.rst
	$(PYTHON) post/datasheet_tables.py $(RUN_NAME) $(RUN)/modulator/spec doc
	$(PYTHON) post/plot_spectrum.py $(RUN_NAME) $(RUN)/modulator/spec/top_spectrum/tt doc/figures/spectrum_tt.png
	$(PYTHON) post/plot_x1.py $(RUN_NAME) $(RUN)/modulator/spec/top_sine/tt tt doc/figures/x1_tt.png
	$(PYTHON) post/plot_loop_gain.py $(RUN_NAME) doc/figures/ota1_loop_gain.png "OTA1 loop gain in ph2, both leaves extracted" \
	    $(foreach c,$(CORNERS),$(RUN)/modulator/spec/ota1_loop/$(c))

# -----------------------------------------------------------------------------
# Sign-off, as CI runs it
# -----------------------------------------------------------------------------
signoff: kit merged
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/integrator1.toml

clean:
	rm -rf build

# -----------------------------------------------------------------------------
# Model SNDR against amplitude and tone frequency, every corner
# -----------------------------------------------------------------------------
# Each corner's parameters come from a model bench run, which is made first
# when build/sweeps holds none (about 5 CPU minutes a corner). signoff sim
# exits non-zero on a missed row, so only missing parameters stop the sweep.
SWEEP_CORNERS := tt ss_cold ff_hot

sweeps: kit
	for corner in $(SWEEP_CORNERS); do \
	    parameters=build/sweeps/$$corner/spec/model/$$corner/model_parameters.json; \
	    test -s $$parameters || \
	        $(SIGNOFF) sim $(CONFIG) model --corner $$corner --out build/sweeps/$$corner; \
	    test -s $$parameters || exit 1; \
	done
	cd post && $(PYTHON) model_sweeps.py ../build/sweeps/results ../doc/figures \
	    $(foreach c,$(SWEEP_CORNERS),$(c)=../build/sweeps/$(c)/spec/model/$(c))
