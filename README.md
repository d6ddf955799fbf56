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

Every figure below is from one run, **run C**: `.ci/run` on a clean clone of commit 1ffe850,
started 2026-12-25 17:53 UTC under `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=` on 8
cores. The macro benches simulate the extracted array (katmar_array from the drawn layout,
wiring capacitance only) with the periphery as schematic; the bit cell's rows (read_snm,
write_margin) are the schematic cell. Nothing is from a model, which is not built yet. "Worst"
is the value the row is judged on, "where" its corner, temperature and mismatch sample. The
verdicts of run C: katmar_array SIGNOFF PASS; katmar SIGNOFF OPEN (all that failed is in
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
| model_access | <= 10 % | - | | | not built (pending) |
| function_typical | 0 wrong bits | 0 | tt, 16 words, 32 reads | | met, extracted array |
| function_corners | 0 wrong bits | 0 | every corner, 2 samples | | met, extracted array |
| bist_bench, bist_reset | 0 | - | | | not built (pending) |
| flow_violations, flow_setup_slack, flow_hold_slack | 0 / >= 0 ns | - | | | not built (pending) |
| array_read_split (katmar_array) | >= 100 mV | 197.9 mV | ss_cold, 125 C | 197.9-633.5 mV | met, extracted array |
| checkerboard_wordlines (project) | 0 wrong-wordline cycles | 0 | tt | | met, extracted array |
| edges_wordlines (project) | 0 | 0 | every corner, 2 samples | | met, extracted array |
| function_code2 (project) | 0 wrong bits at code 2 | 0 | every corner, -40 and 125 C | | met, extracted array |
| replica_skew (project) | within 20 ps | 12.48 ps | ss_cold, 125 C, sample 1 | 1.7 to 12.5 ps | met, extracted array |
| trim_step_low (project) | share >= 0.5 | 0.924 | ss_cold | 0.924-0.961 | met, schematic column, extracted bitline load |
| trim_step_high (project) | share <= 1.5 | 1.055 | ss_cold | 1.022-1.055 | met, schematic column, extracted bitline load |

katmar_array in run C: DRC clean (the array, the cell and the precharge), LVS matched (2,608
devices and 51 ports), 963.6 fF of extracted wiring, area 2,768.5 um2, fault_layout caught by
LVS; in katmar, fault_circuit caught by read_snm (22.1 mV at ff_hot). The project's own rule
figures on the same GDS (`make rules`, run C): LU.b, the farthest N+ outside NWell lies 2.445
um from a substrate tie (20 um allowed); wide-line spacing, no line on Metal1 to TopMetal2 is
wide enough for the rule with a neighbour in reach.

Budgets of the plan (architecture, "Budgets"), run C: CLK to WLEN 0.250-0.621 ns (0.65 ns),
CLK to WL15 0.385-0.939 ns (0.95 ns), WL15 to SAE 0.179-0.492 ns (1.0 ns), all met; bit-line
split at the first passing code 212-341 mV on the column bench; supply 0.249 mA (0.2 mA:
missed, pending); supply peak at the end of a write 1.24 mA (tt); time points a macro cycle
113-127 in the access runs, 108-116 in the edges runs and 107-119 in the code-2 runs (120:
missed in 7 of 20 access runs, pending); CI CPU time 399.5 CPU-minutes (220: missed, pending).

Run times (run C, wall, from each run folder's file times, 8 runs at a time on 8 cores):
access 223-619 s a run (20), checkerboard 1866 s (one run, 64 cycles), checkerboard_edges
315-692 s (10), checkerboard_code2 313-457 s (10), supply 383 s, standby 614 s, powerup
83-116 s (5), blk_replica 297-496 s (5), array_read 95-146 s (10). The whole of `.ci/run`:
54.3 minutes wall and 399.5 CPU-minutes (user plus system). The CI run of 2026-12-25 12:25
UTC, with the extracted array but before the operating-point options, took 205.6 CPU-minutes and 30.4
minutes on the machine of that day; on this one a cycle's transient takes about 34 s (access
at tt, -40 C, three decks at a time) against about 17 s there (`signoff sim` of 12:10 UTC),
and each macro deck's operating point about 2 to 6 minutes in the design runs of 16:00-16:55
UTC (design notes, Integration).

## Set-up and use

On a fresh machine of this project's kind (ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`,
KLayout and Magic as `signoff` uses them, and `signoff`), these commands do all the set-up and
work:

    make venv    # build/venv from /usr/bin/python3 and requirements.txt (numpy, scipy, pytest, klayout)
    make sim     # the macro at tt writes four words and reads them back, printing both (minutes)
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
OpenROAD flow, and their two planted faults), the startup row on the extracted array (ngspice
stops in the supply ramp at some corners), the stretch standby row, the plan's budgets that
run C missed (supply energy, time points a cycle, and CI's CPU time), and the block benches'
in-deck measures, which have no tests of their own. `make test` prints that list before the
sign-off verdict.
