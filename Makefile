PDK_ROOT ?= /opt/pdk
STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
VENV     := .venv
PYTHON   := $(VENV)/bin/python
CONFIGS  := $(sort $(wildcard signoff/*.toml))
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
BENCH    ?= func
CORNER   ?= tt

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv seq seq-tb flow layout layout-plot model test pytest signoff demo sim crossings plots clean
.PHONY: model-thd model-selectivity model-lpstep curves pilot-sweep codes trim-samples settle-offset row-table

all: seq layout model

# PYTHON ENVIRONMENT
venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# SEQUENCER NETLISTS
# ammof_seq.spice is the mapped netlist on the kit's transistor-level cells; the benches use
# ammof_seq_cosim.spice, which runs the same netlist's Liberty functions in Icarus (see doc/failures.md).
seq: build/seq/ammof_seq.spice build/seq/ammof_seq_cosim.spice
build/seq/stdcell_typ.lib: $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
	mkdir -p build/seq
	cp $< $@
build/seq/ammof_seq.json: rtl/ammof_seq.sv scripts/synth_seq.ys build/seq/stdcell_typ.lib
	TMPDIR=/tmp yosys -q -l build/seq/synth.log scripts/synth_seq.ys
build/seq/ammof_seq.spice: build/seq/ammof_seq.json scripts/seq_to_spice.py
	python3 scripts/seq_to_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@
build/seq/ammof_seq_flat.v: build/seq/ammof_seq.json scripts/seq_flat.ys
	TMPDIR=/tmp yosys -q scripts/seq_flat.ys
build/seq/ammof_seq.vvp: sim/ammof_seq_cosim.v build/seq/ammof_seq_flat.v
	iverilog -o $@ $^
build/seq/ammof_seq_cosim.spice: build/seq/ammof_seq.vvp scripts/seq_cosim_spice.py
	python3 scripts/seq_cosim_spice.py $< $@

# SEQUENCER TESTBENCH AND FLOW
# The testbench runs on the RTL and on the mapped netlist, the reset test on the mapped netlist. The flow
# places and routes the mapped netlist in build/flow.
seq-tb: build/seq/ammof_seq.json
	scripts/seq_tb.sh
flow: build/seq/ammof_seq.json
	scripts/flow_seq.sh

# MO-CCCA CORE LAYOUT
# The kit's PCells need KLayout's own Python, which the virtual environment does not hold.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
layout: build/layout/ammof_mocca_core.gds
build/layout/ammof_mocca_core.gds: scripts/layout_mocca_core.py scripts/layout_rules.py spice/ammof_mocca_core.spice
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT_PYTHON) scripts/layout_mocca_core.py $@ \
	    > build/layout/ammof_mocca_core.rules.txt || { rm -f $@; exit 1; }
	cat build/layout/ammof_mocca_core.rules.txt
layout-plot: layout
	$(KLAYOUT_PYTHON) scripts/plot_layout.py build/layout/ammof_mocca_core.gds doc/mocca_core_layout.png

# VERILOG-A MODEL
model: build/model/ammof_filter.osdi
build/model/ammof_filter.osdi: model/ammof_filter.va
	mkdir -p build/model
	openvaf $< -o $@

# MODEL RECORDS
# Too long for CI. Each runs the model with the parameters that one model command run wrote (MODEL_RUN) and
# writes its section of doc/model_records.md, with the commit, also when it fails.
MODEL_RUN ?= build/run_model_tt/spec/model/tt
model-thd model-selectivity model-lpstep: model-%: venv model
	$(PYTHON) -m ammof_meas.records $* --run $(MODEL_RUN) --record-file doc/model_records.md --out build/records

# TESTS AND SIGN-OFF
test: pytest signoff

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: venv all
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1; \
	    tail -n 60 build/$$(basename $$config .toml).signoff.log; \
	    verdict=$$(tail -n 1 build/$$(basename $$config .toml).signoff.log); \
	    case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

# ONE BENCH
demo: venv all
	signoff sim signoff/ammof.toml func --corner tt

sim: venv all
	signoff sim signoff/ammof.toml $(BENCH) --corner $(CORNER)

# CROSSINGS
# Outside CI, because CI runs every signoff/*.toml. The run's status is kept until the record is written,
# so that a miss still leaves its record.
CROSSINGS        := signoff/crossings/ammof_crossings.toml
CROSSING_CORNERS := slow_cold_high_supply,fast_hot_low_supply,slow_hot,slow_fast_passives,fast_slow_passives
CROSSING_BENCHES := front bias ls supmon ota mocca_k loop capbank outmirror ac
CROSSING_RUN     := signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j 2 --out build/crossings

crossings: venv
	mkdir -p build
	status=0; $(CROSSING_RUN) > build/crossings.log 2>&1 || status=$$?; \
	cat build/crossings.log; \
	$(PYTHON) scripts/crossings_record.py --config $(CROSSINGS) --corners $(CROSSING_CORNERS) \
	    --log build/crossings.log --status $$status --spec build/crossings/spec \
	    --command "$(CROSSING_RUN)" > build/crossings.md || exit 1; \
	mv build/crossings.md doc/crossings.md; \
	exit $$status

# DATASHEET PLOT
# From the last signoff run's ac bench at tt.
plots: venv
	$(PYTHON) scripts/plot_response.py build/signoff/ammof/spec/ac/tt doc/bp_response.png

# DATASHEET RUNS
# Outside CI, like the crossings. Each target keeps its runs under build/datasheet and writes doc/ only when
# every run gave its figures.
DATASHEET     := signoff/datasheet/ammof_datasheet.toml
SHEET_RUNS    := build/datasheet
SHEET_CORNERS := tt,slow,fast
SHEET_SIM     := signoff sim $(DATASHEET)

curves: venv all
	$(SHEET_SIM) transfer --corner tt --out $(SHEET_RUNS)/curves_transfer
	$(SHEET_SIM) wake --corner tt --out $(SHEET_RUNS)/curves_wake
	$(SHEET_SIM) ac --corner tt --out $(SHEET_RUNS)/curves_ac
	$(SHEET_SIM) pilot_ipd --corner tt --out $(SHEET_RUNS)/curves_pilot_ipd
	$(PYTHON) scripts/plot_curves.py --transfer $(SHEET_RUNS)/curves_transfer/spec/transfer/tt \
	    --wake $(SHEET_RUNS)/curves_wake/spec/wake/tt --pilot-ipd $(SHEET_RUNS)/curves_pilot_ipd/spec/pilot_ipd/tt \
	    --out doc
	$(PYTHON) scripts/plot_response.py $(SHEET_RUNS)/curves_ac/spec/ac/tt doc/bp_response.png

PILOT_RUN := $(SHEET_SIM) pilot --corner $(SHEET_CORNERS) -j 2 --out $(SHEET_RUNS)/pilot

pilot-sweep: venv all
	$(PILOT_RUN)
	$(PYTHON) scripts/datasheet_tables.py pilot --pilot $(SHEET_RUNS)/pilot/spec/pilot \
	    --corners $(SHEET_CORNERS) --command "make pilot-sweep ($(PILOT_RUN))" > $(SHEET_RUNS)/pilot_sweep.md
	mv $(SHEET_RUNS)/pilot_sweep.md doc/pilot_sweep.md

CODES_SUPPLY   := $(SHEET_SIM) supply_codes --corner $(SHEET_CORNERS) -j 2 --out $(SHEET_RUNS)/supply_codes
CODES_TRANSFER := $(SHEET_SIM) transfer --corner $(SHEET_CORNERS) -j 2 --out $(SHEET_RUNS)/transfer

codes: venv all
	$(CODES_SUPPLY)
	$(CODES_TRANSFER)
	$(PYTHON) scripts/datasheet_tables.py codes --supply $(SHEET_RUNS)/supply_codes/spec/supply_codes \
	    --transfer $(SHEET_RUNS)/transfer/spec/transfer --corners $(SHEET_CORNERS) \
	    --command "make codes ($(CODES_SUPPLY); $(CODES_TRANSFER))" > $(SHEET_RUNS)/codes.md
	mv $(SHEET_RUNS)/codes.md doc/codes.md

TRIM_RUN := $(SHEET_SIM) trim_steady --corner slow,fast --samples 30 -j 2 --out $(SHEET_RUNS)/trim

trim-samples: venv all
	$(TRIM_RUN)
	$(PYTHON) scripts/datasheet_tables.py trim --trim $(SHEET_RUNS)/trim/spec/trim_steady --corners slow,fast \
	    --command "make trim-samples ($(TRIM_RUN))" > $(SHEET_RUNS)/trim_samples.md
	mv $(SHEET_RUNS)/trim_samples.md doc/trim_samples.md

# The wake_offset bench on the codes that CI does not run, at a 10 ns step because the 100 ns of its CI runs
# stopped once at the photodiode node on the 50 kHz code.
OFFSET_SIM    := signoff sim signoff/ammof.toml wake_offset --corner $(SHEET_CORNERS) --at max_step=10n -j 4
OFFSET_RUN_50  := $(OFFSET_SIM) --at f0_khz=50 --at q_nominal=0.707,1,3 --at sign=-1,1 --out $(SHEET_RUNS)/offset_50
OFFSET_RUN_200 := $(OFFSET_SIM) --at f0_khz=200 --at q_nominal=3 --at sign=-1,1 --out $(SHEET_RUNS)/offset_200
OFFSET_RUN_0707 := $(OFFSET_SIM) --at f0_khz=100,200 --at q_nominal=0.707 --at sign=-1,1 --out $(SHEET_RUNS)/offset_0707

settle-offset: venv all
	status=0; $(OFFSET_RUN_50) || status=$$?; $(OFFSET_RUN_200) || status=$$?; $(OFFSET_RUN_0707) || status=$$?; \
	$(PYTHON) scripts/datasheet_tables.py settle --offset $(SHEET_RUNS)/offset_50/spec/wake_offset \
	    $(SHEET_RUNS)/offset_200/spec/wake_offset $(SHEET_RUNS)/offset_0707/spec/wake_offset \
	    --cases 50:0.707,50:1,50:3,100:0.707,200:0.707,200:3 --corners $(SHEET_CORNERS) \
	    --command "make settle-offset ($(OFFSET_RUN_50); $(OFFSET_RUN_200); $(OFFSET_RUN_0707))" \
	    > $(SHEET_RUNS)/settle_offset.md \
	    || exit 1; \
	mv $(SHEET_RUNS)/settle_offset.md doc/settle_offset.md; \
	exit $$status

clean:
	rm -rf build

# ROW TABLE
# The datasheet's table of every row, each with its source, from the last `make test` (signoff run of
# signoff/ammof.toml). RUN must name that run and its commit. VALUES may point at another run's values.csv.
VALUES ?= build/signoff/ammof/spec/values.csv
row-table: venv
	@test -n "$(RUN)" || { echo "row-table: set RUN to the command and commit of the run" >&2; exit 1; }
	$(PYTHON) scripts/results_table.py --config signoff/ammof.toml --datasheet \
	    --values $(VALUES) --run "$(RUN)" --into doc/datasheet.md
