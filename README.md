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

Every figure below is from one run, **run D**: `.ci/run` on a clean clone of commit 29f65c5,
started 2026-12-25 22:03 UTC under `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=` on 8
cores. The macro benches simulate the extracted array (katmar_array from the drawn layout,
wiring capacitance only) with the periphery as schematic; the bit cell's rows (read_snm,
write_margin) are the schematic cell; model_access sets the model (model/katmar_model.py, its
inputs from block decks of the same run) against the transistors of the replica-and-one-column
bench; the logic rows are Icarus and OpenROAD runs of the self-test controller. "Worst" is the
value the row is judged on, "where" its corner, temperature and mismatch sample. The verdicts
of run D: katmar_array SIGNOFF PASS; katmar SIGNOFF OPEN (all that failed is in
signoff/pending).

| row (locked unless marked) | limit | worst | where | range over the runs | status |
|---|---|---|---|---|---|
| first_trim_code | <= 5 | 0 | every run (20) | 0 | met, extracted array |
| access_time | <= 5 ns | 1.764 ns | ss_cold, -40 C, sample 2 | 0.684-1.764 ns | met, extracted array |
| access_time_stretch | <= 3 ns | 1.764 ns | ss_cold, -40 C, sample 2 | | met (stretch), extracted array |
| bitline_differential | >= 100 mV | 289.4 mV | sf_cold, 125 C, sample 2 | 289-433 mV | met, extracted array |
| read_snm (mean - 3 sigma, 50 samples) | >= 100 mV | 208.4 mV | fs_hot | 208-378 mV | met, schematic cell |
| write_margin (mean - 3 sigma, 50 samples) | >= 150 mV | 260.9 mV | sf_cold | 261-741 mV | met, schematic cell |
| standby_current | <= 15 uA | 7.94 uA | ff_hot (array 2.07, periphery 5.87 uA) | | met, extracted array |
| standby_current_stretch | <= 3 uA | 7.94 uA | ff_hot | | missed (stretch; pending) |
| supply_current | <= 0.3 mA | 0.249 mA | tt | | met, extracted array |
| startup | 0 errors | 0 at ff_hot, fs_hot; none at tt, ss_cold, sf_cold | | | pending: ngspice stops in the supply ramp |
| model_access | <= 10 % | 0.537 % | ss_cold, sample 1 (model 1.661 ns, transistors 1.670 ns) | 0.012-0.537 % | met, model against the column bench (extracted bitline and wordline loads) |
| function_typical | 0 wrong bits | 0 | tt, 16 words, 32 reads | | met, extracted array |
| function_corners | 0 wrong bits | 0 | every corner, 2 samples | | met, extracted array |
| bist_bench | 0 failures | 0 | 17 cases, Icarus | | met |
| bist_reset | 0 unknown outputs | 0 | 432 samples after reset, Icarus | | met |
| flow_violations | 0 | 0 | routed, KLayout DRC of the kit's deck (density rules left to the chip) | | met |
| flow_setup_slack | >= 0 ns | 4.040 ns | slow corner (1.08 V, 125 C), 5% derate | | met |
| flow_hold_slack | >= 0 ns | 0.111 ns | fast corner (1.32 V, -40 C), 5% derate | | met |
| array_read_split (katmar_array) | >= 100 mV | 197.9 mV | ss_cold, 125 C | 197.9-633.5 mV | met, extracted array |
| checkerboard_wordlines (project) | 0 wrong-wordline cycles | 0 | tt | | met, extracted array |
| edges_wordlines (project) | 0 | 0 | every corner, 2 samples | | met, extracted array |
| function_code2 (project) | 0 wrong bits at code 2 | 0 | every corner, -40 and 125 C | | met, extracted array |
| replica_skew (project) | within 20 ps | 12.48 ps | ss_cold, 125 C, sample 1 | 1.7 to 12.5 ps | met, extracted array |
| trim_step_low (project) | share >= 0.5 | 0.925 | sf_cold | 0.925-0.957 | met, schematic column, extracted bitline load |
| trim_step_high (project) | share <= 1.5 | 1.064 | sf_cold | 1.024-1.064 | met, schematic column, extracted bitline load |

