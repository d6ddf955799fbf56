# Katmar datasheet

16-word x 16-bit single-port synchronous SRAM macro, IHP SG13G2, sg13_lv devices and cap_cmim,
for automotive controllers: supply 1.08 to 1.32 V, -40 to 125 C. Every figure names its run and
says whether it comes from the model, the schematic or the extracted layout. "Run H" is
`.ci/run` on a clean clone of commit a3a404b, started 2026-12-26 15:48 UTC on 8 cores (README,
Results); its macro benches simulate the drawn core extracted (wiring capacitance) with the
periphery as schematic. "Run G2" is the `.ci/run` of 11:38 UTC (commit 9932475), with the
replica's 0.8x lead copy and the column bench's estimate of the other SAs' load on SAE; "run
F0" the one of 04:50 UTC, before the replica's lead and the energy changes.

## The design in short

The bit cell is the ST-1 Schmitt-trigger cell: ten transistors, each half's pull-down a stack of
two NMOS whose mid-node a feedback NMOS lifts when that half holds a 1, so a read cannot pull it
over. Its read margin is therefore set by the feedback, not by a weak access device, and the
cell reads with its bitlines precharged to VDD like a 6T cell.

A cycle times itself from CLK's rising edge. The control block raises PRE_B (precharge off),
then WLEN and the replica wordline together. On a read the addressed cells split their bitlines
while 32 always-reading replica cells pull the replica bitline down into a load that TRIM2..0
add to in steps of one MIM unit; a detector fires RDONE when the replica bitline crosses its
trip point. The reading cells' gate is a private branch of the replica's wordline chain, two
gates ahead of its far end, so they open 116-226 ps before WL15 (the lead) and cancel the
split that builds while RDONE turns into SAE; the full-length replica wordline stays as the
chain's load and tracks WL15. The replica stays idle in a write. RDONE ends the read in two directions at once: one gate lowers WLEN and the replica
wordline, and two gates raise SAE, so the wordline falls about a quarter of a nanosecond after
SAE and the bitlines swing about twice their split, not to 0 V. The 16 latch sense amplifiers
resolve and the output latches update Q; SAE holds until the precharge has begun. PRE_B falls
only once the wordline is low. A write starts WPULSE from the cycle's start, two gates against
the decoder's four, so the driver pulls BL or BLB low before the wordline opens the cell, and
ends on its own delay (a copy of a cell's pull-down stack), whatever the trim code.

The 16 data registers are clocked only in a write: each one's first clock stage is a NAND2 of
CLK and WE, latched while CLK is low, so a read does not clock them. Every latch of the
periphery has a power-up state of its own (small gate capacitors on the registers' slave
nodes; the control's latches skewed), so the macro wakes idle whatever the ramp.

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
| D setup / hold to CLK rise, data register with its clock gate | 63.6 / -5.0 ps at ss_cold, -40 C; 29.3 / -11.2 ps at ff_hot, 125 C | run H, blk_reg bench (schematic) |
| WE setup to CLK rise, clock gate's latch | 153.4 ps at ss_cold, -40 C; 55.2 ps at ff_hot, 125 C | run H, blk_reg bench (schematic) |
| CLK to Q (access), far row and column, programmed code | 0.681-1.757 ns over every corner (20 runs), worst ss_cold (1.08 V), -40 C, sample 1: CLK to WLEN 0.713, WLEN to WL15 0.418, WL15 to SAE 0.284, SAE to Q 0.343 ns | run H, access bench, extracted array |
| CLK to WLEN / to WL15 | up to 0.713 ns / 1.130 ns (ss_cold, -40 C) | run H, access bench, extracted array |
| WL15 to SAE, programmed code | 0.072-0.300 ns at code 3; blk_replica at code 2: 0.053-0.210 ns | run H, access bench, extracted array; blk_replica (schematic) |
| SAE to WL15 fall, read | 0.113-0.271 ns | run H, access bench, extracted array |
| WPULSE rise before WL15, write; write wordline over the far cell's flip time | 87-212 ps; 3.9-5.5 | run H, access bench, extracted array |
| access time, model against transistors | 1.69-3.40 % at every corner, two samples (worst fs_hot, sample 2) | run H, model bench (model; transistors on the replica-and-one-column bench) |
| read / write energy a cycle, 100 MHz, tt, 1.2 V, 27 C, every read toggling all Q bits | 4.01 pJ / 3.03 pJ (0.2934 mA average) | run H, supply bench, extracted array |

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

**What the trim reads.** The split at SAE is the charge a cell draws from its wordline's rise
to SAE into the bitline. The replica's reading cells open t_lead ahead of WL15 (the lead), so
SAE comes t_bl(c) + t_det - t_lead after WL15, and code 0 leaves a split of a few SA offset
sigmas. Split at SAE on the replica bench (blk_replica, run H, nominal devices, schematic column
with the extracted bitline load), the lead, t_det and the model's share of parts whose first
passing code is 0 (model bench, run H, samples 1 and 2):

| corner | split, code 0 / 1 / 2 / 7 (mV) | lead (ps) | t_det (ps) | share first code 0 (model) | access error (%) |
|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 22.5 / 100.5 / 162.0 / 390.5 | 154.3 | 79.1 | 14.1 %, 51.9 % | 1.69, 2.80 |
| ss_cold, 1.08 V, -40 C | 28.6 / 112.3 / 168.8 / 443.3 | 232.5 | 113.9 | 86.8 %, 99.7 % | 1.85, 3.00 |
| ff_hot, 1.32 V, 125 C | 22.2 / 79.0 / 136.3 / 315.1 | 119.4 | 62.9 | 11.6 %, 7.2 % | 2.51, 3.23 |
| sf_cold, 1.08 V, -40 C | 24.9 / 94.4 / 140.9 / 351.5 | 187.1 | 92.0 | 30.1 %, 91.4 % | 1.74, 2.50 |
| fs_hot, 1.08 V, 125 C | 21.0 / 90.0 / 151.3 / 362.8 | 203.4 | 105.6 | 3.5 %, 19.7 % | 2.17, 3.40 |

Steps are 46.5 mV or more at codes 0 to 2 at every corner and smaller above (the smallest over
codes 0 to 7 is 31.6 mV at ff_hot, design run of blk_replica, 14:17-14:27 UTC). On
blk_replica (schematic column) the split at code 2 is at least 136.3 mV at the corners' own
temperatures (ff_hot), 123.8 mV at sf_cold, 125 C and 122.6 mV at the crossing ff, 1.08 V,
125 C (design runs of blk_replica, 15:25-15:40 UTC; signoff/pending, trim_budget). In the
characterization below, the whole macro with the extracted array agrees with blk_replica at tt
and reads less when hot at the fast corner: at the crossing ff, 1.08 V, 125 C a nominal part's
split at its programmed code 2 comes close to the specification's 100 mV, though above it.
Likely cause, not measured: the extracted access devices' larger bitline junctions. At sf_cold,
125 C the extracted macro reads 126.4 mV at code 2 (run H, checkerboard_code2, nominal).

The model's share counts each SA's static offset against the split at SAE. The transistors
read less than that at code 0: SAE fires inside the wordline's rise there, and the SA's
isolation devices pass 8-16 % of the split at SAE to its latch before SAE closes them (design
notes, Column periphery). So the column bench fails code 0 in every access run. The shortfall
reaches code 1 on mismatch parts: code 1 read one bit wrong, with several offset sigmas of the
input pair at SAE in the smallest column, on parts at ff_hot, ff 1.2 V 27 C and ff 1.08 V
125 C, and on a tt part at 1.08 V, 125 C that passes code 1 at 1.2 V, 27 C, so the move to
low supply and 125 C alone used one of its two margin codes (characterization below). The model's share above and
its fail probability are therefore optimistic at codes 0 and 1 (signoff/pending, sa_code0_read).

What the procedure finds:

- On transistors: the same procedure runs on the replica-and-one-column bench (writes and reads
  of 0 and 1 in the far cell at each code, from code 0) at every corner, both temperature ends
  and two mismatch samples. In run H the first passing code was 1 in all 20 access runs, all
  10 model runs and all 10 checkerboard_edges runs (programmed code 3), and 0 in the supply and
  whole-array checkerboard runs at tt (programmed code 2, split 24.1 mV, nominal devices). Every
  macro read at the programmed code was right (access, checkerboard, checkerboard_edges) and at
  fixed code 2 at every corner and both temperature ends (checkerboard_code2: smallest split
  126.4 mV, sf_cold, 125 C).
- A characterization of the whole macro outside CI, with the macro benches' set-up (extracted
  array, inputs through kit buffers with 100 ps edges, each Q on a kit inverter and 10 fF, the
  procedure above; nominal devices at every corner and at the crossings of supply and
  temperature, fixed-seed mismatch samples at ff, sf and tt; not rerun for this datasheet):
  nominal devices pass code 0 at every corner and crossing. Some mismatch parts at the fast
  corner (ff_hot, ff 1.2 V 27 C, ff 1.08 V 125 C) read code 1 wrong, pass first at code 2 and
  are programmed to code 4. Every read at the programmed code was right.
- The model (16 SA offsets, each shared by its column's 16 cells read as 0 and as 1): the share
  of parts whose first passing code is 0 in the table above; its first passing code with the
  array fail probability under 1e-6 is 1 at every corner (run H). It counts static offset alone:
  the transistors fail code 1 on some fast-corner parts (above).
- The self-test controller on the model's failing-bit tables (Icarus, bist bench): first pass at
  code 0 (nominal), 5, 6 and 7, and none, each ends at that code; 11 planted memory faults
  (stuck-at, transition, coupling between neighbouring words, two addresses on one row) each
  end with pass = 0 at code 7. Run H: bist.failures 0, bist.unknown_after_reset 0; the tables
  are tests/cases/bist/*.mem, generated by model/make_bist_tables.py from the model bench run
  recorded in tests/cases/model_command_tt.log.

## Characteristics

Run H; the README's table gives every row with its limit and the corner of its worst value.

| quantity | tt (1.2 V) | worst over the corners | where | source |
|---|---|---|---|---|
| access time, CLK to Q, far row and column | 1.023-1.086 ns | 1.757 ns | ss_cold (1.08 V), -40 C, sample 1 | extracted array |
| bit-line split at SAE, programmed code | 182.1-221.0 mV | 148.7 mV | sf_cold (1.08 V), 125 C, sample 1 | extracted array |
| first passing trim code / programmed code | 1 / 3 (access, 2 samples); 0 / 2 (supply, checkerboard, nominal) | 1 / 3 in run H's 20 access runs (every corner, 2 samples); 2 / 4 on some mismatch parts at ff; nominal devices 0 / 2 at every corner and crossing | 2 / 4: ff_hot, ff 1.2 V 27 C, ff 1.08 V 125 C (characterization outside CI, What the procedure finds) | extracted array, column bench |
| access time, model against transistors | 1.69-2.80 % | 3.40 % | fs_hot, sample 2 | model, column bench |
| read SNM, mean - 3 sigma (50 samples) | - | 208.4 mV | fs_hot | schematic cell |
| write trip, mean - 3 sigma (50 samples) | - | 260.9 mV | sf_cold | schematic cell |
| supply current, 100 MHz, alternating read and write, every read toggling all Q bits | 0.2934 mA (read 4.01 pJ, write 3.03 pJ a cycle) | | tt only | extracted array |
| standby current, clock stopped | | 8.89 uA (array 2.07, periphery 6.82) | ff_hot (1.32 V, 125 C) | extracted array |
| power-up: stuck enables, wrong wordlines, wrong bits | 0 | 0 | all five corners | extracted array |
| core (16 x 16 cells and the precharge row), drawn | 78.4 x 34.95 um, 2,768.5 um2 | | | layout |

## Self-test controller

katmar_bist through the kit's stock OpenROAD flow (flow/run_flow.py; ihp-sg13g2 standard
cells, 10 ns clock, slow 1.08 V 125 C and fast 1.32 V -40 C Liberty, 5% derate early and late):
236 standard cells (27 flip-flops), 3,186 um2 of cells in a 125.8 um square die; no routing or DRC violation; worst setup slack +4.040 ns (slow corner), worst hold slack +0.111 ns (fast corner) (run D, flow bench; the same figures in the flow design run of 20:33 UTC). The kit deck's density rules are left to the chip's fill (design notes, Self-test controller).

## Model

model/katmar_model.py predicts access time and fail probability from block simulations of the
same corner and sample (benches/model_bench.py runs them; inputs in its log):

    t_bl(c)       = (C_RBL + c C0) (V - V_trip) / (Nr I_cell)       RWL to RDONE
    w(c)          = t_bl(c) + t_det - t_lead + t_skew                WL15 50% to SAE 50%
    Q(c)          = charge of the cell to w(c): I_cell ((V_WL - V_on) / (V - V_on))^alpha on a
                    linear WL ramp of t_wl_rise, less the droop as BL falls
    dV(c)         = S(Q(c)): a monotone cubic through the splits of four reads of the
                    bitline deck at codes 0-3, straight beyond them
    t_access(c)   = t_clk_wl + w(c) + t_sa0 + tau ln(dV_sa / dV(c)) + t_out
    P_col(c)      = P(o > min of 16 splits read as 0, or -o > min of 16 read as 1),
                    o ~ N(offset_mean, offset_sigma), each split spread by its read current
    P_array(c)    = 1 - (1 - P_col(c))^16 (1 - P_margins)^256,  P_margins = P(SNM < 0) + P(WM < 0)
    P(first <= c) = 1 - P_array(c)

V_trip is the detector's simulated trip point; t_det RDONE to SAE at the SA pins; t_lead the
reading cells' gate (RCWL) ahead of the replica wordline's far tap (RWLF), t_skew RWLF on
WL15, both from the model's timing deck (registers, control, replica, decoder and two far
columns with nominal read cells, codes 0-3; the other SAs' gates on SAE as transistors); C_RBL and C0 a straight-line fit to the
simulated RWL-to-RDONE delay of codes 0-3; S from a bitline deck (the far column, its cell
nominal) driven by the timing deck's own WL15 and SAE records of codes 0-3, against the charge
the model reckons for each read. The model bench holds the
model's split at codes 0, 1 and 2 to the timing deck's two columns (project row model_split,
10 mV: 3.5-9.1 mV in run H, worst ff_hot, sample 2) and its access time to the column bench at the
programmed code (model_access, 10 %). It prints the share of parts by first passing code and
writes it to first_code_share.csv in its run folder.

## Plots

Drawn by tools/plots.py (`make plots` reads one sign-off run's folder); each names its run.

- access_code.png: access time against code at 1.08, 1.2 and 1.32 V, tt (model), with the
  transistors' access at the programmed code (replica-and-one-column bench); the mean of two
  samples a supply, `make model-sweep` of 2026-12-26 16:42-16:54 UTC (on commit 389ebc1, the
  netlists of run H), whose tables are those of docs/model_sweep_tt.md.
- dv_code.png: bit-line split at SAE against code at each corner, far cell, blk_replica bench
  (schematic column with the extracted bitline load, nominal devices), run H, with the lead.
- fail_code.png: array fail probability against code at 1.08, 1.2 and 1.32 V, tt (model); the
  mean of two samples a supply, from the same model sweep.
- first_code_share.png: share of parts whose first passing code is c, c = 0..7 and none, at
  each corner, two samples (model, from its block decks: schematic periphery with the extracted
  array's wire loads), run H's model runs. The model counts each SA's static offset; the
  transistors fail code 0 in every access run (What the trim reads, above).
- butterfly_tt.png: read butterflies of the bit cell at tt, mismatch samples 1-10 of the snm
  bench (schematic); `signoff sim signoff/katmar.toml snm --corner tt`, 2026-12-25 23:43 UTC
  (read SNM 282.1 mV, mean minus 3 sigma of 50 samples).
- layout.png: the drawn core, katmar_array (16 x 16 cells, alternate rows mirrored, the
  precharge row), from build/gds/katmar_array.gds; drawn by `make layout`.

![access against code](access_code.png) ![split against code](dv_code.png)
![fail probability against code](fail_code.png) ![butterfly](butterfly_tt.png)
![share of parts by first passing code](first_code_share.png)
![core layout](layout.png)
