# Katmar: 16-word x 16-bit SRAM macro on IHP SG13G2.
#   make sim    the macro at tt writes and reads a few words and prints them (minutes)
#   make test   what CI runs: the unit tests, then signoff on every configuration
#   make venv   build/venv from requirements.txt (what CI installs)
#   make layout the drawn core into build/gds/, and docs/layout.png (needs matplotlib)
#   make rules  the project's LU.b and wide-line spacing figures on the core's GDS
#   make plots  redraws docs/*.png from the last `make test` run and the model sweep (needs matplotlib)
#   make model-sweep  the model against supply and code, outside CI (docs/model_sweep_tt.md)
#   make crossings  the corner crossings, outside CI (about 70 core-minutes)

PYTHON ?= build/venv/bin/python
CONFIGS := signoff/katmar_array.toml signoff/katmar.toml

.PHONY: all cells sim test unit signoff plots clean crossings venv layout gds rules model-sweep

all: cells

cells: cells/katmar_array.sp cells/katmar.sp benches/blk_decoder.sp

cells/katmar_array.sp cells/katmar.sp &: tools/gen_cells.py
	$(PYTHON) tools/gen_cells.py

benches/blk_decoder.sp: tools/gen_benches.py
	$(PYTHON) tools/gen_benches.py

sim: cells gds
	signoff sim signoff/katmar.toml demo --corner tt
	@grep -h '^\(wrote\|read \)' build/signoff/katmar.sim.demo/spec/demo/tt/command.log

unit:
	$(PYTHON) -m pytest -q tests

signoff: cells gds rules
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

# Corner crossings, outside CI: each block's shortest bench once at each crossing of
# signoff/katmar_crossings.toml, three runs at a time, one core each. Tables and logs go to
# build/crossings/ (one BENCH.CORNER.md and .log each, and status); any failed run or missed
# row fails the target after all have run. access takes --samples 2, the fewest that draw
# mismatch, and --at temp, as its rows would add the other end of the temperature range.
crossings: cells
	@rm -rf build/crossings && mkdir -p build/crossings
	@for c in ss_hot_lv:125 ff_hot_lv:125 ss_bcs:-40 ff_wcs:125; do \
	  echo "access $${c%%:*} --samples 2 --at temp=$${c##*:}"; done > build/crossings/jobs
	@for b in blk_replica powerup; do for c in ss_hot_lv ff_hot_lv ss_bcs ff_wcs; do \
	  echo "$$b $$c"; done; done >> build/crossings/jobs
	@for c in ss_cold_hv ff_cold_lv; do echo "powerup $$c"; done >> build/crossings/jobs
	@for b in snm write_margin; do for c in ss_hot_lv ff_hot_lv ss_bcs ff_wcs; do \
	  echo "$$b $$c --samples 50"; done; done >> build/crossings/jobs
	@xargs -P 3 -L 1 sh -c '\
	  b=$$0; c=$$1; shift; out=build/signoff/katmar_crossings.sim.$$b.$$c; log=build/crossings/$$b.$$c.log; \
	  cmd="signoff sim signoff/katmar_crossings.toml $$b --corner $$c $$* -j 1 --out $$out"; \
	  echo "$$cmd" > $$log; echo "started $$(date -u "+%Y-%m-%d %H:%M:%S") UTC" >> $$log; \
	  /usr/bin/time -f "cpu %U s user, %S s system; wall %e s" $$cmd >> $$log 2>&1; rc=$$?; \
	  echo "ended $$(date -u "+%Y-%m-%d %H:%M:%S") UTC, exit $$rc" >> $$log; \
	  cp $$out/spec/table.md build/crossings/$$b.$$c.md 2>/dev/null; \
	  echo "$$b $$c exit $$rc" >> build/crossings/status; \
	  echo "$$b $$c: exit $$rc"; exit $$rc' < build/crossings/jobs; \
	rc=$$?; sort build/crossings/status; \
	test $$(grep -c "exit 0$$" build/crossings/status) -eq $$(wc -l < build/crossings/jobs) && test $$rc -eq 0

# the distribution's python3 refuses pip (PEP 668): a virtual environment
venv: build/venv/bin/python

build/venv/bin/python: requirements.txt
	/usr/bin/python3 -m venv build/venv
	build/venv/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

# the drawn core: build/gds/katmar_{bitcell,precharge,array}.gds
gds:
	$(PYTHON) layout/katmar_array.py build/gds

layout:
	$(PYTHON) layout/katmar_array.py build/gds docs/layout.png

# the project's own LU.b and wide-line spacing figures on the array's GDS
rules: gds
	$(PYTHON) -m measure.layout_rules build/gds/katmar_array.gds katmar_array

plots:
	$(PYTHON) tools/plots.py build/signoff/katmar build/model_sweep/model_sweep.csv

# The model at 1.08, 1.2 and 1.32 V, two mismatch samples, every code; outside CI (about 20
# core-minutes a corner). docs/model_sweep_CORNER.md records the runs, failed ones too.
SWEEP_CORNERS ?= tt
model-sweep: cells gds
	@mkdir -p build/model_sweep
	@rc=0; for c in $(SWEEP_CORNERS); do \
	  $(PYTHON) model/sweep.py --corner $$c --out build/model_sweep/$$c || rc=1; \
	  cp build/model_sweep/$$c/model_sweep.md docs/model_sweep_$$c.md; \
	done; \
	cp build/model_sweep/tt/model_sweep.csv build/model_sweep/model_sweep.csv 2>/dev/null; exit $$rc

clean:
	rm -rf build
