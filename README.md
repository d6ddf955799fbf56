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

Every figure below is from **run H**: `.ci/run` on a clean clone of commit a3a404b, started
2026-12-26 15:48 UTC under `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=` on 8 cores
(its verdicts and cost are at the end of this section). The macro benches simulate the
extracted array (katmar_array from the drawn layout, wiring capacitance only) with the
periphery as schematic; read_snm and write_margin are the schematic cell; model_access sets the
model against the transistors of the replica-and-one-column bench; blk_replica and blk_reg are
schematic blocks (blk_replica with the extracted bitline load); the logic rows are Icarus and
OpenROAD runs. "Worst" is the value the row is judged on, "where" its corner, temperature and
sample.

| row (locked unless marked) | limit | worst | where | range over the runs | status |
|---|---|---|---|---|---|
| first_trim_code | <= 5 | 1 | every access run (20) | 1 | met, extracted array |
| access_time | <= 5 ns | 1.757 ns | ss_cold, -40 C, sample 1 | 0.681-1.757 ns | met, extracted array |
| access_time_stretch | <= 3 ns | 1.757 ns | ss_cold, -40 C, sample 1 | | met (stretch), extracted array |
| bitline_differential | >= 100 mV | 148.7 mV | sf_cold, 125 C, sample 1 | 148.7-234.1 mV | met, extracted array |
| read_snm (mean - 3 sigma, 50 samples) | >= 100 mV | 208.4 mV | fs_hot | 208-378 mV | met, schematic cell |
| write_margin (mean - 3 sigma, 50 samples) | >= 150 mV | 260.9 mV | sf_cold | 261-741 mV | met, schematic cell |
| standby_current | <= 15 uA | 8.89 uA | ff_hot (array 2.07, periphery 6.82 uA) | | met, extracted array |
| standby_current_stretch | <= 3 uA | 8.89 uA | ff_hot | | missed (stretch; pending) |
| supply_current | <= 0.3 mA | 0.2934 mA | tt, every read toggling all 16 Q bits | | met, extracted array |
| startup | 0 errors | 0 | all five corners | | met, extracted array |
| model_access | <= 10 % | 3.403 % | fs_hot, sample 2 | 1.69-3.40 % | met, model against the column bench |
| function_typical | 0 wrong bits | 0 | tt, 16 words, 32 reads | | met, extracted array |
| function_corners | 0 wrong bits | 0 | every corner, 2 samples | | met, extracted array |
| bist_bench | 0 failures | 0 | 17 cases, Icarus | | met |
| bist_reset | 0 unknown outputs | 0 | Icarus | | met |
| flow_violations | 0 | 0 | routed, KLayout DRC of the kit's deck | | met |
| flow_setup_slack | >= 0 ns | 4.040 ns | slow corner, 5% derate | | met |
| flow_hold_slack | >= 0 ns | 0.111 ns | fast corner, 5% derate | | met |
| array_read_split (katmar_array) | >= 100 mV | 186.8 mV | ss_cold, 125 C | 187-588 mV | met, extracted array |
| checkerboard_wordlines (project) | 0 | 0 | tt | | met, extracted array |
| edges_wordlines (project) | 0 | 0 | every corner, 2 samples | | met, extracted array |
| function_code2 (project) | 0 wrong bits at code 2 | 0 | every corner, -40 and 125 C | smallest split 126.4 mV (sf_cold, 125 C) | met, extracted array |
| replica_skew (project) | within 20 ps | -12.77 ps | sf_cold, 125 C, sample 1 | -12.77 to -1.84 ps | met, extracted array |
| write_width (project) | >= 1.5 | 3.907 | sf_cold, 125 C, sample 1 | 3.91-5.54 | met, extracted array |
| trim_step_low (project) | share >= 0.5 | 0.908 | ff_hot | 0.908-0.931 | met, schematic column, extracted bitline load |
| trim_step_high (project) | share <= 1.5 | 1.115 | ff_hot | 1.089-1.115 | met, schematic column, extracted bitline load |
| trim_split_code0 (project) | 0-60 mV | 28.6 mV | ss_cold | 21.0-28.6 mV | met, schematic column, extracted bitline load |
| trim_split_code2 (project) | >= 130 mV | 136.3 mV | ff_hot | 136.3-168.8 mV | met, schematic column, extracted bitline load |
| start_n_end (project) | >= 0 ps | 12.0 ps | ff_hot | 12.0-77.9 ps | met, schematic column |
| register_setup (project) | <= 200 ps | 63.6 ps | ss_cold, -40 C | 29.3-63.6 ps | met, schematic |
| register_hold (project) | <= 100 ps | -5.0 ps | ss_cold, -40 C | -11.2 to -5.0 ps | met, schematic |
| register_we_setup (project) | <= 200 ps | 153.4 ps | ss_cold, -40 C | 55.2-153.4 ps | met, schematic |
| model_split (project) | <= 10 mV | 9.09 mV | ff_hot, sample 2 | 3.53-9.09 mV | met, model against the timing deck |
| first_code0_share (project) | 5-95 % at tt | 14.1 % | tt, sample 1 | 14.1 and 51.9 % | met, model (optimistic: sa_code0_read) |

