# ALFIQ receiver slice
PYTHON ?= python3
CONFIG := signoff/alfiq.toml

.PHONY: all test tables channel unit lane lane-behavioural signoff params offset

all: tables channel model

tables:
	$(PYTHON) tables/gen_tables.py

channel:
	$(PYTHON) channel/gen_channel.py

unit:
	$(PYTHON) -m pytest -q tests

# the typical transistor lane, with its figures and the eye plot; the lane trains the logic on the model first
lane: model/alfiq_model
	LANE_PLOT=$(CURDIR)/doc/eye_tt.png signoff sim $(CONFIG) lane --corner tt

# the lane on behavioural stand-ins (never in CI); TRANSISTOR="ctle vco" swaps blocks in
lane-behavioural:
	$(PYTHON) benches/behavioural/run.py --transistor $(TRANSISTOR)

signoff:
	signoff run $(CONFIG)
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# the mismatch runs of rows sampler_offset and pd_offset: 16 samples at tt, each with the comparators'
# trim search in the chain (an estimated 1.5 CPU hours a sample), too long for CI
offset:
	signoff sim benches/offset.toml offset --corner tt --samples 16 --out build/offset_run

# the model's parameters at tt, measured by the model bench's block runs (about 10 minutes)
params: build/params_tt.txt

build/params_tt.txt:
	signoff sim $(CONFIG) model --corner tt --out build/params_run
	cp build/params_run/spec/model/tt/params.txt $@

# what CI runs: every generated file rebuilt and unchanged, the unit tests, then sign-off
test: all
	git diff --exit-code -- tables channel
	$(MAKE) unit
	$(MAKE) model-test
	$(MAKE) logic-units
	$(MAKE) signoff

# MODEL
VERILATOR_INCLUDE := $(shell verilator --getenv VERILATOR_ROOT)/include
MODEL_BUILD := build/model
MODEL_CXX := g++ -std=c++17 -O2 -Wall -Wextra
MODEL_SOURCES := model/link.cpp model/parameters.cpp model/session.cpp model/verilated_logic.cpp
MODEL_LOGIC := $(MODEL_BUILD)/logic/libValfiq_logic.a $(MODEL_BUILD)/logic/libverilated.a
MODEL_INCLUDES := -Imodel -I$(MODEL_BUILD)/logic -isystem $(VERILATOR_INCLUDE) -isystem $(VERILATOR_INCLUDE)/vltstd
# the measured typical parameters once the block benches have written them (make params)
MODEL_PARAMS := $(if $(wildcard build/params_tt.txt),build/params_tt.txt,tests/cases/params_tt.txt)

.PHONY: model model-test logic-bench lock

