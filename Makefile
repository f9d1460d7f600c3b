PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/polar_gauge.toml
CROSSINGS := build/crossings/crossings.toml
CROSSINGS_CORES ?= 2
BROWNOUT := build/brownout/brownout.toml
BROWNOUT_CORES ?= 2
POWERCYCLE := build/powercycle/powercycle.toml
POWERCYCLE_CORES ?= 2
RECORD_CORES ?= 2

.PHONY: setup function test signoff devices slope-terms resistors layout layout-plot crossings brownout powercycle plots clean

$(PY): requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $(PY)

setup: $(PY)

# the main job: power-up from zero and the output currents at typical
function: $(PY) layout
	signoff sim $(CONFIG) function --corner tt --samples 0

test: $(PY)
	$(PY) -m pytest -q tests

# every check of the sign-off, whole; the last line must read SIGNOFF PASS to be signed off
signoff: $(PY) layout model
	signoff run $(CONFIG)

# single-device threshold check at ss, -40 C and 125 C (plain ngspice, outside the sign-off)
devices:
	cd benches/devices && ngspice -b device_check.sp

# the r1 unit's spread at each drawable width and the pnp pair's delta veb term by term (plain ngspice)
slope-terms:
	$(PYTHON) benches/devices/res_spread.py
	$(PYTHON) benches/devices/pnp_delta_veb.py

# the drawn core into build/layout; signoff builds nothing, so this runs before it
# it empties build/layout first, so no bench may run beside a target that depends on it
layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc core.tcl </dev/null
	for cell in $(or $(PG_CELLS),pg_pnp_array pg_ota_pair pg_res); do test -s build/layout/$$cell.mag || { echo "layout: $$cell.mag not written"; exit 1; }; done

# doc/core_layout.png from the drawn core; gds goes to build/layout-plot
layout-plot: layout
	klayout -zz -r doc/core_layout.py

# each block's shortest bench at the crossings of the ranges, outside CI
# signoff exits 1 on a miss, which the table records, so only a higher code stops it
crossings: layout $(PY)
	$(PY) crossings/make_config.py $(CROSSINGS)
	rm -f build/signoff/crossings/report.json
	signoff run -j $(CROSSINGS_CORES) $(CROSSINGS) || test $$? -eq 1
	$(PY) crossings/write_table.py $(CROSSINGS:.toml=.json) build/signoff/crossings/report.json doc/crossings.rst \
		--command "make crossings" --run "signoff run -j $(CROSSINGS_CORES) $(CROSSINGS)"

# the whole circuit through supply dips at slow and fast, outside CI; the record closes doc/crossings.rst
# signoff exits 1 on a miss, which the record keeps, so only a higher code stops it
brownout: layout $(PY)
	$(PY) crossings/brownout_config.py $(BROWNOUT)
	rm -f build/signoff/brownout/report.json
	signoff run -j $(BROWNOUT_CORES) $(BROWNOUT) || test $$? -eq 1
	$(PY) crossings/brownout_table.py $(BROWNOUT:.toml=.json) build/signoff/brownout/report.json doc/brownout.rst \
		--command "make brownout" --run "signoff run -j $(BROWNOUT_CORES) $(BROWNOUT)"

# power-up after a power-down, over supply falls and off times at slow, outside CI
# signoff exits 1 on a miss, which the record keeps, so only a higher code stops it
powercycle: layout $(PY)
	$(PY) crossings/powercycle_config.py $(POWERCYCLE)
	rm -f build/signoff/powercycle/report.json
	signoff run -j $(POWERCYCLE_CORES) $(POWERCYCLE) || test $$? -eq 1
	$(PY) crossings/powercycle_table.py $(POWERCYCLE:.toml=.json) build/signoff/powercycle/report.json doc/powercycle.rst \
		--command "make powercycle" --run "signoff run -j $(POWERCYCLE_CORES) $(POWERCYCLE)" \
		--circuit "the circuit of commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- spice layout benches signoff || echo ', with uncommitted changes')"

resistors: $(PY)
	$(PY) spice/gen_pg_res.py

