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
 [katmar_reg x6, katmar_wel, katmar_regw x16: capture on CLK rise]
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

Every figure below is from **run F0**: `.ci/run` on a clean clone of commit 15b7dc0, started
2026-12-26 04:50 UTC under `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=` on 8 cores (exit 2:
the one failure was startup at sf_cold, below). The handed-in commit has the same netlists and
benches; only the docs and the pending list changed, and **run F**, its own `.ci/run`, is named
below. The macro benches simulate the extracted array
(katmar_array from the drawn layout, wiring capacitance only) with the periphery as schematic;
read_snm and write_margin are the schematic cell; model_access sets the model against the
transistors of the replica-and-one-column bench; the logic rows are Icarus and OpenROAD runs.
"Worst" is the value the row is judged on, "where" its corner, temperature and sample. Verdicts
of run F0: katmar_array SIGNOFF PASS; katmar SIGNOFF FAIL, its one failure startup at sf_cold,
which is now in signoff/pending.

| row (locked unless marked) | limit | worst | where | range over the runs | status |
|---|---|---|---|---|---|
| first_trim_code | <= 5 | 0 | every run (20) | 0 | met, extracted array |
| access_time | <= 5 ns | 1.737 ns | ss_cold, -40 C, sample 1 | 0.698-1.737 ns | met, extracted array |
| access_time_stretch | <= 3 ns | 1.737 ns | ss_cold, -40 C, sample 1 | | met (stretch), extracted array |
| bitline_differential | >= 100 mV | 200.7 mV | sf_cold, 125 C, sample 2 | 200.7-302.7 mV | met, extracted array |
| read_snm (mean - 3 sigma, 50 samples) | >= 100 mV | 208.4 mV | fs_hot | 208-378 mV | met, schematic cell |
| write_margin (mean - 3 sigma, 50 samples) | >= 150 mV | 260.9 mV | sf_cold | 261-741 mV | met, schematic cell |
| standby_current | <= 15 uA | 8.97 uA | ff_hot (array 2.07, periphery 6.90 uA) | | met, extracted array |
| standby_current_stretch | <= 3 uA | 8.97 uA | ff_hot | | missed (stretch; pending) |
| supply_current | <= 0.3 mA | 0.2977 mA | tt, every read toggling all 16 Q bits | | met, extracted array |
| startup | 0 errors | 0 at tt, ss_cold, ff_hot, fs_hot | sf_cold: ngspice stops in the ramp at VDD 0.69 V | | pending, after four recorded attempts (design notes) |
| model_access | <= 10 % | 1.044 % | ss_cold, sample 2 | 0.128-1.044 % | met, model against the column bench |
| function_typical | 0 wrong bits | 0 | tt, 16 words, 32 reads | | met, extracted array |
| function_corners | 0 wrong bits | 0 | every corner, 2 samples | | met, extracted array |
| bist_bench | 0 failures | 0 | 17 cases, Icarus | | met |
| bist_reset | 0 unknown outputs | 0 | Icarus | | met |
| flow_violations | 0 | 0 | routed, KLayout DRC of the kit's deck | | met |
| flow_setup_slack | >= 0 ns | 4.040 ns | slow corner, 5% derate | | met |
| flow_hold_slack | >= 0 ns | 0.111 ns | fast corner, 5% derate | | met |
| array_read_split (katmar_array) | >= 100 mV | 197.9 mV | ss_cold, 125 C | | met, extracted array |
| checkerboard_wordlines (project) | 0 | 0 | tt | | met, extracted array |
| edges_wordlines (project) | 0 | 0 | every corner, 2 samples | | met, extracted array |
| function_code2 (project) | 0 wrong bits at code 2 | 0 | every corner, -40 and 125 C | | met, extracted array |
| replica_skew (project) | within 20 ps | -5.76 ps | ss_cold, -40 C, sample 2 | -5.76 to -1.04 ps | met, extracted array |
| write_width (project, new) | >= 1.5 | 3.906 | sf_cold, 125 C, sample 1 | 3.91-5.02 | met, extracted array |
| trim_step_low (project) | share >= 0.5 | 0.928 | ff_hot | 0.928-0.954 | met, schematic column, extracted bitline load |
| trim_step_high (project) | share <= 1.5 | 1.063 | sf_cold | 1.054-1.063 | met, schematic column, extracted bitline load |

