# Huacol build

IVERILOG ?= iverilog
BUILD := build
LEVEL ?= 0.5

.PHONY: all rtl column test clean

all: rtl layout

# Layout of the comparator and trim array, and its plot
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT := $(BUILD)/layout/comparator.gds $(BUILD)/layout/trim.gds

layout: $(LAYOUT)

$(LAYOUT) &: layout/huacol_core.py spice/comparator.spice spice/trim.spice
	$(KLAYOUT_PYTHON) layout/huacol_core.py

plot: layout
	$(KLAYOUT_PYTHON) layout/plot.py

.PHONY: layout plot

rtl: $(BUILD)/rtl/trim_search.vvp

$(BUILD)/rtl/trim_search.vvp: rtl/trim_search.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $<

column: rtl
	signoff sim -j 1 signoff/huacol.toml column --corner tt --at level=$(LEVEL) --out $(BUILD)/column

# Records outside CI, each written into its note in doc/notes
# CORNERS, SAMPLES and SEED narrow a run, for example CORNERS=tt SAMPLES=2.
JOBS ?= 2
SIM_OPTIONS = $(strip $(if $(CORNERS),--corner $(CORNERS)) $(if $(SAMPLES),--samples $(SAMPLES)) $(if $(SEED),--seed $(SEED)))

define record_run
	@mkdir -p $(BUILD)
	python3 benches/record.py --revision > $(BUILD)/$(1).revision
	{ signoff sim -j $(JOBS) $(2) $(3) $(SIM_OPTIONS) --out $(BUILD)/$(1); echo $$? > $(BUILD)/$(1).status; } 2>&1 | tee $(BUILD)/$(1).log
	python3 benches/record.py $(1) $(BUILD)/$(1) $(BUILD)/$(1).log $$(cat $(BUILD)/$(1).status) doc/notes/$(1).rst \
		--figures $(4) --command "signoff sim -j $(JOBS) $(2) $(3) $(SIM_OPTIONS)" --source "$$(cat $(BUILD)/$(1).revision)"
endef

COLUMN_FIGURES := column.code column.held_mv column.column_swing_mv column.code_error_lsb column.trim_code
DECISION_FIGURES := decision.decision_ns decision.decision_rise_ns decision.decision_fall_ns decision.tail_margin_mv decision.trip_memory_mv
CROSSING_FIGURES := column.code column.code_error_lsb offset.offset_mv offset.code decision.decision_ns
CROSSING_FIGURES += trim.span_down_mv trim.span_up_mv trim.step0_mv trim.half_step_lsb trim.gap_lsb
CROSSING_FIGURES += trim.carry_worst_lsb trim.margin_mv noise.read_noise_mv noise.comparator_noise_mv
CROSSING_FIGURES += tail.tail_change_pct
comma := ,
empty :=
space := $(empty) $(empty)
figure_list = $(subst $(space),$(comma),$(strip $(1)))

mismatch_codes: rtl
	$(call record_run,mismatch_codes,benches/mismatch_codes.toml,column,$(call figure_list,$(COLUMN_FIGURES)))

dark_conversion: rtl
	$(call record_run,dark_conversion,benches/dark_conversion.toml,column,$(call figure_list,$(COLUMN_FIGURES)))

decision_mismatch: rtl
	$(call record_run,decision_mismatch,benches/decision_mismatch.toml,decision,$(call figure_list,$(DECISION_FIGURES)))

crossings: rtl
	$(call record_run,crossings,benches/crossings.toml,column offset decision trim noise tail,$(call figure_list,$(CROSSING_FIGURES)))

OVERDRIVE_FIGURES := $(foreach point,0 1 2 3 4 5 6,core.overdrive_$(point)_mv core.decision_$(point)_ns)

decision_overdrive: layout
	$(call record_run,decision_overdrive,signoff/comparator.toml --at od_points=7 --at od_first=-2,core,$(call figure_list,$(OVERDRIVE_FIGURES)))

.PHONY: mismatch_codes dark_conversion decision_mismatch crossings decision_overdrive

# Trim search benches and its flow, run into build/logic and build/flow
sar_bench sar_reset:
	python3 benches/logic_bench.py $@

flow:
	NUM_CORES=$(JOBS) bash flow/run.sh

.PHONY: sar_bench sar_reset flow

# Column model records, from one model-bench run
# MODEL_RUN names the run folder of a model-bench run (the folder that holds model_parameters.txt);
# without it a model-bench run at tt is made first. The pair 5 sigma comes from PAIRS_RUN, a pairs
# run folder, or from PAIR_SIGMA_MV.
MODEL_RUN ?=
PAIRS_RUN ?=
PAIR_SIGMA_MV ?=
MODEL_RECORDS_RUN := $(or $(MODEL_RUN),$(BUILD)/model_records/spec/model/tt)

model_records: rtl
	$(if $(MODEL_RUN),,signoff sim -j 1 signoff/huacol.toml model --corner tt --out $(BUILD)/model_records)
	python3 benches/model_records.py --run $(MODEL_RECORDS_RUN) \
		$(if $(PAIRS_RUN),--pairs-run $(PAIRS_RUN)) $(if $(PAIR_SIGMA_MV),--pair-sigma-mv $(PAIR_SIGMA_MV))

.PHONY: model_records

test:
	python3 -m pytest -v tests

clean:
	rm -rf $(BUILD)