plots: $(PY)
	$(PY) doc/plots.py

clean:
	rm -rf build

.PHONY: ctrl flow

# the controller's Icarus bench; a failed check stops make
ctrl:
	mkdir -p build/ctrl
	iverilog -g2012 -Wall -o build/ctrl/pg_test_ctrl_tb.vvp rtl/pg_test_ctrl.sv tests/ctrl/pg_test_ctrl_tb.sv
	vvp -n build/ctrl/pg_test_ctrl_tb.vvp

# the controller through the stock OpenROAD flow into build/flow; the flow bench reads its reports
flow:
	flow/run.sh

# the test controller for ngspice's d_cosim, read by the test-mode decks as $ROOT/build/pg_test_ctrl.vvp
.PHONY: cosim
cosim:
	mkdir -p build
	iverilog -g2012 -o build/pg_test_ctrl.vvp -s pg_test_ctrl_cosim benches/pg_test_ctrl_cosim.sv rtl/pg_test_ctrl.sv

# the 500-sample temperature-error yield of the model at slow, static and chopped, outside CI;
# it is judged against the transistor runs that make tempco-mismatch leaves in build/tempco_mismatch,
# and the chopped draws of vos_p and v_12 come from those runs too
.PHONY: yield tempco-mismatch
yield: $(PY) layout model
	$(PY) model/yield_record.py --samples 500 --seed 1 --cores $(RECORD_CORES) --also build/tempco_mismatch/tempco_seed2 \
		--also-chopped build/tempco_mismatch/tempco_chop_seed2

# the tempco bench, static and chopped, on the 30 slow samples at 1.62 V and on a second draw, beside the model,
# outside CI; it runs in model/budget.toml, where pg_mirrors stays a schematic, since the model's mirror terms need
# its devices
tempco-mismatch: $(PY) layout model
	$(PY) model/tempco_mismatch.py --cores $(RECORD_CORES) --seed 2

# the readout's fixed curvature term from the tempco bench at tt, 1.8 V, in the form measure/pgmeasure.py holds it
.PHONY: curvature
curvature: $(PY) layout
	$(PY) measure/curvature.py

# the verilog-a model, compiled for the model bench
.PHONY: model
model:
	mkdir -p build
	openvaf model/polar_gauge.va -o build/polar_gauge.osdi

# every sampled row on the draw that CI runs and on four more (signoff sim's --seed), outside CI;
# a bench's folder is kept until it runs again, so DRAW_BENCHES may name only the benches that changed
.PHONY: draws
DRAW_SEEDS ?= ci 2 3 4 5
DRAW_BENCHES ?= function startup tempco ota mirrors por
DRAWS_RECORD ?= doc/draws.rst
draws: $(PY) layout
	mkdir -p build/draws
	for bench in $(DRAW_BENCHES); do for seed in $(DRAW_SEEDS); do \
		signoff sim $(CONFIG) $$bench $$(test $$seed = ci || echo --seed $$seed) -j $(RECORD_CORES) \
			--out build/draws/$$seed/$$bench >>build/draws/draws.log 2>&1 || test $$? -eq 1 || exit 1; \
	done; done
	$(PY) doc/draws.py build/draws $(DRAWS_RECORD) --draws "$(DRAW_SEEDS)" --run "make draws" \
		--circuit "the circuit of commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- spice layout benches signoff || echo ', with uncommitted changes')"

# the temperature error over mismatch taken apart term by term, from the tempco bench's 30 samples; outside CI;
# the mirror devices' currents come from model/budget.toml, where pg_mirrors stays a schematic
.PHONY: budget
BUDGET_CORNER ?= slow
BUDGET_SEED ?= 1
BUDGET_SAMPLES ?= 30
budget: $(PY) layout
	$(PY) model/error_budget.py build/budget_$(BUDGET_CORNER)_$(BUDGET_SEED) --simulate --corner $(BUDGET_CORNER) \
		--samples $(BUDGET_SAMPLES) --seed $(BUDGET_SEED) --cores $(RECORD_CORES)
