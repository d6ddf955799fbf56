# Katmar: 16-word x 16-bit SRAM macro on IHP SG13G2.
#   make sim    the macro at tt writes and reads a few words and prints them (minutes)
#   make test   what CI runs: the unit tests, then signoff on every configuration
#   make plots  redraws docs/*.png from the last `make test` run (needs matplotlib)

PYTHON ?= python3
CONFIGS := signoff/katmar.toml

.PHONY: all cells sim test unit signoff plots clean

all: cells

cells: cells/katmar_array.sp cells/katmar.sp benches/standby.sp benches/powerup.sp

cells/katmar_array.sp cells/katmar.sp: tools/gen_cells.py
	$(PYTHON) tools/gen_cells.py

benches/standby.sp benches/powerup.sp: tools/gen_benches.py benches/run.py
	$(PYTHON) tools/gen_benches.py

sim: cells
	signoff sim signoff/katmar.toml demo --corner tt
	@grep -h '^\(wrote\|read \)' build/signoff/katmar.sim.demo/spec/demo/tt/command.log

unit:
	$(PYTHON) -m pytest -q tests

signoff: cells
	@mkdir -p build
	@echo "---- signoff/pending: what is not met or not built yet"
	@cat signoff/pending
	@set -e; for c in $(CONFIGS); do \
	  signoff run $$c | tee build/signoff-$$(basename $$c .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$c .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || exit 1; \
	done

test: cells unit
	@mkdir -p build
	$(MAKE) signoff

plots:
	$(PYTHON) tools/plots.py build/signoff/katmar

clean:
	rm -rf build
