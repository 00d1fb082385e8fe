# plumram: the main job and the tests. Needs ngspice 45, the IHP SG13G2 kit under PDK_ROOT and the
# `signoff` command on PATH; Python packages: see requirements.txt.
SIGNOFF ?= signoff
CONFIG  := signoff/plumram.toml
PYTHON  ?= python3

.PHONY: all generate check-generated pytest test signoff crossings clean

# The main job: the whole macro, every block as transistors, writes words and reads them back at tt.
all: check-generated
	$(SIGNOFF) sim $(CONFIG) write_read --corner tt
	@grep -E '^(write|read) word|errors' build/signoff/plumram.sim.write_read/spec/write_read/tt/run.log

# Decks and netlists typed out by script.
generate:
	$(PYTHON) cells/gen_core.py
	$(PYTHON) benches/gen_macro.py

# The committed generated files equal what their generators write now.
check-generated:
	@rm -rf build/gencheck && mkdir -p build/gencheck && cp -r cells benches build/gencheck/
	@cd build/gencheck && $(PYTHON) cells/gen_core.py >/dev/null && $(PYTHON) benches/gen_macro.py >/dev/null
	@diff -r -q cells build/gencheck/cells && diff -r -q benches build/gencheck/benches \
	  || { echo "generated files differ from their generators: run make generate"; exit 1; }
	@echo "generated files are current"

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

test: check-generated pytest signoff

clean:
	rm -rf build
