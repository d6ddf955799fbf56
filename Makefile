# Katmar: 16-word x 16-bit SRAM macro on IHP SG13G2.
#   make sim    the macro at tt writes and reads a few words and prints them (minutes)
#   make test   what CI runs: the unit tests, then signoff on every configuration
# Longer sweeps (results recorded in docs/sweeps.md):
#   make sweep-crossings   each block bench at the corner crossings outside the locked corners

PYTHON ?= python3
CONFIGS := signoff/katmar.toml

.PHONY: all cells sim test unit signoff sweep-crossings clean

all: cells

cells: cells/katmar_array.sp cells/katmar.sp

cells/katmar_array.sp cells/katmar.sp: tools/gen_cells.py
	$(PYTHON) tools/gen_cells.py

sim: cells
	signoff sim signoff/katmar.toml demo --corner tt

unit:
	$(PYTHON) -m pytest -q tests

signoff: cells
	@set -e; for c in $(CONFIGS); do \
	  signoff run $$c | tee build/signoff-$$(basename $$c .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$c .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || exit 1; \
	done

test: cells unit
	@mkdir -p build
	$(MAKE) signoff

clean:
	rm -rf build
