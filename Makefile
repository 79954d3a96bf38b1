.PHONY: all logic flow stimulus layout kit-cells logic-test test tt schematic review crossings settle-crossings boot-crossings mismatch plots model-record clean

BENCHES = settle levels random wake pd hold noise ron bbm outcap stress model

all: logic flow stimulus layout kit-cells

# the kit's standard cells that the benches run, as Magic extracts them from the kit's layout, for the model
# bench's own decks (signoff supplies them to the other benches through signoff/include/kit_cells.toml)
KIT_CELLS = $(shell sed -n 's/^name = "\(sky130_fd_sc_hd__[a-z0-9_]*\)"$$/\1/p' signoff/include/kit_cells.toml)

kit-cells: build/kit_cells/stamp

build/kit_cells/stamp: signoff/include/kit_cells.toml
	rm -rf build/kit_cells
	signoff extract signoff/hairlineladder.toml $(KIT_CELLS)
	mkdir -p build/kit_cells
	for cell in $(KIT_CELLS); do cp build/extracted/$$cell.spice build/kit_cells/; done
	touch $@

# layout: the drawn core, written by a KLayout script (PYTHON_EXE is a Python with the klayout module)
PYTHON_EXE ?= python3

layout: build/gds/hll_core.gds

build/gds/hll_core.gds: layout/hll_core.py blocks/hll_bank_p.sp blocks/hll_bank_n.sp blocks/hll_clamp.sp blocks/hll_string.sp
	$(PYTHON_EXE) layout/hll_core.py $@

# logic: synthesised control logic, for the Icarus benches and the flow
logic: build/logic/hll_ctrl.v

build/logic/hll_ctrl.v: rtl/hll_ctrl.sv flow/synth.tcl
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -c flow/synth.tcl

# flow: the logic placed and routed by the stock OpenROAD flow, written as a SPICE netlist of kit cells with
# its extracted wiring for the transistor benches
FLOW_RESULTS = build/flow/results/sky130hd/hll_ctrl/base
LIBERTY_TT = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

flow: build/logic/hll_ctrl.sp

$(FLOW_RESULTS)/6_final.spef: build/logic/hll_ctrl.v flow/config.mk flow/constraint.sdc flow/clock_root.tcl flow/run.sh
	rm -rf build/flow
	flow/run.sh build/flow

build/logic/hll_ctrl_routed.json: $(FLOW_RESULTS)/6_final.spef
	TMPDIR=/tmp yosys -q -p 'read_liberty -lib $(LIBERTY_TT); read_verilog $(FLOW_RESULTS)/6_final.v; hierarchy -check -top hll_ctrl; write_json $@'

build/logic/hll_ctrl.sp: build/logic/hll_ctrl_routed.json $(FLOW_RESULTS)/6_final.spef tools/netlist_spice.py
	python3 tools/netlist_spice.py build/logic/hll_ctrl_routed.json $(FLOW_RESULTS)/6_final.spef $@

# bench stimulus and code lists
stimulus: build/stimulus/settle.sp

build/stimulus/settle.sp: tools/stimulus.py
	python3 tools/stimulus.py build/stimulus

# Icarus benches on the RTL and on the synthesised netlist
logic-test: logic
	tests/logic/run.sh

test: logic-test
	python3 -m pytest -q tests

# every bench once at the typical corner
tt: all
	status=0; for bench in $(BENCHES); do signoff sim signoff/hairlineladder.toml $$bench --corner tt --samples 0 || status=1; done; exit $$status

# every bench that holds the core, on the schematic at its rows' corners, against the extracted core of the
# last signoff run (RUNS); too long for CI beside sign-off, so its table is recorded
SCHEMATIC_BENCHES = settle levels random wake pd hold noise ron outcap stress

schematic: all
	signoff sim signoff/hairlineladder.toml $(SCHEMATIC_BENCHES) --samples 0 --schematic \
	  --out build/signoff/schematic
	python3 tools/core_table.py signoff/hairlineladder.toml build/signoff/schematic/spec/values.csv $(RUNS)/values.csv

clean:
	rm -rf build

