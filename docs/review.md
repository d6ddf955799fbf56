# Katmar review table

One row for each finding of the first design review (Katmar design review, round 1, "the plan,
before any circuit"): the test or run in this project that covers it, and its result now.
"Run B" is `signoff run signoff/katmar.toml` of 2026-12-25, started 06:18 UTC, on the schematic
netlists; "run C" is `.ci/run` on a clean clone, started 17:53 UTC the same day, whose macro
benches simulate the extracted array. A block bench named alone was run with
`signoff sim signoff/katmar.toml BENCH --corner C`. "Run D" is the `.ci/run` of the model, the
self-test controller and its flow (below, with its time). Figures from the model say so.

| id | finding (short) | test or run that covers it | result now |
|---|---|---|---|
| DR-1 | replica WL rose before the far WL | access bench prints `rwl_skew_ps` (replica WL at its far tap minus WL15, 50% points, in the timed read); the project's row replica_skew holds it within 20 ps at every corner, both temperature ends, 2 samples; blk_replica prints it too | met: +1.7 to +12.5 ps over 20 access runs, worst ss_cold, 125 C, sample 1 (run C, extracted array); -4.92 to +1.53 ps on the schematic array (run B) |
| DR-2 | dV at the programmed code under 100 mV at 1.08 V | bitline_differential at every corner and temperature end (access bench); blk_replica prints `dv_codeC_mv` for all eight codes at every corner (run by the trim_step rows); plot docs/dv_code.png | met: bitline_differential worst 289.4 mV at sf_cold, 125 C, sample 2 (run C, extracted array), 297.4 mV on the schematic array (run B); dV against code, far cell, nominal: code 0 299-375 mV, code 2 343-423 mV, code 7 455-542 mV, the smallest split at sf_cold; 17-32 mV a code, 17-19 at ff_hot and 27-32 at ss_cold (run B, blk_replica) |
| DR-3 | precharge fought the write drivers at the end of a write | blk_replica prints `wl_off_pre_b_ps` (WL15 fall to PRE_B fall) and `wgate_off_pre_b_ps` (write driver's pull-down gate fall to PRE_B fall) for a write at code 0; the supply bench prints `peak_end_write_ma` (largest VDD current from WL fall to 1 ns after PRE_B fell, each write); the access bench reads word 15 right after writing the opposite data into it, every bit checked | met: WL15 falls 284-418 ps and the write driver's gate 276-392 ps before PRE_B falls, at every corner (run B, blk_replica); supply peak at the end of a write 1.443 mA at tt (run B); the read after the opposite write had 0 wrong bits in all 20 access runs (run B) |
| DR-4 | one-direction butterfly misread the hysteretic half-cell | snm bench sweeps each half-cell up and down and builds each lobe from its stored state's branches (measure/butterfly.py); tests/test_butterfly.py: a plain inverter pair whose four sweeps agree, curves with a known hysteresis and a known SNM, a swapped sweep, missing and garbled files | met: read_snm worst 208.4 mV at fs_hot (mean - 3 sigma of 50 samples, run C, schematic cell); the butterfly tests pass (`make unit`); with the feedback NMOS gates tied to VSS the snm bench gives 99 mV at fs_hot, nominal (a design run of the snm bench, in the design notes), so the bench sees the Schmitt feedback |
| DR-5 | model leaves out t_det and takes V/2 as the trip | model/katmar_model.py: t_access = t_clk_wl + t_bl(c) + t_det + t_sa(dV) + t_out, t_bl(c) = (C_RBL + c C0) V_sw / (Nr I_cell) with V_sw = V - V_trip; the model bench (benches/model_bench.py) takes V_trip from the detector's DC deck and t_det (RDONE to SAE at the SA pins) from the replica-and-control deck of the same run; prints access_error_pct against the column bench at the programmed code (row model_access, every corner, 2 samples); tests/test_model.py fails a model with V/2 or V_trip in place of V - V_trip, or without t_det | met: 0.01-0.54 % in the 10 design runs of the model bench (2026-12-25 21:20-21:50 UTC, `signoff sim ... model`, extracted array), worst ss_cold sample 1; V_trip 0.68 V and t_det 0.095 ns at tt. CI figure: Run D: 0.012-0.537 %, worst ss_cold, sample 1 (model 1.661 ns, transistors 1.670 ns); V_trip 0.578-0.795 V and t_det 0.068-0.156 ns over the corners. |
| DR-6 | code chosen on one draw, judged on another | benches/run.py: the procedure on the replica-and-one-column bench, then the macro at the programmed code with every read bit checked; `.ic` on every latch; each code a fresh deck; fails on an ngspice error, the transient fallback, a failed measure or a missing figure; tests/test_wave.py (garbled and missing tables; ngspice logs with a stopped transient, the transient fallback, an error, an empty or missing log, a non-zero exit) and tests/test_runner.py (a wrong bit, an extra wordline, a wordline in a no-op cycle, a timed read that does not toggle, a missing Q edge) | met: first passing code 0 in all 20 access runs, programmed code 2; 0 wrong bits and 0 wrong-wordline cycles at the programmed code in every macro run of run C that finished (power-up stopped at three corners, signoff/pending); the runner's tests pass (`make unit`) |
| DR-7 | access bench timed the wrong event | access bench: data preset by `.ic` (pattern in word 15, its inverse in word 0); read word 0, read word 15 (timed), write the inverse into word 15, read it (timed); access = slower, split = smaller, far column; every Q bit checked; the timed read fails unless Q15 toggles | met: access time 0.684-1.764 ns, the slower of the two timed reads, far column (run C, extracted array); 0.668-1.713 ns on the schematic array (run B) |
| DR-8 | self-test never ends when no code passes | rtl/katmar_bist.sv saturates: after code 7 fails, done = 1, pass = 0, code = 7; the bist bench (tb/tb_katmar_bist.sv around the model's tables) has the cases first pass at 0, 5, 6, 7, no pass (table never.mem), reset in mid-run and during code 7, and eleven planted memory faults, each of which must end at done, pass = 0, code 7, with done inside 1,305 cycles; the reset test (tb/tb_katmar_bist_reset.sv) fails on any unknown output after reset | met: bist.failures 0 and bist.unknown_after_reset 0 (`signoff sim signoff/katmar.toml bist --corner tt`, 2026-12-25 21:40 UTC, the model's regenerated tables). CI figure: Run D: bist.failures 0, bist.unknown_after_reset 0. |
| DR-9 | checkerboard overran one run's allowance | a 4-cycle trial at tt first (`trial` bench), then the checkerboard bench with minutes = 90 | trial (tt, schematic): 106 points and 25.2 s a cycle; checkerboard at tt: 1116 s wall in run B (schematic array, 60 minutes allowed); on the extracted array 1866 s in run C, 116 points and 28.7 s a cycle: the 60 minutes were raised to 90 for this machine (design notes, Integration) |
| DR-10 | planted faults rerun long rows | each fault aims at a short check: fault_circuit on read_snm (snm bench); fault_model by a [[fault]] command that runs the model's SA-offset deck at tt, two samples, and fails above the 12 mV sigma budget; fault_layout by LVS of katmar_array; fault_logic on bist_bench (Icarus, seconds) | Run D: all four caught; fault_circuit by read_snm (22.1 mV at ff_hot), fault_model by its command ("SA offset sigma above the 12 mV budget"), fault_logic by bist_bench (4 failures), fault_layout by LVS of katmar_array; the faults check took 242 s. |
| DR-11 | CLK to WLEN shorter than a register's clock-to-Q | access bench prints `clk_wlen_ns` and `clk_wl15_ns`; blk_decoder prints `addr_wlen_min_ps` (WLEN rise after the last address literal settled) and checks that each address opens only its row; the checkerboard writes word 0 right after a read of word 15 (where the inverse pattern starts), and its wordline check (project rows checkerboard_wordlines, edges_wordlines) counts any cycle that opens a row other than the addressed one | CLK to WLEN 0.250-0.621 ns, inside its 0.65 ns budget; CLK to WL15 0.385-0.939 ns, inside 0.95 ns (run C, access, extracted array); address settled 94.4 ps (tt) and 139.8 ps (ss_cold) before WLEN rises, each address opens only its row (blk_decoder, nominal, after the control fix of 2026-12-25); 0 wrong-wordline cycles in the checkerboard at tt and in every edges run (run C) |

Findings of the second review (Katmar design review, round 2, "the plan for the drawn core, the
model and the self-test"): DR-12 to DR-16; and of the review of the first cut: FC-1 to FC-5.

| id | finding (short) | test or run that covers it | result now |
|---|---|---|---|
| DR-12 | presets on the extracted array ignored | benches/run.py writes flat names (`xarr.xc15_15_q`) when the array netlist is flat; measure/spicelog.py fails a run whose log says "IC on non-existent node" (tests/test_spicelog.py on tests/cases/ngspice_ic_nonexistent_node.log; tests/test_runner.py on flat and hierarchical netlists); the access deck's first read is of the preset word 15, every bit checked; array_read checks all 256 cells at their preset | met: no run of run C logged "IC on non-existent node" (such a run fails); the preset words read right in all 20 access runs, 0 wrong bits; array_read found every one of the 256 cells at its preset at the start of its run at each corner (run C); the tests pass (`make unit`: 103 passed in run C) |
| DR-13 | CI budget too small for what is to come | the cuts: a 3-cycle access deck, checkerboard_code2 at its fixed code without the procedure, no closing no-op, start guesses for each macro deck's operating point, blk_replica at a 100 ps largest step; the CPU time of every run summed | met in run E (23:56 UTC, the handed-in commit): 197.4 CPU-minutes and 33.4 minutes wall on 8 cores; missed on the machine of run D, which took 332.9 CPU-minutes and 52.4 minutes wall on 8 cores against 220 CPU-minutes, with the model, self-test and flow benches added and the macro decks' operating point cut by start guesses; run C, before both, took 399.5 CPU-minutes (ci_budget in signoff/pending); the CI run of 12:25 UTC, with the same cuts and the extracted array, took 205.6 CPU-minutes on the machine of that day |
| DR-14 | the model's planted fault could make no row fail | tests/faults/sa_input_pair_narrow.patch narrows the SA's input pair from 3.00 to 0.30 um; the [[fault]] fault_model runs the model's SA-offset deck (bench model_sa) at tt, two samples, and fails, printing "SA offset sigma above the 12 mV budget", above 12 mV | caught in run D: offset sigma 26.77 and 31.62 mV with the patch, 8.06 and 9.69 mV in the clean copy, tt, samples 1 and 2 (the deck holds SAs and output latches, schematic). Run D: all four caught; fault_circuit by read_snm (22.1 mV at ff_hot), fault_model by its command ("SA offset sigma above the 12 mV budget"), fault_logic by bist_bench (4 failures), fault_layout by LVS of katmar_array; the faults check took 242 s. |
| DR-15 | a self-test that outputs first + 2 hides the first code | the controller outputs pass, done and the first passing code; the tester programs min(first + 2, 7) (datasheet, "Test procedure"); the bist bench's cases first5 and first6 must end at codes 5 and 6, and differ | met: first5 ends at code 5 and first6 at code 6, pass = 1 (bist bench run above); first7 at code 7, pass = 1; never.mem at code 7, pass = 0 |
| DR-16 | only "first pass at 0" came from the nominal tables | model/make_bist_tables.py: a fixed-seed draw (seed 16) of 16 column offsets and 256 cell currents through the model, from the tt model run recorded in tests/cases/model_command_tt.log; nominal_tt.mem, and first5, first6, first7 and never.mem with one input moved (SA offset mean for 5 and 7, array cell current for 6 and never); generated files, committed with their generator; tests/test_model.py checks each table's first pass and that the committed tables equal the generator's | the five tables give first passes 0, 5, 6, 7 and none, and the bist bench ends at those codes |
| FC-1 | CI stops where python3 is the distribution's own | .ci/run installs python3-venv by apt; `make venv` builds build/venv from /usr/bin/python3; the Makefile and the command benches use build/venv/bin/python; CI run from a clean clone under `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=` | met: run C, `.ci/run` from a clean clone under `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=`, exit 0, with katmar_array SIGNOFF PASS and katmar SIGNOFF OPEN |
| FC-2 | read wordline on long after SAE | access bench prints `sae_wl15_fall_ns` (SAE 50% rise to WL15 50% fall) and `bl_min_v` (lowest of BL15, BLB15 in the timed reads), tested in tests/test_runner.py; the control lowers WLEN and RWL one gate from RDONE | closed: before, 1.094-1.131 ns and -0.026 to -0.032 V (access at ss_cold, -40 C, design run of 2026-12-26 02:36 UTC on commit 16c78e4, extracted array); run F0: 0.114-0.271 ns (budget 0.30 ns, met), lowest bitline 0.31-0.66 V, under VDD - 0.6 V in 16 of 20 runs (pending, bitline_swing_budget); docs/read_write_cycle.png |
| FC-3 | in a write the wordline rises before WPULSE | access bench prints `wpulse_lead_ps` (WPULSE 50% before WL15 50%) and `write_width_ratio`; project row write_width (>= 1.5, every corner, both temperature ends, 2 samples); WPULSE = WLEN and WE, the write ends on its own delay | closed: before, WPULSE 79-84 ps after WL15 (same design run of 02:36 UTC); run F0: WPULSE 82-214 ps before WL15, write_width 3.91-5.02 (worst sf_cold, 125 C, sample 1) |
| FC-4 | the trim never has anything to pick | blk_replica prints the split at each code, t_det, the split at RDONE and the steps; the model bench prints the floor, the replica term, the step and the share of parts by first passing code (docs/first_code_share.png) | open: replica term at code 0 91-122 mV against 30 mV, t_det 72 ps at tt against 70 (blk_replica, run F0); every part still passes at code 0 (split at code 0 178.7-243.6 mV); the floor's cancellation is not built; the datasheet says the trim cannot read a marginal part (pending, trim_budget) |
| FC-5 | long opening summaries, sentence comments | cells and benches open with one line; comments mostly bare labels, the reason for a size beside its device; benches/blk_decoder.sp generated by tools/gen_benches.py (`make cells`) | done: 131 of 159 comments in the hand-written cells and benches are five words or fewer (count of 2026-12-25 over cells/*.sp and benches/*.sp, generated files left out) |

Findings of the third review (Katmar design review, round 3, "the plan beyond the
specification") and of the review of the drawn core, the model and the self-test: DR-17 to DR-21
and FC-6 to FC-9. "Run F0" is the trial `.ci/run` of 2026-12-26 04:50 UTC on a clean clone of
commit 15b7dc0 (README, Results).

| id | finding (short) | test or run that covers it | result now |
|---|---|---|---|
| DR-17 | a wake from retention hangs or writes a random word | the retention bench with the control's latches preset active | not built: retention (SLEEP) is later work |
| DR-18 | the re-centred trim could not reach its budget | blk_replica prints dV at all eight codes, t_det and the split at RDONE; the model bench prints the floor at each corner and the share of parts by first passing code | open, as the finding said: floor 72-98 mV and replica term 102-124 mV at code 0 (model bench, run F0, every corner, 2 samples), split at code 0 178.7-243.6 mV (blk_replica, run F0); pending, trim_budget |
| DR-19 | the new timing budgets did not add up | the access bench prints clk_wlen_ns, wlen_wl15_ns, wl15_sae_ns, sae_q_ns, sae_wl15_fall_ns and bl_min_v | run F0, worst access 1.737 ns at ss_cold, -40 C: 0.682 + 0.400 + 0.325 + 0.331 ns; SAE to WL15 fall 0.271 ns (met); the 1.6 ns, 0.65 ns, 0.95 ns and 0.30 ns budgets missed at ss_cold (pending, access_budget) |
| DR-20 | a compare for the spare row in series with every access | blk_decoder with REN low and high | not built: the spare row is later work |
| DR-21 | new benches would overrun the CI budget | the run folders' times summed | run F (the handed-in code): 220.4 CPU-minutes and 37.1 minutes wall against 220 and about 30; run F0, the same netlists: 229.7 and 40.8 (pending, ci_budget): the powerup bench's charge floor added about 13 core-minutes, and no cut is named yet |
| FC-6 | the supply bench's reads never toggle Q | bench_supply reads two words of complementary data, prints `q_toggles_min` and fails when a read toggles fewer than 16 bits (tests/test_runner.py) | closed: 16 of 16 bits toggle in each of the 4 reads; 0.2615 mA with toggling reads on the cells before the read end (design run of 2026-12-26 02:14 UTC), 0.2977 mA in run F0 (row 0.3 mA met; plan 0.2 mA missed) |
| FC-7 | the crossings table predates the extracted array | `make crossings` | closed: rerun on the handed-in netlists, 2026-12-26 06:23-06:33 UTC (docs/crossings.md): every row met at ss_hot_lv, ff_hot_lv, ss_bcs and ff_wcs, powerup 0 errors at all four; the review's power-up crossings (ss, 1.32 V and ff, 1.08 V, both -40 C) ran with 0 errors only on registers with both power-up gates (pending, crossings) |
| FC-8 | power-up fails by temperature, not by corner | powerup bench at every corner, quiet window on every wordline, WPULSE, SAE, WLEN, RWL and PRE_B; tests/test_powerup.py | cause: the 256 cells flip together near VDD 0.65 V, under ngspice's default charge tolerance; fixed by chgtol 1e-17 in the deck and the cycle end on RDONE while CLK is low; run F0: 0 errors at tt, ss_cold, ff_hot and fs_hot, sf_cold stops in the ramp (the registers' slaves; pending after four recorded attempts, design notes) |
| FC-9 | FC-2 and FC-3 hold on the extracted array | as FC-2 and FC-3 | closed with them (run F0, extracted array) |

Findings of the fourth review (Katmar design review, round 4, "the lead, the energy budget,
power-up paid for") and of the review of the re-centred timing: DR-22 to DR-26 and FC-10 to
FC-14. "Run H" is the `.ci/run` of 2026-12-26 15:48 UTC on a clean clone of commit a3a404b
(README, Results); "run G2" the one of 11:38 UTC on commit 9932475 (0.8x lead copy), "run G1"
the one of 10:37 UTC on the same netlists as G2.

| id | finding (short) | test or run that covers it | result now |
|---|---|---|---|
| DR-22 | 40 mV steps, dV(2) >= 130 mV and the code-7 budgets cannot all hold | blk_replica prints the split at all eight codes and the smallest step of codes 0-2 (`dv_step_low_mv`) at every corner; project rows trim_split_code0 (0-60 mV) and trim_split_code2 (>= 130 mV); the access runs print the lowest bitline and WL15 to SAE at the programmed code | the plan's second way: steps of 46.5 mV or more at codes 0-2 at every corner, smaller above (run H, blk_replica, nominal); split at code 2 136.3-168.8 mV at the corners' own temperatures (met), 123.8 mV at sf_cold, 125 C and 122.6 mV at the crossing ff, 1.08 V, 125 C (design runs, pending, trim_budget); spread over the corners 1.66x, not 1.3x (run G2); lowest bitline and WL15 to SAE at code 3 missed at ss_cold and fs_hot (pending) |
| DR-23 | START_N outlives RDONE and fights the read end | blk_replica prints `start_n_lead_ps` (START_N's end ahead of RDONE at code 0); project row start_n_end (>= 0) at every corner | met: START_N is a NAND4 with ACTB and ends once ACTB falls; 12.0-77.9 ps ahead of RDONE (run H, blk_replica, worst ff_hot) |
| DR-24 | the code-0 window and the model's count did not give a 5-95 % share | model: 16 SA offsets, each against its column's 16 cells read as 0 and 1 (tests/test_model.py: 23 / 93 / 99 % at 15 / 25 / 30 mV, and a Monte Carlo); project rows model_split (<= 10 mV, codes 0-2) and first_code0_share (5-95 % at tt) | met: model_split 3.5-9.1 mV at every corner, share at tt 14.1 and 51.9 % (run H), after the timing deck took the other SAs' SAE gates as transistors (SAE had fired 16 ps early) and the model its wordline records; the share counts the SA's static offset, and the column bench fails code 0 in every access run, as the SA reads 8-16 % of the split at code 0 (pending, sa_code0_read) |
| DR-25 | the energy levers cannot reach 0.2 mA | block split of the supply at tt (design notes, Energy), each lever priced before it was built; supply bench prints `energy_read_pj` and `energy_write_pj` | supply 0.2934 mA, read 4.01 pJ, write 3.03 pJ a cycle (run H); 0.25 mA and 0.2 mA missed after the recorded levers (data registers clocked in writes, replica idle in writes, SAE reset, smaller power-up gates); the control's 88 uA is switching, not fights (pending, supply_budget) |
| DR-26 | a shared clock gate ahead of the data registers pushes D's hold past 100 ps | blk_reg: data register with its NAND2 clock gate and the WE latch, D and WE moved about CLK; project rows register_setup, register_hold, register_we_setup at ss_cold and ff_hot | met: D setup 63.6 / 29.3 ps, hold -5.0 / -11.2 ps, WE setup 153.4 / 55.2 ps at ss_cold, -40 C / ff_hot, 125 C (run H, schematic) |
| FC-10 | the supply row had no room left | supply bench at tt, reads toggling every Q | 0.2934 mA with every latch's power-up state in (run H; 0.2977 mA in run F0 without it); the locked 0.3 mA met, the 0.25 mA step missed (pending) |
| FC-11 | power-up still stopped at sf_cold | powerup bench at the five corners; the two cold crossings in signoff/katmar_crossings.toml | closed: 0 errors, no register set, at all five corners (run H); every register has its SF and SB gates again (data registers a smaller SF gate); 0 errors at both cold crossings (ss, 1.32 V, -40 C; ff, 1.08 V, -40 C) and the four others (`make crossings`, 13:47-14:21 UTC, docs/crossings.md) |
| FC-12 | the trim still reads nothing | blk_replica's split at code 0; the procedure's first code in every macro and model run; the model's share | partly: split at code 0 21.0-28.6 mV (run H, blk_replica, nominal; 22.5 mV at tt, the plan's 12-26), the model's share at code 0 3.5-99.7 % over the corners; but the column bench fails code 0 in every access and model run (first code 1) as the SA reads 8-16 % of the split at code 0 (pending, sa_code0_read) |
| FC-13 | SAE's reset edge is slow | SAE's fall in the access run at ss_cold, -40 C | closed: SAE falls 90 % to 10 % in 0.30 ns at ss_cold, -40 C (design run, 3u NMOS; was 0.63 ns) at no measurable cost in supply (design notes, Energy) |
| FC-14 | one run sets CI's wall time | the checkerboard as two 32-cycle decks side by side, errors summed (tests/test_runner.py) | 17.5 minutes wall in run H, from 13.4 minutes in (every macro deck with its start guesses again); CI 46.8 minutes wall, 322.3 CPU-minutes (pending, ci_budget) |
| FC-15 | datasheet stated first code, code 1 and the hot split too widely | characterization of the whole macro outside CI | closed in words: some ff parts programmed 4; code 1 misreads; split near 100 mV, ff 1.08 V 125 C |