Faults in run D, each caught: fault_circuit by read_snm (22.1 mV at ff_hot), fault_model by its
command (the SA-offset deck at tt over the 12 mV sigma budget), fault_logic by bist_bench
(4 failures), fault_layout by LVS of katmar_array. katmar_array: DRC clean (the array, the cell
and the precharge), LVS matched, area 2,768.5 um2. The project's own rule figures on the same
GDS (`make rules`): LU.b, the farthest N+ outside NWell lies 2.445 um from a substrate tie (20
um allowed); wide-line spacing, no line on Metal1 to TopMetal2 is wide enough for the rule
with a neighbour in reach.

The model in run D (every corner, two samples): first passing code 0 in the model and on the
column bench in all ten runs; SA offset sigma 7.7-9.9 mV; the array's fail probability at
code 0 from 1e-28 (ss_cold, sample 2) to 1e-83 (ff_hot); the model's split at the programmed
code 316-391 mV against the column bench's 268-346 mV (the model's is high: design notes,
Model).

Budgets of the plan (architecture, "Budgets"), run D: CLK to WLEN 0.250-0.621 ns (0.65 ns),
CLK to WL15 0.385-0.939 ns (0.95 ns), WL15 to SAE 0.179-0.492 ns (1.0 ns), all met; bit-line
split at the first passing code 212-341 mV on the column bench; supply 0.249 mA (0.2 mA:
missed, pending); supply peak at the end of a write 1.24 mA (tt); time points a macro cycle
113-127 in the access runs, 108-116 in the edges runs and 107-119 in the code-2 runs (120:
missed in 7 of 20 access runs, pending); CI CPU time 332.9 CPU-minutes (220: missed on that
machine; 197.4 in run E, below; pending); the model bench 2,876 s for its ten runs (plan 25
core-minutes: missed; 1,503 s in run E; in the CI budget's row).

Run times (run D, wall, from each run folder's file times, 8 runs at a time on 8 cores):
access 158-261 s a run (20), checkerboard 1755 s (one run, 64 cycles), checkerboard_edges
292-347 s (10), checkerboard_code2 252-308 s (10), model 253-338 s (10), supply 296 s, standby
108 s, powerup 87-152 s (5), blk_replica 175-315 s (5), flow 132 s, bist 1 s; the faults 242
s. The whole of `.ci/run`: 52.4 minutes wall and 332.9 CPU-minutes (19,845 s user plus 126 s
system). Each macro deck now first runs an operating point with no start state and gives its
node voltages to the held operating point as start guesses (design notes, Integration): 1,870
s of free operating points over 43 decks, where run C (17:53 UTC, before them) spent 2 to 6
minutes a deck in gmin stepping; access took 223-619 s a run there.

**Run E**, the check of the handed-in commit: `.ci/run` on a clean clone of commit 7964a1c (run
D's code; since then only the docs, the plots and tools/plots.py, which CI does not run),
started 2026-12-25 23:56 UTC the same way on a new machine of the same kind (8 cores): exit 0,
183 unit tests passed, katmar_array SIGNOFF PASS, katmar SIGNOFF OPEN (only startup failed,
as in run D), the faults caught as in run D (fault_model: SA offset sigma 26.77 and 31.62 mV),
and every row's worst figure, where and range the same as in the table above. It took 33.4
minutes wall and 197.4 CPU-minutes (11,733 s user plus 110 s system): access 91-143 s a run,
checkerboard 1,186 s, checkerboard_edges 183-219 s, checkerboard_code2 156-181 s, model
142-167 s (1,503 s for ten), blk_replica 126-239 s, powerup 58-85 s, supply 184 s, standby
46 s, flow 80 s, the faults 170 s. The same code took 1.7 times as long on run D's machine.

## Set-up and use

On a fresh machine of this project's kind (ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`,
KLayout and Magic as `signoff` uses them, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts at `$FLOW_HOME` or /opt/orfs/flow, and `signoff`), these commands do all
the set-up and work:

    make venv    # build/venv from /usr/bin/python3 and requirements.txt (numpy, scipy, pytest, klayout)
    make sim     # the macro at tt writes four words and reads them back, printing both (minutes)
    make test    # what CI runs: the unit tests, the layout and its rules, then `signoff run` on every configuration

`.ci/run` installs make, python3 and python3-venv by apt, builds the virtual environment, checks
that ngspice, signoff, iverilog, yosys, openroad, klayout, OpenROAD-flow-scripts and the kit are
there, then runs `make test`. The distribution's python3 refuses pip (PEP 668), so every Python
step of the Makefile and of the command benches runs build/venv/bin/python. Outside CI:
`make layout` draws the core into build/gds/ and docs/layout.png, `make rules` prints the
project's LU.b and wide-line spacing figures on the core's GDS, `make model-sweep` runs the model
at 1.08, 1.2 and 1.32 V (two samples each, about 25 core-minutes at tt) and records
docs/model_sweep_tt.md, `make plots` redraws the datasheet's plots from the last sign-off run and
the sweep (it needs requirements-docs.txt in the environment), `make crossings` runs the
corner crossings (docs/crossings.md). One bench alone, while working:
`signoff sim signoff/katmar.toml BENCH --corner tt` (for example model, bist or flow).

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
  of the macro's command benches (access, checkerboard, checkerboard_edges, checkerboard_code2,
  supply, standby, powerup, demo, trial), which runs the trim procedure on the
  replica-and-one-column bench first where the row needs it and then the whole macro;
  benches/model_bench.py (the model bench: block decks, the model, the column bench);
  benches/bist_bench.py (the self-test controller's Icarus benches).
- model/: katmar_model.py (access time and fail probability against code and supply),
  make_bist_tables.py (the self-test bench's failing-bit tables, tests/cases/bist/, generated),
  sweep.py (`make model-sweep`: the model against supply and code, docs/model_sweep_tt.md).
- rtl/katmar_bist.sv: the March C- self-test controller; tb/: its Icarus benches and the
  behavioural macro they drive; flow/: its OpenROAD-flow-scripts configuration and
  flow/run_flow.py, the one script that runs the flow and prints violations and slacks.
- measure/: the measurements the project writes (butterfly SNM, waveform crossings and per-cycle
  checks, ngspice log checks, SA offset, the LU.b and wide-line spacing figures of a GDS);
  tests/ holds their tests and those of the runner, the model, the benches' parsers and the
  flow script, tests/cases/ their inputs, tests/faults/ the planted faults.
- signoff/: katmar.toml (the macro) and katmar_array.toml (the drawn core), with
  katmar.limits.toml and katmar_array.limits.toml (the specification's locked rows, unchanged
  copies); blocks_*.toml (block, model, logic and flow benches, and the faults that go with
  them); katmar_crossings.toml (the crossings, outside CI); pending (what is not met yet).
- docs/: datasheet.md, review.md (the design-review findings and the runs that cover them),
  design-notes.md (each design failure: cause and fix), crossings.md (the corner crossings),
  model_sweep_tt.md (generated by model/sweep.py); doc/design_review.rst (the review's cases).
- tools/: gen_cells.py, gen_benches.py, plots.py (the datasheet's PNGs, redrawn by
  `make plots` from a sign-off run's folders and the model sweep's table).

## What is not done yet

signoff/pending lists, a row each with its reason and measured figure: the startup row on the
extracted array (ngspice stops in the supply ramp at three corners), the stretch standby row,
the plan's budgets that run D missed (supply energy, time points a cycle, and CI's CPU time,
the model bench's included), and the block benches' in-deck measures, which have no tests of
their own. `make test` prints that list before the sign-off verdict. Every part of the
specification is built: the macro and its drawn core, the model, the self-test controller with
its benches and flow, and the four planted faults.