# design-review runs, recorded in doc/design_review.rst
REVIEW = signoff sim tests/cases/review/review.toml

# copies of the benches in build/review, their includes moved two folders down
REVIEW_PATHS = -e 's|^\.include \.\./blocks/|.include ../../blocks/|' -e 's|^\.include hll_|.include ../../benches/hll_|' \
	-e 's|^\.include \.\./build/|.include ../|'

build/review/noise_all_low.sp: benches/noise.sp
	mkdir -p build/review
	sed -e 's/^vsel8 sel8 0 {vdd}$$/vsel8 sel8 0 0/' $(REVIEW_PATHS) $< > $@
	grep -q '^vsel8 sel8 0 0$$' $@

# the averaging window half a period later
build/review/pd_shift.sp: benches/pd.sp
	mkdir -p build/review
	sed -e 's|^\.include \.\./build/stimulus/pd.sp|.include ../stimulus/pd_shift.sp|' $(REVIEW_PATHS) $< > $@
	grep -q '^.include ../stimulus/pd_shift.sp' $@

# a bootstrapped gate of the code-8 switches left at vss instead of its forcing source
build/review/noise_boost_vss.sp: benches/noise.sp
	mkdir -p build/review
	sed -e 's/^rforce0 force0 /rforce0 0 /' $(REVIEW_PATHS) $< > $@
	grep -q '^rforce0 0 xanalog.pboost8 ' $@

# the clamp driver's input tied low in a copy of the macro
build/review/pd_clamp_dead.sp: benches/pd.sp blocks/hairlineladder.sp blocks/hll_analog.sp
	mkdir -p build/review
	sed -e 's/^xdriveclamp clamp /xdriveclamp vss /' -e 's|^\.include hll_|.include ../../blocks/hll_|' \
	    blocks/hll_analog.sp > build/review/hll_analog_clamp_dead.sp
	grep -q '^xdriveclamp vss ' build/review/hll_analog_clamp_dead.sp
	sed -e 's|^\.include hll_analog.sp|.include hll_analog_clamp_dead.sp|' -e 's|^\.include \.\./build/|.include ../|' \
	    blocks/hairlineladder.sp > build/review/hairlineladder_clamp_dead.sp
	grep -q '^.include hll_analog_clamp_dead.sp' build/review/hairlineladder_clamp_dead.sp
	sed -e 's|^\.include \.\./blocks/hairlineladder.sp|.include hairlineladder_clamp_dead.sp|' $(REVIEW_PATHS) $< > $@
	grep -q '^.include hairlineladder_clamp_dead.sp' $@

# the model bench with every code's step shape taken from the full-scale steps (a deliberate test bug)
build/review/tools/model_bench.py: tools/model_bench.py tools/netlists.py tools/sampling.py tools/stimulus.py tools/stress.py \
    tests/cases/review/model_full_scale_shape.patch
	rm -rf build/review/tools
	mkdir -p build/review/tools
	cp tools/model_bench.py tools/netlists.py tools/sampling.py tools/stimulus.py tools/stress.py build/review/tools/
	patch -d build/review -p1 < tests/cases/review/model_full_scale_shape.patch

REVIEW_DECKS = build/review/noise_all_low.sp build/review/noise_boost_vss.sp build/review/pd_shift.sp build/review/pd_clamp_dead.sp \
    build/review/tools/model_bench.py

review: all $(REVIEW_DECKS)
	! $(REVIEW) noise_all_low --corner tt > build/review/noise_all_low.txt 2>&1
	grep -q 'gate node .* sits' build/review/noise_all_low.txt
	! $(REVIEW) noise_boost_vss --corner tt > build/review/noise_boost_vss.txt 2>&1
	grep -q 'gate node pboost8_boost sits .* from its source' build/review/noise_boost_vss.txt
	$(REVIEW) pd_clamp_dead --corner tt > build/review/pd_clamp_dead.txt 2>&1
	grep -q 'outputs not clamped to vmid' build/signoff/review.sim.pd_clamp_dead/spec/pd_clamp_dead/tt/run.log
	! grep -q '^i_na' build/signoff/review.sim.pd_clamp_dead/spec/pd_clamp_dead/tt/run.log
	$(REVIEW) runt --corner ss_cold
	$(REVIEW) pd_shift --corner tt
	$(REVIEW) pd_shift --corner ff_hot
	$(REVIEW) pd_boosted --corner ff_hot
	$(REVIEW) model_full_scale_shape --corner ss_cold > build/review/model_full_scale_shape.txt 2>&1
	cat build/review/model_full_scale_shape.txt
	grep -Eq 'err3_mv=([1-9][0-9]*\.|[1-9]$$)' build/review/model_full_scale_shape.txt