The worst access (ss_cold, -40 C, sample 1, 1.737 ns) in its parts: CLK to WLEN 0.682 ns, WLEN to
WL15 0.400 ns, WL15 to SAE 0.325 ns, SAE to Q 0.331 ns (CLK to WL15 1.082 ns). The plan's
1.6 ns budget at ss_cold is missed by its first two parts (signoff/pending, access_budget). The
read now ends on RDONE: the wordline falls 0.114-0.271 ns after SAE (budget 0.30 ns; 1.09-1.13
ns before, when a bitline went to 0 V), and the lowest bitline in a timed read is 0.31-0.66 V
(under VDD - 0.6 V in 16 of 20 runs: pending). A write starts WPULSE 82-214 ps before WL15 and
holds the wordline 3.9-5.0 times the far cell's flip time. Split at SAE on the replica bench
(blk_replica, nominal, run F0) at codes 0 / 2 / 7: tt 237.6 / 290.7 / 418.5, ss_cold 193.2 /
253.0 / 402.0, ff_hot 243.6 / 283.7 / 378.6, sf_cold 178.7 / 227.7 / 346.0, fs_hot 236.0 /
285.2 / 401.4 mV; every part still passes at code 0 (trim_budget). Supply with every read
toggling Q: 0.2977 mA (3.57 pJ a cycle) against the plan's 0.2 mA. Faults in run F0, each
caught: fault_circuit, fault_model, fault_layout (katmar_array LVS) and fault_logic.

**Run F**, the check of the handed-in code: `.ci/run` on a clean clone of commit 9de0760 (run
F0's netlists and benches; startup at sf_cold now in signoff/pending), 2026-12-26 05:53:56 to
06:31:02 UTC, the same way: exit 0, 225 unit tests passed, katmar_array SIGNOFF PASS, katmar
SIGNOFF OPEN (only startup at sf_cold failed), every other figure as in run F0 above. It took
220.4 CPU-minutes (13,121 s user plus 104 s system) and 37.1 minutes wall on 8 cores (the
corner crossings ran beside its last minutes), against the plan's 220 CPU-minutes and about 30
minutes (pending, ci_budget); run F0 took 229.7 and 40.8, run E (the previous code) 197.4 and
33.4. The corner crossings were rerun on the same netlists (docs/crossings.md): every row met.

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
  the device: katmar_reg (the address, WE and CE registers), katmar_regw (a data register,
  clocked only in a write) and katmar_wel (the write enable latched while CLK is low, which
  gates them) beside the blocks of the diagram. cells/katmar_array.sp and cells/katmar.sp (assembly only) are generated by
  tools/gen_cells.py (`make cells`).
- layout/katmar_array.py: the klayout.db script that draws katmar_bitcell and katmar_precharge
  once each and places them as katmar_array (16 x 16 cells, alternate rows mirrored, and the
  precharge row); the GDS goes to build/gds/ and is never committed.
- benches/: plain ngspice decks of the blocks and the cell (snm, write_margin, cell_dc,
  blk_column, blk_sa_offset, blk_replica, blk_reg, blk_decoder: its regular part generated by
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

signoff/pending lists, a row each with its reason and measured figure: the two project rows of
the model that are missed (its split at fs_hot, the share of parts at code 0 at tt), the
stretch standby row, the plan's budgets that are missed (supply energy, the split at code 2 at
sf_cold, 125 C, access and its parts at ss_cold, the bitline swing, time points a cycle, the
power-up bench's cost and CI's CPU time), the corner crossings not rerun on these netlists, the
sense amplifier not yet drawn, and the block benches' in-deck measures, which have no tests of
their own. `make test` prints that list before the sign-off verdict. Every part of the
specification is built: the macro and its drawn core, the model, the self-test controller with
its benches and flow, and the four planted faults.
