# plumram: the main job and the tests. Needs ngspice 45, the IHP SG13G2 kit under PDK_ROOT and the
# `signoff` command on PATH; Python packages: see requirements.txt.
SIGNOFF ?= signoff
CONFIG  := signoff/plumram.toml
PYTHON  ?= python3

.PHONY: all generate check-generated pytest pin-timing test signoff signoff-column layout extract crossings bist reset-test standby-pattern model-runs flow routed-netlist plots standby-temp clean

# The main job: the whole macro as transistors (the drawn column from its extraction, so the layout
# is built first) writes words and reads them back at tt.
all: check-generated layout
	$(SIGNOFF) sim $(CONFIG) write_read --corner tt
	@grep -E '^(write|read) word|errors' build/signoff/plumram.sim.write_read/spec/write_read/tt/run.log

# Decks and netlists typed out by script.
generate:
	$(PYTHON) cells/gen_core.py
	$(PYTHON) benches/gen_macro.py
	$(PYTHON) benches/gen_pin_timing.py
	$(PYTHON) benches/gen_standby_pattern.py
	$(PYTHON) scripts/bist_netlist.py --top plumram_testmux --gates rtl/plumram_testmux.sv --split-supply --out cells/plumram_testmux.sp
	$(PYTHON) benches/gen_bist_power_up.py
	$(PYTHON) benches/gen_mode_change.py

# The committed generated files equal what their generators write now (the routed controller,
# cells/plumram_bist_ctrl_routed.sp, is held to the flow's own netlist by the flow bench).
check-generated:
	@rm -rf build/gencheck && mkdir -p build/gencheck && cp -r cells benches build/gencheck/
	@cd build/gencheck && $(PYTHON) cells/gen_core.py >/dev/null && $(PYTHON) benches/gen_macro.py >/dev/null \
	  && $(PYTHON) benches/gen_pin_timing.py >/dev/null && $(PYTHON) benches/gen_standby_pattern.py >/dev/null \
	  && $(PYTHON) ../../scripts/bist_netlist.py --top plumram_testmux --gates ../../rtl/plumram_testmux.sv \
	       --source rtl/plumram_testmux.sv --split-supply --out cells/plumram_testmux.sp >/dev/null \
	  && $(PYTHON) benches/gen_bist_power_up.py >/dev/null && $(PYTHON) benches/gen_mode_change.py >/dev/null
	@diff -r -q cells build/gencheck/cells && diff -r -q benches build/gencheck/benches \
	  || { echo "generated files differ from their generators: run make generate"; exit 1; }
	@echo "generated files are current"

# The drawn column (layout/column.py, klayout.db): its GDS, the schematic that LVS compares it with
# (cells/column.sp less the estimated BL wire xwbl, an ideal element) and the picture in doc/.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
layout: build/layout/column.gds build/layout/column.lvs.sp

build/layout/column.gds: layout/column.py
	$(KLAYOUT_PYTHON) layout/column.py $@

build/layout/column.lvs.sp: cells/column.sp
	@mkdir -p $(dir $@)
	grep -v '^xwbl ' $< > $@

doc/column_layout.png: build/layout/column.gds layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py $< $@

# The column's extracted netlist (build/extracted/column.spice), read by the tests
extract: layout
	$(SIGNOFF) extract signoff/column.toml column

# The column's own sign-off: DRC, LVS, extraction and column_rw at five corners on the extraction.
signoff-column: layout
	$(SIGNOFF) run signoff/column.toml

pytest:
	$(PYTHON) -m pytest -q tests