# each block's shortest bench at the crossings of the specification's ranges, recorded in doc/crossings.rst
CROSSINGS = signoff sim tests/cases/crossings/crossings.toml
CROSSING_CORNERS = ss_hot,ff_low_supply,ss_cold_passives_low,ff_hot_passives_high

crossings: all
	mkdir -p build/crossings
	status=0; for bench in ron bbm noise hold settle; do \
	  $(CROSSINGS) $$bench --corner $(CROSSING_CORNERS) --out build/signoff/crossings_$$bench \
	    > build/crossings/$$bench.txt 2>&1 || status=1; grep '^row' build/crossings/$$bench.txt; done; exit $$status

# settle, with its switch timing, at every other corner of the grid of process, supply and temperature,
# recorded in doc/crossings.rst
SETTLE_CROSSINGS = ss_hot,ff_low_supply,ss_cold_passives_low,ff_hot_passives_high,ff_cold,tt_cold_low_supply
SETTLE_CROSSINGS := $(SETTLE_CROSSINGS),tt_hot_low_supply,tt_cold_high_supply,tt_hot_high_supply,ss_cold_high_supply,ss_hot_high_supply,ff_cold_low_supply

settle-crossings: all
	mkdir -p build/crossings
	$(CROSSINGS) settle --corner $(SETTLE_CROSSINGS) -j 6 --out build/signoff/crossings_settle_grid \
	  > build/crossings/settle_grid.txt 2>&1; status=$$?; grep '^row' build/crossings/settle_grid.txt; exit $$status

# the bootstrap's own crossings, recorded in doc/crossings.rst: stress at ff, 1.98 V, -40 C and hold at ss, 1.62 V, 85 C
boot-crossings: all
	mkdir -p build/crossings
	status=0; \
	$(CROSSINGS) stress --corner ff_cold --out build/signoff/crossings_stress > build/crossings/stress.txt 2>&1 || status=1; \
	$(CROSSINGS) hold --corner ss_hot --out build/signoff/crossings_hold > build/crossings/hold.txt 2>&1 || status=1; \
	grep '^row' build/crossings/stress.txt build/crossings/hold.txt; exit $$status

# settle over 10 fixed-seed mismatch samples at tt, and hold at tt and ff_hot, recorded in doc/crossings.rst
mismatch: all
	mkdir -p build/mismatch
	signoff sim tests/cases/mismatch/mismatch.toml settle hold --corner tt --samples 10 -j 6 --out build/signoff/mismatch \
	  > build/mismatch/mismatch.txt 2>&1; status=$$?; \
	signoff sim tests/cases/mismatch/mismatch.toml hold --corner ff_hot --samples 10 -j 6 --out build/signoff/mismatch_ff_hot \
	  >> build/mismatch/mismatch.txt 2>&1 || status=1; cat build/mismatch/mismatch.txt; exit $$status

# the plots of doc/plots, drawn from the run folders of the last signoff run of signoff/hairlineladder.toml;
# the noise spectrum can come from another run of the noise bench
RUNS = build/signoff/hairlineladder/spec
NOISE_RUNS = $(RUNS)

plots: layout stimulus
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	python3 tools/plots.py doc/plots $(RUNS) $(NOISE_RUNS)
	$(PYTHON_EXE) tools/layout_plot.py build/gds/hll_core.gds doc/plots/layout.png 1600

# the model over 20,000 random codes at each corner, with the parameters of the model bench in RUNS
model-record: stimulus
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	python3 tools/model_record.py $(RUNS) build/model doc/plots/model_record.png