The worst access (ss_cold, -40 C, sample 1, 1.757 ns) in its parts: CLK to WLEN 0.713 ns,
WLEN to WL15 0.418 ns, WL15 to SAE 0.284 ns, SAE to Q 0.343 ns (CLK to WL15 1.130 ns). The
plan's 1.6 ns budget at ss_cold is missed by CLK to WLEN and to WL15 and by WL15 to SAE at the
programmed code 3 (signoff/pending, access_budget). The lead: the replica's reading cells
open from a private branch of the wordline chain two gates ahead of its far end (0.9x copy;
lead 119-233 ps over the corners), so the split at code 0 on blk_replica (nominal) is 21.0-28.6
mV, 22.5 mV at tt (the plan's 12-26 mV). Split at SAE on blk_replica at codes 0 / 1 / 2 / 7
(mV): tt 22.5 / 100.5 / 162.0 / 390.5, ss_cold 28.6 / 112.3 / 168.8 / 443.3, ff_hot 22.2 /
79.0 / 136.3 / 315.1, sf_cold 24.9 / 94.4 / 140.9 / 351.5, fs_hot 21.0 / 90.0 / 151.3 / 362.8;
t_det 63-114 ps, START_N's end 12-78 ps ahead of RDONE. The column bench fails code 0 in every
access and model run (first code 1, programmed 3) and passes it in the supply run at tt (first
code 0 at 24.1 mV, programmed 2): at code 0 the sense amplifier reads only 8-16 % of the split
at SAE (signoff/pending, sa_code0_read). The model's share of parts whose first passing code
is 0, which counts the SA's static offset: tt 14.1 and 51.9 %, ss_cold 86.8 and 99.7 %, ff_hot
11.6 and 7.2 %, sf_cold 30.1 and 91.4 %, fs_hot 3.5 and 19.7 % (samples 1 and 2). Supply with
every read toggling Q: 0.2934 mA, read 4.01 pJ and write 3.03 pJ a cycle, against the plan's
0.2 mA (supply_budget). Register bench: D's setup 63.6 ps and hold -5.0 ps at ss_cold, -40 C,
29.3 and -11.2 ps at ff_hot, 125 C; WE's setup 153.4 and 55.2 ps (budgets 200 and 100 ps).
Faults in run H: fault_circuit (read_snm 22.1 mV at ff_hot), fault_model ("SA offset sigma
above the 12 mV budget"), fault_layout (katmar_array LVS) and fault_logic (4 bench failures),
each caught.

**Run H's verdict and cost.** 312 unit tests passed; katmar_array SIGNOFF PASS; katmar
SIGNOFF PASS; `.ci/run` exit 0. 19,179 s user and 161 s system (322.3 CPU-minutes) and 46.8
minutes wall on 8 cores, against the plan's 220 and about 30 (pending, ci_budget): access 59.8
CPU-minutes (20 runs), checkerboard_edges 62.4, model 44.0, checkerboard_code2 40.5, the
checkerboard about 30 (two decks side by side, 17.5 minutes wall), powerup 29.8, blk_replica
22.1, snm 7.7, supply 4.5, faults 5.2, the rest under 3 each (sums of the run folders' times).
Since run G2 (the `.ci/run` of 11:38 UTC, commit 9932475, 329.8 CPU-minutes with one access
run that never ended), the free operating point behind each macro deck's start guesses runs on
the corner's nominal devices: on mismatch samples its gmin stepping failed in 13 of 30 decks,
and the transient fallback line of that commit was refused by ngspice, so no macro deck had
start guesses (design notes, Integration).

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

signoff/pending lists, a row each with its reason and measured figure: the stretch standby row;
the sense amplifier's reading of the split at code 0 (the column bench fails code 0 in every
access run, so the model's share of parts at code 0 is optimistic); the plan's budgets that are
missed (supply energy, the split at code 2 at sf_cold, 125 C and at the crossing ff, 1.08 V,
125 C, access and its parts at ss_cold, the bitline swing, time points a cycle, the power-up
bench's cost and CI's CPU time); the sense amplifier not yet drawn; and the block benches'
in-deck measures, which have no tests of their own. `make test` prints that list before the
sign-off verdict. Every part of the specification is built: the macro and its drawn core, the
model, the self-test controller with its benches and flow, and the four planted faults.