# Setup and hold of the synchronous pins at the five corners (outside CI; doc/blocks.md, pin contract)
PIN_CORNERS ?= tt ss_hot ss_cold ff_hot fs_hot
pin-timing: layout
	@for c in $(PIN_CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) pin_timing --corner $$c --out build/pin_timing/$$c >/dev/null 2>&1 & \
	done; wait; status=0; for c in $(PIN_CORNERS); do \
	  log=$$(ls build/pin_timing/$$c/spec/pin_timing/*/run.log 2>/dev/null | head -1); \
	  if [ -z "$$log" ] || ! grep -q '^hold_d_ns' "$$log"; then echo "$$c: no result"; status=1; continue; fi; \
	  echo "$$c: $$(grep -hE '^(setup|hold)_' $$log | tr '\n' ' ')"; \
	  if grep -qE '^(setup|hold)_[a-z]+_ns = 99' "$$log"; then status=1; fi; \
	done; exit $$status

# The self-test logic in Icarus: its self-checking bench around the core's model, and its reset test
bist:
	bash tb/run_bist.sh
reset-test:
	bash tb/run_reset.sh

# One column's standby current against its count of cells holding 0 at tt and ff_hot (outside CI):
# doc/standby_pattern.md (the run named) and model/standby_pattern.csv, which the model reads.
SP_CORNERS := tt ff_hot
standby-pattern: layout
	@for c in $(SP_CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) standby_pattern --corner $$c --out build/standby_pattern/$$c >/dev/null 2>&1 & \
	done; wait
	$(PYTHON) scripts/standby_pattern.py --command "make standby-pattern" \
	  $(foreach c,$(SP_CORNERS),$(c)=build/standby_pattern/$(c)/spec/standby_pattern/$(c)/run.log)

# Records on the model (outside CI): all ones, all zeros, March C-, retention sweeps and DRV at the
# skewed processes, with their transistor parameter runs; results in doc/model_runs.md
model-runs: layout
	SIGNOFF=$(SIGNOFF) $(PYTHON) model/model_runs.py

# The self-test logic through OpenROAD-flow-scripts (flow/run.sh; outputs in build/flow)
flow:
	bash flow/run.sh

# The controller's routed netlist as SPICE for the transistor decks (cells/plumram_bist_ctrl_routed.sp),
# written from the flow's final netlist; the flow bench fails while the committed one differs
routed-netlist: flow
	cp build/flow/plumram_bist_ctrl_routed.sp cells/plumram_bist_ctrl_routed.sp

# Datasheet data and figures from a sign-off run's folder (doc/data/*.csv, doc/*.png):
# make plots RESULTS=/tmp/ci/main/build/signoff/plumram RESULTS_COMMIT=d5e9f22
RESULTS        ?= build/signoff/plumram
RESULTS_COMMIT ?= $(shell git describe --always --dirty)
plots:
	$(PYTHON) scripts/collect_results.py $(RESULTS) --commit $(RESULTS_COMMIT)
	$(PYTHON) scripts/datasheet_plots.py

# Standby current against temperature at tt (outside CI; about 6 minutes a temperature, 2 cores).
# signoff sim exits non-zero when the 27 C row meets the other temperatures: the collector judges
# the run (a missing log or figure fails it)
standby-temp: layout
	-$(SIGNOFF) sim $(CONFIG) standby --corner tt --at temp=-40,27,85,125 -j 2 --out build/standby_temp
	$(PYTHON) scripts/collect_results.py --standby-temp build/standby_temp --commit $(RESULTS_COMMIT)

signoff: layout
	$(SIGNOFF) run $(CONFIG)

# Block benches at the corner crossings outside CI; results in doc/crossings.md. Subsets:
# make crossings BENCHES="control_tt replica_tt" CORNERS="sf_cold_lv"
crossings:
	SIGNOFF=$(SIGNOFF) $(PYTHON) scripts/crossings.py -j 3 \
	  $(if $(BENCHES),--benches "$(BENCHES)") $(if $(CORNERS),--corners "$(CORNERS)")

test: check-generated layout extract pytest signoff-column layout-rules signoff

clean:
	rm -rf build

# The project's own measure of LU.b and the wide-line spacing on the drawn column (doc/blocks.md).
.PHONY: layout-rules
layout-rules: layout
	$(PYTHON) scripts/layout_rules.py build/layout/column.gds --expect Metal2,Metal3
