# Katmar datasheet

16-word x 16-bit single-port synchronous SRAM macro, IHP SG13G2, sg13_lv devices and cap_cmim,
for automotive controllers: supply 1.08 to 1.32 V, -40 to 125 C. Every figure names its run and
says whether it comes from the model, the schematic or the extracted layout. "Run F0" is
`.ci/run` on a clean clone of commit 15b7dc0, started 2026-12-26 04:50 UTC on 8 cores (README,
Results); its macro benches simulate the drawn core extracted (wiring capacitance) with the
periphery as schematic. "Run D" is the `.ci/run` of 2026-12-25 22:03 UTC, before the read end.

## The design in short

The bit cell is the ST-1 Schmitt-trigger cell: ten transistors, each half's pull-down a stack of
two NMOS whose mid-node a feedback NMOS lifts when that half holds a 1, so a read cannot pull it
over. Its read margin is therefore set by the feedback, not by a weak access device, and the
cell reads with its bitlines precharged to VDD like a 6T cell.

A cycle times itself from CLK's rising edge. The control block raises PRE_B (precharge off),
then WLEN and the replica wordline together. On a read the addressed cells split their bitlines
while 32 always-reading replica cells pull the replica bitline down into a load that TRIM2..0
add to in steps of one MIM unit; a detector fires RDONE when the replica bitline crosses its
trip point. RDONE ends the read in two directions at once: one gate lowers WLEN and the replica
wordline, and two gates raise SAE, so the wordline falls about a quarter of a nanosecond after
SAE and the bitlines swing about twice their split, not to 0 V. The 16 latch sense amplifiers
resolve and the output latches update Q; SAE holds until the precharge has begun. PRE_B falls
only once the wordline is low. A write starts WPULSE from the cycle's start, two gates against
the decoder's four, so the driver pulls BL or BLB low before the wordline opens the cell, and
ends on its own delay (a copy of a cell's pull-down stack), whatever the trim code.

The trim code sets how long the bitlines split before SAE. A part's code is found once, in
production test, by the built-in March C- self-test, and then programmed on the TRIM pins.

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

The self-test controller (katmar_bist, logic beside the macro) has the ports clk, rst_n
(asynchronous, low), test_en; it drives CE, WE, A, D and TRIM and reads Q, and outputs pass,
done and code[2:0], the first passing code.

## Timing

| quantity | value | source |
|---|---|---|
| clock period | 10 ns (100 MHz), the rate of the supply row and of the controller's flow | |
| A, D, WE, CE setup / hold to CLK rise | 200 ps / 100 ps (budget) | architecture; blk_decoder checks each address set at the setup budget and changed at the hold budget |
| CLK to Q (access), far row and column, programmed code | 0.698-1.737 ns over every corner, worst ss_cold (1.08 V), -40 C, sample 1: CLK to WLEN 0.682, WLEN to WL15 0.400, WL15 to SAE 0.325, SAE to Q 0.331 ns | run F0, access bench, extracted array |
| CLK to WLEN / to WL15 | up to 0.682 ns / 1.082 ns (ss_cold, -40 C) | run F0, access bench, extracted array |
| SAE to WL15 fall, read | 0.114-0.271 ns | run F0, access bench, extracted array |
| WPULSE rise before WL15, write; write wordline over the far cell's flip time | 82-214 ps; 3.9-5.0 | run F0, access bench, extracted array |
| access time, model against transistors | within 0.128-1.044 % at every corner, two samples (worst ss_cold, sample 2) | run F0, model bench (model; transistors on the replica-and-one-column bench) |

![timed read and write at ss_cold, -40 C, before and after the read end](read_write_cycle.png)

read_write_cycle.png: the access bench's timed read of word 15 and the write of its inverse at
ss_cold, 1.08 V, -40 C, sample 2, extracted array: before (design run of 2026-12-26 02:36 UTC on
commit 16c78e4: the wordline falls 1.1 ns after SAE and BLB15 goes to 0 V; in the write WL15
rises before WPULSE) and after (design run of 04:45 UTC on the cells of commit 15b7dc0: the
wordline falls 0.27 ns after SAE; WPULSE leads WL15 and the write ends on its own delay).

Bench loads: each Q drives a kit standard-cell input and 10 fF; inputs come from kit
standard-cell buffers with 100 ps edges.

## Test procedure

1. Hold rst_n low, then high; raise test_en. The controller runs March C- over the 16 words
   (w0; up r0 w1; up r1 w0; down r0 w1; down r1 w0; r0: 160 operations) at TRIM code 0, then
   1, and so on, and stops at the first code whose whole March passes.
2. Wait for done: 164 cycles when code 0 passes, 163 (c + 1) + 1 when code c is the first to
   pass, at most 1,305 cycles (13.05 us at 100 MHz) when none does.
3. Read pass and code. pass = 1: program TRIM = min(code + 2, 7). pass = 0 (done, code 7): no
   code passed; the part is rejected (the procedure would program 7).
4. Lower test_en: CE stays low from the next edge; the result stays visible until the next
   run or a reset.

The two codes above the first pass are the margin for the supply, temperature and ageing the
tester does not see.

**The trim cannot read a marginal part.** The split at SAE is a replica term, which the code
sets, plus a floor, the split that builds between RDONE and SAE, which no code removes:
dV(c) = V_sw (C_RBL + c C0) / (Nr C_BL) + I_cell t_det / C_BL (Model, below). The floor alone is
12 to 18 SA offset sigmas at every corner, so a part whose SA offset lies 6 sigma out still
reads right at code 0: every part passes at code 0, and its first passing code says nothing of
its margin. Against the plan's budget (architecture, "Budgets": replica term at code 0 <= 30
mV, step >= 15 mV, t_det <= 0.07 ns at tt) the step is met, the replica term is not, and t_det
is met in the model's deck (0.061-0.063 ns at tt) but not on the replica bench (72 ps). Model
bench, run F0, two mismatch samples a corner, on the re-centred replica (32 reading cells) and the
read-end control:

| corner | floor (mV) | replica term, code 0 (mV) | step (mV) | t_det (ns) | SA offset sigma (mV) | access error (%) |
|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 92.6-97.9 | 123.1-123.5 | 26.6-26.9 | 0.061-0.063 | 8.1-9.7 | 0.30-0.79 |
| ss_cold, 1.08 V, -40 C | 79.6-83.2 | 115.8-116.0 | 29.2-30.0 | 0.098-0.101 | 8.2-9.6 | 0.55-1.04 |
| ff_hot, 1.32 V, 125 C | 87.9-94.2 | 110.6-112.3 | 22.0-22.3 | 0.043-0.046 | 7.7-9.4 | 0.46-0.83 |
| sf_cold, 1.08 V, -40 C | 71.8-76.5 | 101.8-102.0 | 23.5-24.3 | 0.077-0.080 | 7.9-9.6 | 0.13-0.51 |
| fs_hot, 1.08 V, 125 C | 90.5-96.1 | 117.4-119.0 | 25.0-25.6 | 0.078-0.081 | 8.1-9.9 | 0.70-0.90 |

In every run the model's P(first <= 0) is 1 to its printed precision: the share of parts whose
first passing code is above 0 is under 1e-16. On the replica bench (blk_replica, run F0,
nominal) the split at SAE at codes 0 / 2 / 7 is: tt 237.6 / 290.7 / 418.5, ss_cold 193.2 /
253.0 / 402.0, ff_hot 243.6 / 283.7 / 378.6, sf_cold 178.7 / 227.7 / 346.0, fs_hot 236.0 /
285.2 / 401.4 mV. first_code_share.png (Plots, below) draws each code's share from the model
bench runs of 2026-12-26 02:08-02:32 UTC, on the cells before the re-centring.

What the procedure finds:

- On transistors: the same procedure runs on the replica-and-one-column bench (writes and reads
  of 0 and 1 in the far cell at each code, from code 0) at every corner, both temperature ends
  and two mismatch samples. In run F0 the first passing code was 0 in all 20 access runs and all 10 model runs, so every part was programmed to code 2; the split at code 0 on the column bench was 129.0-206.9 mV (212-341 mV in run D) against an SA offset sigma of 7.7-9.9 mV, and every macro read at code 2 was right (run F0: access, checkerboard, checkerboard_edges, and checkerboard_code2 at fixed code 2 at every corner and both temperature ends).
- The model: first passing code 0 at every corner and sample of run D (array fail probability under 1e-6 from code 0 on). Code 0 is far from failing: the array's fail probability at code
  0 is 1e-28 at ss_cold, sample 2, the worst, and 1e-83 at ff_hot (run D, model bench), and moving the first pass to code 5 at tt takes an SA offset mean of 374 mV
  or the cells' read current scaled to 0.039 (the self-test bench's tables, below).
