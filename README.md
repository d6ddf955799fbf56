# Katmar

Katmar is a 16-word x 16-bit single-port synchronous SRAM macro on IHP SG13G2 for automotive
controllers: 1.08 to 1.32 V, -40 to 125 C. It is hand-written ngspice SPICE in sg13_lv devices
and cap_cmim. Two things set it apart from a plain 6T macro: the ST-1 Schmitt-trigger bit cell,
whose feedback NMOS raises the mid-node of the pull-down stack of the inverter that holds a 1, so
that a read cannot flip it; and a replica-timed sense enable whose delay is set by three TRIM
pins, which a March C- self-test picks for each part (the tester programs the first passing
code plus two, saturating at 7).

```
 CLK CE WE A3..0 D15..0                                  TRIM2..0
   |   |  |   |     |                                        |
 [katmar_reg x22: capture on CLK rise]                       |
   |        |       |                                        |
 [katmar_ctrl]--WLEN--> [katmar_decoder: predecode, NAND, WL drivers] --WL0..15--+
   |  |  |  \--RWL-------> [katmar_replica: replica WL, RBL, cells, MIM trim, detector]
   |  |  |                         |RDONE (back to ctrl)                          |
   |  |  +--PRE_B--> [katmar_array: 16x16 katmar_bitcell + 16 katmar_precharge] <-+
   |  +--WPULSE--> [katmar_wdrv x16] <==BL/BLB==> array <==BL/BLB==> [katmar_sa x16]
   +--SAE---------------------------------------------------------------> SA --> [katmar_dout x16] --> Q15..0
```

Ports of `.subckt katmar` (cells/katmar.sp): `CLK CE WE A0 A1 A2 A3 D0..D15 Q0..Q15 TRIM0 TRIM1
TRIM2 VDD VSS`. A cycle starts at CLK's rising edge; CE = 1 runs it, WE = 1 writes D to word A,
WE = 0 reads word A to Q, which holds until the next read.

## Results

Every figure below is from one run, **run B**: `signoff run signoff/katmar.toml` of
2026-12-25, started 06:18 UTC, on the schematic netlists (no layout is drawn yet, so no row is
judged on an extracted array, though access_time and bitline_differential name one); nothing is
from a model, which is not built yet. "Worst" is the value the row is judged on, "where" its
corner, temperature and mismatch sample. The verdict of run B: SIGNOFF OPEN (all that failed is
in signoff/pending).

| row (locked unless marked) | limit | worst | where | range over the runs | status |
|---|---|---|---|---|---|
| first_trim_code | <= 5 | 0 | every run (20) | 0 | met, schematic |
| access_time | <= 5 ns | 1.713 ns | ss_cold, -40 C, sample 1 | 0.668-1.713 ns | met, schematic array |
| access_time_stretch | <= 3 ns | 1.713 ns | ss_cold, -40 C, sample 1 | | met (stretch) |
| bitline_differential | >= 100 mV | 297.4 mV | sf_cold, 125 C, sample 2 | 297-466 mV | met, schematic array |
| read_snm (mean - 3 sigma, 50 samples) | >= 100 mV | 208.4 mV | fs_hot | 208-378 mV | met, schematic |
| write_margin (mean - 3 sigma, 50 samples) | >= 150 mV | 260.9 mV | sf_cold | 261-741 mV | met, schematic |
| standby_current | <= 15 uA | 7.94 uA | ff_hot (array 2.07, periphery 5.87) | | met, schematic |
| standby_current_stretch | <= 3 uA | 7.94 uA | ff_hot | | missed (stretch; pending) |
| supply_current | <= 0.3 mA | 0.2413 mA | tt | | met, schematic |
| model_access | <= 10 % | - | | | not built (pending) |
| function_typical | 0 wrong bits | 0 | tt, 16 words, 32 reads | | met, schematic |
| function_corners | 0 wrong bits | 0 | every corner, 2 samples | | met, schematic |
| startup | 0 errors | 0 | every corner | | met, schematic |
| bist_bench, bist_reset | 0 | - | | | not built (pending) |
| flow_violations, flow_setup_slack, flow_hold_slack | 0 / >= 0 ns | - | | | not built (pending) |
| checkerboard_wordlines (project) | 0 wrong-wordline cycles | 0 | tt | | met, schematic |
| edges_wordlines (project) | 0 | 0 | every corner, 2 samples | | met, schematic |
| function_code2 (project) | 0 wrong bits at code 2 | 0 | every corner, -40 and 125 C | | met, schematic |
| replica_skew (project) | within 20 ps | -4.92 ps | ss_cold, -40 C, sample 2 | -4.9 to 1.5 ps | met, schematic |
| trim_step_low (project) | share >= 0.5 | 0.924 | ss_cold | 0.924-0.964 | met, schematic |
| trim_step_high (project) | share <= 1.5 | 1.053 | ss_cold | 1.023-1.053 | met, schematic |

