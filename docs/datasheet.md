# Katmar datasheet (first cut)

16-word x 16-bit single-port synchronous SRAM macro, IHP SG13G2, sg13_lv devices and cap_cmim.
Supply 1.08 to 1.32 V, -40 to 125 C. Every figure here is from a simulation and names its run:
the macro on the extracted core (the drawn array with its wiring capacitance) and the
schematic periphery, the bit cell's margins on the schematic cell; none is from the model,
which is not built yet.

## Pins

| pin | dir | function |
|---|---|---|
| CLK | in | a cycle starts at its rising edge |
| CE | in | 1: run an operation; 0: no-op (no wordline, bitlines stay precharged, Q holds) |
| WE | in | 1: write D to word A; 0: read word A to Q |
| A3..A0 | in | word address |
| D15..D0 | in | write data |
| Q15..Q0 | out | read data, valid t_access after CLK rise; holds until the next read |
| TRIM2..TRIM0 | in | static sense-enable code 0..7 (0 the shortest); the programmed code in use |
| VDD, VSS | supply | one supply; VSS is the substrate tie |

A, D, WE and CE are captured at CLK rise (budget: setup 200 ps, hold 100 ps at the worst
corner). Bench loads: each Q drives a kit standard-cell input and 10 fF; inputs come from kit
standard-cell buffers with 100 ps edges.

## Operation

One cycle is self-timed from CLK's rising edge: PRE_B rises (precharge off), then WLEN and the
replica wordline rise together; on a read the bitlines split, the replica bitline falls faster
by its eight always-reading cells, slowed by the TRIM load, its detector raises RDONE, SAE
fires the sense amplifiers and Q updates; on a write WPULSE drives BL or BLB low while the
wordline is open. RDONE ends the cycle: WLEN and the wordline fall, WPULSE falls, and only then
PRE_B falls and the precharge restores the bitlines. A CLK held high does not start a second
cycle.

## Trim procedure (production test)

The bit-line split at sense enable rises about linearly with the code:
dV(c) = V_sw (C_RBL + c C0) / (Nr C_BL) + I_cell t_det / C_BL, with Nr = 8 replica cells and
C0 a 1.95 um square MIM unit. In test mode the March C- self-test runs from code 0 upward and
reports pass or fail; the tester programs the first passing code plus two, saturating at 7.
In the benches the same procedure runs on the replica-and-one-column bench at each corner
(write and read 0 and 1 in the far cell at each code, from code 0), and the whole macro then
runs at the programmed code. The self-test controller itself is not built yet (signoff/pending).

## Characteristics

From run C (`.ci/run` on a clean clone, 2026-12-25, started 17:53 UTC; extracted array,
fixed-seed mismatch samples where the row has them); the README's table gives every row with
its limit and the corner of its worst value.

| quantity | tt (1.2 V; -40 and 125 C) | worst over the corners | where |
|---|---|---|---|
| access time, CLK to Q, far row and column | 1.029-1.076 ns | 1.764 ns | ss_cold (1.08 V), -40 C |
| bit-line split at SAE, programmed code | 368-411 mV | 289.4 mV | sf_cold (1.08 V), 125 C |
| first passing trim code / programmed code | 0 / 2 | 0 / 2 | every corner |
| read SNM, mean - 3 sigma (50 samples, schematic cell) | - | 208.4 mV | fs_hot |
| write trip, mean - 3 sigma (50 samples, schematic cell) | - | 260.9 mV | sf_cold |
| supply current, 100 MHz, alternating read and write | 0.249 mA | | tt only |
| standby current, clock stopped | | 7.94 uA | ff_hot (1.32 V, 125 C) |
| core (16 x 16 cells and the precharge row), drawn | 78.4 x 34.95 um, 2,768.5 um2 | | |

Trim: the bit-line split rises 17-27 mV a code (blk_replica, schematic column with the
extracted bitline load, nominal devices, run C; dv_code.png), from 290-363 mV at code 0;
every part simulated passed at code 0. The split at the programmed code is more than twice
the plan's sizing target of 120 mV, so the replica delay holds spare margin that a later step
can trade for access time.

Power-up: on the extracted array ngspice stops with "timestep too small" during the 200 ns
supply ramp at tt, ss_cold and sf_cold (VDD 0.64, 0.87 and 0.71 V), so no figure exists there
(signoff/pending); at ff_hot and fs_hot it met the row (0 errors, run C).

## Plots

- butterfly_tt.png: read butterflies of the bit cell at tt, mismatch samples 1-10 of the snm
  bench (schematic); drawn by tools/plots.py from run C.
- dv_code.png: bit-line split at SAE against TRIM code at each corner, far cell, blk_replica
  bench (schematic column, nominal devices); drawn by tools/plots.py from run C.
- layout.png: the drawn core, katmar_array (16 x 16 cells, alternate rows mirrored, the
  precharge row), from build/gds/katmar_array.gds; drawn by `make layout`.