$(MODEL_LOGIC) &: $(wildcard rtl/*.sv)
	rm -rf $(MODEL_BUILD)/logic
	mkdir -p $(MODEL_BUILD)
	verilator --cc -O3 --top-module alfiq_logic -Mdir $(MODEL_BUILD)/logic $(wildcard rtl/*.sv)
	$(MAKE) -C $(MODEL_BUILD)/logic -f Valfiq_logic.mk OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2

model/alfiq_model: model/main.cpp $(MODEL_SOURCES) $(wildcard model/*.h) $(MODEL_LOGIC)
	$(MODEL_CXX) $(MODEL_INCLUDES) -o $@ model/main.cpp $(MODEL_SOURCES) $(MODEL_LOGIC) -pthread

model: model/alfiq_model

# cold lock and re-lock at tt, and the training plot of the cold lock at +300 ppm
lock: model/alfiq_model build/params_tt.txt
	model/alfiq_model cold --params build/params_tt.txt --trace $(MODEL_BUILD)/cold_trace.csv
	model/alfiq_model relock --params build/params_tt.txt
	$(PYTHON) model/plot_training.py $(MODEL_BUILD)/cold_trace.csv doc/training_tt.png \
	  --title "Cold lock at +300 ppm on the link model, tt, CTLE boost 0"

# the model's blocks and measurements on signals with known answers (no logic)
model-test:
	mkdir -p $(MODEL_BUILD)
	$(MODEL_CXX) -Imodel -o $(MODEL_BUILD)/model_test tests/model/model_test.cpp model/link.cpp model/parameters.cpp
	$(MODEL_BUILD)/model_test tests/cases/params_tt.txt $(MODEL_BUILD)

# the logic's self-checking bench around the model
$(MODEL_BUILD)/logic_bench: tb/logic_bench.cpp $(MODEL_SOURCES) $(wildcard model/*.h) $(MODEL_LOGIC)
	$(MODEL_CXX) $(MODEL_INCLUDES) -o $@ tb/logic_bench.cpp $(MODEL_SOURCES) $(MODEL_LOGIC) -pthread

logic-bench: $(MODEL_BUILD)/logic_bench
	$(MODEL_BUILD)/logic_bench $(MODEL_PARAMS)

# LOGIC
LOGIC_BUILD := build/logic
LOGIC_SOURCES := $(wildcard rtl/*.sv)
SYSTEM_CASES := 0 1 2 3 4 5 6 7 8

# Icarus notes constant selects inside always_comb as "sorry" (a wider sensitivity list, not an error).
define icarus
iverilog -g2012 $(2) -o $(LOGIC_BUILD)/$(1) $(3) 2> $(LOGIC_BUILD)/$(1).log || { cat $(LOGIC_BUILD)/$(1).log; exit 1; }
grep -v 'sorry: constant selects in always_' $(LOGIC_BUILD)/$(1).log || true
endef

.PHONY: rtl-synth rtl-lint reset-test logic-units

rtl-synth:
	yosys -p "read_slang rtl/*.sv; synth -top alfiq_logic; check -assert"

rtl-lint:
	verilator --lint-only -Wall rtl/*.sv --top-module alfiq_logic

# prints reset_unknowns = N; fails only when the bench can't run
reset-test:
	mkdir -p $(LOGIC_BUILD)
	$(call icarus,reset_test,,tb/reset/reset_test.sv $(LOGIC_SOURCES))
	vvp -n $(LOGIC_BUILD)/reset_test > $(LOGIC_BUILD)/reset_test.out
	@grep '^reset_unknowns = [0-9][0-9]*$$' $(LOGIC_BUILD)/reset_test.out

# the logic's own unit benches, and the reset bench held to zero unknowns
logic-units: reset-test
	@grep -q '^reset_unknowns = 0$$' $(LOGIC_BUILD)/reset_test.out || { echo "reset bench: unknown outputs"; exit 1; }
	$(call icarus,decoder_test,,tb/units/decoder_test.sv rtl/phase_frequency_decoder.sv)
	vvp -n $(LOGIC_BUILD)/decoder_test
	$(call icarus,loop_filter_test,,tb/units/loop_filter_test.sv rtl/loop_filter.sv)
	vvp -n $(LOGIC_BUILD)/loop_filter_test
	$(call icarus,trim_search_test,,tb/units/trim_search_test.sv rtl/trim_search.sv)
	vvp -n $(LOGIC_BUILD)/trim_search_test
	$(call icarus,frequency_search_test,,tb/units/frequency_search_test.sv rtl/frequency_search.sv rtl/gray_counter_crossing.sv rtl/synchroniser.sv)
	vvp -n $(LOGIC_BUILD)/frequency_search_test
	for number in $(SYSTEM_CASES); do \
	  iverilog -g2012 -Psystem_test.CASE=$$number -o $(LOGIC_BUILD)/system_test_$$number \
	    tb/units/system_test.sv tb/units/slice_stub.sv $(LOGIC_SOURCES) 2> $(LOGIC_BUILD)/system_test.log \
	    || { cat $(LOGIC_BUILD)/system_test.log; exit 1; }; \
	  vvp -n $(LOGIC_BUILD)/system_test_$$number || exit 1; \
	done