Budgets of the plan (architecture, "Budgets"), from run B unless named: CLK to WLEN 0.247-0.623 ns
(budget 0.55 ns, missed at ss_cold: pending), CLK to WL15 0.373-0.924 ns (0.95 ns), WL15 to SAE
0.170-0.454 ns (1.0 ns), bit-line split at the first passing code 232-369 mV on the column bench,
SA offset sigma 7.7-8.9 mV (12 mV; blk_sa_offset at ss_cold, two mismatch samples of 30 SAs
each, `signoff sim` of 2026-12-25 06:49 UTC, schematic), supply peak at the end of a write 1.443 mA (tt), time points a macro cycle
102-115 (100: missed, pending).

Run times (wall, from each run folder's file times, run B with 8 runs at a time on 8 cores):
access 152-327 s a run (20 runs), checkerboard 1116 s (one run; 115 points and 16.9 s a cycle),
checkerboard_edges 197-322 s (10), checkerboard_code2 199-267 s (10), supply 204 s, standby
156 s, powerup 64-84 s (5; both as command benches of the runner in run B, since made plain decks
of the same circuit and stimulus), blk_replica 146-268 s (5), snm 1-3 s and write_margin 1 s a
sample (250 each). The whole run B: 28.5 minutes wall, 207 CPU-minutes. The cost trial before
the checkerboard (`trial` bench, tt, 4 operations and a closing no-op): 106 points and 25.2 s a
cycle.

`.ci/run` on a clean clone (2026-12-25, started 07:00 UTC, empty HOME): 80 unit tests passed,
then the same sign-off verdict and the same figures as run B (standby printed to more digits:
7.94023 uA), 28.4 minutes wall, 205 CPU-minutes; standby and powerup ran there as plain decks,
162 s and 69-88 s.

## Set-up and use

On a fresh machine of this project's kind (ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`,
KLayout and Magic as `signoff` uses them, and `signoff`), these commands do all the set-up and
work:

    make venv    # build/venv from /usr/bin/python3 and requirements.txt (numpy, scipy, pytest, klayout)
    make sim     # the macro at tt writes four words and reads them back, printing both (3.5 min)
    make test    # what CI runs: the unit tests, the layout and its rules, then `signoff run` on every configuration

`.ci/run` installs make, python3 and python3-venv by apt, builds the virtual environment, checks
that ngspice, signoff and the kit are there, then runs `make test`. The distribution's python3
refuses pip (PEP 668), so every Python step of the Makefile and of the command benches runs
build/venv/bin/python. Outside CI: `make layout` draws the core into build/gds/ and
docs/layout.png, `make rules` prints the project's LU.b and wide-line spacing figures on the
core's GDS, `make plots` redraws the datasheet's plots from the last sign-off run (these two
need requirements-docs.txt in the environment), `make crossings` runs the corner crossings
(docs/crossings.md).

The project needs **signoff**, the sign-off command installed on this machine (`signoff help`).
It runs DRC, LVS and extraction of the drawn core and the benches at the specification's
corners, holds each figure to its locked limit, and ends with one verdict line. Only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all that failed is on the pending list,
signoff/pending, which CI prints; while it has rows, nothing is released.

## Layout of the project

- cells/: one block a file, hand-written SPICE subcircuits, with the reason for each size beside
  the device. cells/katmar_array.sp and cells/katmar.sp (assembly only) are generated by
  tools/gen_cells.py (`make cells`).
- layout/katmar_array.py: the klayout.db script that draws katmar_bitcell and katmar_precharge
  once each and places them as katmar_array (16 x 16 cells, alternate rows mirrored, and the
  precharge row); the GDS goes to build/gds/ and is never committed.
- benches/: plain ngspice decks of the blocks and the cell (snm, write_margin, cell_dc,
  blk_column, blk_sa_offset, blk_replica, blk_decoder: its regular part generated by
  tools/gen_benches.py) and of the extracted array (array_read); benches/run.py, the one runner
  of the command benches (access, checkerboard, checkerboard_edges, checkerboard_code2, supply,
  standby, powerup, demo, trial), which runs the trim procedure on the replica-and-one-column
  bench first where the row needs it and then the whole macro.
- measure/: the measurements the project writes (butterfly SNM, waveform crossings and per-cycle
  checks, ngspice log checks, the LU.b and wide-line spacing figures of a GDS); tests/ holds
  their tests, tests/cases/ their inputs, tests/faults/ the planted faults.
- signoff/: katmar.toml (the macro) and katmar_array.toml (the drawn core), with
  katmar.limits.toml and katmar_array.limits.toml (the specification's locked rows, unchanged
  copies); blocks_*.toml (block benches); katmar_crossings.toml (the crossings, outside CI);
  pending (what is not met or not built yet).
- docs/: datasheet.md, review.md (the design-review findings and the runs that cover them),
  design-notes.md (each design failure: cause and fix), crossings.md (the corner crossings);
  doc/design_review.rst (the second review's cases).
- tools/: gen_cells.py, gen_benches.py, plots.py (docs/butterfly_tt.png and docs/dv_code.png,
  redrawn by `make plots` from a sign-off run's folders).

## What is not done yet

signoff/pending lists, a row each with its reason and measured figure: the rows and parts not
built yet (the access-time model, the March C- self-test controller with its Icarus bench and
OpenROAD flow, and their two planted faults), the stretch standby row, the plan's budgets that
the sign-off run missed, and the block benches' in-deck measures, which have no tests of their
own. `make test` prints that list before the sign-off verdict.