- The self-test controller on the model's failing-bit tables (Icarus, bist bench): first pass at
  code 0 (nominal), 5, 6 and 7, and none, each ends at that code; 11 planted memory faults
  (stuck-at, transition, coupling between neighbouring words, two addresses on one row) each
  end with pass = 0 at code 7. Run D: bist.failures 0, bist.unknown_after_reset 0; the tables are tests/cases/bist/*.mem, generated by model/make_bist_tables.py from the tt model run recorded in tests/cases/model_command_tt.log.

## Characteristics

Run F0; the README's table gives every row with its limit and the corner of its worst value.

| quantity | tt (1.2 V) | worst over the corners | where | source |
|---|---|---|---|---|
| access time, CLK to Q, far row and column | | 1.737 ns | ss_cold (1.08 V), -40 C | extracted array |
| bit-line split at SAE, programmed code | | 200.7 mV | sf_cold (1.08 V), 125 C | extracted array |
| first passing trim code / programmed code | 0 / 2 | 0 / 2 | every corner | extracted array, model |
| access time, model against transistors | 0.30-0.79 % | 1.04 % | ss_cold, sample 2 | model, column bench |
| read SNM, mean - 3 sigma (50 samples) | - | 208.4 mV | fs_hot | schematic cell |
| write trip, mean - 3 sigma (50 samples) | - | 260.9 mV | sf_cold | schematic cell |
| supply current, 100 MHz, alternating read and write, every read toggling all Q bits | 0.2977 mA (3.57 pJ a cycle) | | tt only | extracted array |
| standby current, clock stopped | | 8.97 uA (array 2.07, periphery 6.90) | ff_hot (1.32 V, 125 C) | extracted array |
| power-up: stuck enables, wrong wordlines, wrong bits | 0 | 0 | tt, ss_cold, ff_hot, fs_hot; ngspice stops in the ramp at sf_cold (pending) | extracted array |
| core (16 x 16 cells and the precharge row), drawn | 78.4 x 34.95 um, 2,768.5 um2 | | | layout |

## Self-test controller

katmar_bist through the kit's stock OpenROAD flow (flow/run_flow.py; ihp-sg13g2 standard
cells, 10 ns clock, slow 1.08 V 125 C and fast 1.32 V -40 C Liberty, 5% derate early and late):
236 standard cells (27 flip-flops), 3,186 um2 of cells in a 125.8 um square die; no routing or DRC violation; worst setup slack +4.040 ns (slow corner), worst hold slack +0.111 ns (fast corner) (run D, flow bench; the same figures in the flow design run of 20:33 UTC). The kit deck's density rules are left to the chip's fill (design notes, Self-test controller).

## Model

model/katmar_model.py predicts access time and fail probability from block simulations of the
same corner and sample:

    t_access(c, V) = t_clk_wl + t_bl(c) + t_det + t_sa(dV) + t_out
    t_bl(c)       = (C_RBL + c C0) (V - V_trip) / (Nr I_cell)
    dV(c)         = I_cell (t_bl(c) + t_det) / C_BL
    t_sa(dV)      = t_sa0 + tau ln(dV_sa / dV)
    P_bit(c)      = P(offset > dV) + P(SNM < 0) + P(WM < 0), Gaussian
    P_array(c)    = 1 - (1 - P_bit(c))^256
    dV(c)         = V_sw (C_RBL + c C0) / (Nr C_BL) + I_cell t_det / C_BL   replica term + floor
    step          = V_sw C0 / (Nr C_BL)
    P(first <= c) = 1 - P_array(c)
    P(first = c)  = P_array(c - 1) - P_array(c),  P_array(-1) = 1;  no code passes: P_array(7)

V_trip is the detector's simulated trip point, t_det the delay from RDONE to SAE at the SA pins,
C_RBL and C0 a straight-line fit to the simulated RWL-to-RDONE delay of all eight codes. The
shares are over parts at one corner and supply, each with its own draw of every bit's SA offset,
read current and margins from the Gaussians of P_bit, the 256 bits independent (on silicon a
column's 16 bits share one SA). A bit's split only grows with the code, so a part's first
passing code is at most c exactly when it passes at c. The model bench prints the floor, the
replica term at code 0, the step and each code's share, and writes the shares to
first_code_share.csv in its run folder. The
model's split is 0-33 % above the column bench's (it takes the DC read current at a full
wordline while the wordline is still rising); its access time is within 0.54 % at every corner in run D.

## Plots

Drawn by tools/plots.py (`make plots` reads one sign-off run's folder; these were drawn from
the runs named, of the commit that run D signed).

- access_code.png: access time against code at 1.08, 1.2 and 1.32 V, tt (model), with the
  transistors' access at the programmed code (replica-and-one-column bench); the mean of two
  samples a supply, `make model-sweep` of 2026-12-25 23:42 UTC, whose tables are those of
  docs/model_sweep_tt.md.
- dv_code.png: bit-line split at SAE against code at each corner, far cell, blk_replica bench
  (schematic column with the extracted bitline load, nominal devices);
  `signoff sim signoff/katmar.toml blk_replica` at the five corners, 2026-12-25 23:42 UTC
  (trim steps 0.925 and 1.064 at sf_cold, as in run D).
- fail_code.png: array fail probability against code at 1.08, 1.2 and 1.32 V, tt (model); the
  mean of two samples a supply, from the same model sweep.
- first_code_share.png: share of parts whose first passing code is c, c = 0..7 and none, at
  each corner, two samples (model, from its block decks: schematic periphery with the extracted
  array's wire loads); `signoff sim signoff/katmar.toml model --corner C --samples 2` at the five
  corners, 2026-12-26 02:08-02:32 UTC, cells of commit 16c78e4 (provisional, as above); drawn by
  `tools/plots.py share` from those run folders.
- butterfly_tt.png: read butterflies of the bit cell at tt, mismatch samples 1-10 of the snm
  bench (schematic); `signoff sim signoff/katmar.toml snm --corner tt`, 2026-12-25 23:43 UTC
  (read SNM 282.1 mV, mean minus 3 sigma of 50 samples).
- layout.png: the drawn core, katmar_array (16 x 16 cells, alternate rows mirrored, the
  precharge row), from build/gds/katmar_array.gds; drawn by `make layout`.

![access against code](access_code.png) ![split against code](dv_code.png)
![fail probability against code](fail_code.png) ![butterfly](butterfly_tt.png)
![share of parts by first passing code](first_code_share.png)
![core layout](layout.png)
