Katmar design review, second round: cases
=========================================

Cases raised by a second reading of the plan and the specification (nothing was simulated for
them). Each entry says the case in short, whether it held for the plan, and what in the project
now shows it. Figures name the run that made them.

1. Two addresses sharing one row pass every checkerboard
   ------------------------------------------------------
   *Case.* With decoder input A2 wired to A3, addresses 4-7 open rows 0-3 and 8-11 open rows
   12-15. A checkerboard's data depends only on A0, so every read of a checkerboard and its
   inverse is right, and the access and edge benches only use words 0 and 15.

   *Held for the plan:* yes.

   *Now.* benches/run.py records all 16 wordlines of the macro in every cycle and counts a cycle
   as a wordline error unless the addressed wordline, and no other, rose (no-op cycles: none).
   The count is printed as ``wl_errors`` by the checkerboard, checkerboard_edges, access and
   supply benches; the project's rows ``checkerboard_wordlines`` (tt) and
   ``edges_wordlines`` (every corner) hold it at 0. The count is tested in
   tests/test_runner.py on records with an extra wordline and with a wordline in a no-op cycle.
   In the sign-off run of 2026-12-25 06:18 UTC (schematic) every cycle opened its own row and
   no other: the whole-array checkerboard at tt and the edge checkerboards at every corner, two
   mismatch samples each. A decoder with A2 wired to A3 was not simulated.

2. A shipped part has one code for all conditions
   ----------------------------------------------
   *Case.* Writes end on the same trimmed RDONE as reads. A slow part at -40 C and 1.08 V may
   need code 3 to write while the tester at 27 C and 1.2 V programs code 2; no row checks the
   lowest programmable code at the worst conditions.

   *Held for the plan:* yes.

   *Now.* The bench ``checkerboard_code2`` writes and reads a checkerboard and its inverse in
   words 0 and 15 at fixed code 2 (the lowest code the tester can program) at every corner and
   both temperature ends; the project's row ``function_code2`` fails on any wrong bit. In the
   sign-off run of 2026-12-25 06:18 UTC (schematic, nominal devices) all ten runs read every bit
   right at code 2; the smallest bit-line split was 315.5 mV, at sf_cold and 125 C.

3. Most trim codes never run on transistors: a dead trim bit passes every row
   ---------------------------------------------------------------------------
   *Case.* With TRIM2's switch unconnected, codes 4-7 repeat codes 0-3; the procedure finds
   code 0 or 1 on most parts and the rows at code 2 pass, but a marginal part programmed to
   code 4 gets the delay that already failed.

   *Held for the plan:* yes.

   *Now.* The replica-plus-control bench ``blk_replica`` steps all eight codes in one run at
   every corner and prints the RWL-to-RDONE delay per code and the smallest and largest step as
   a share of the mean step; the project's rows ``trim_step_low`` and ``trim_step_high`` fail
   unless every step lies between half and one and a half times the mean (with equal unit steps
   otherwise, a dead TRIM2 switch gives the step from code 3 to 4 a share of -7, a dead TRIM0
   a share of 0 at every other step, a dead TRIM1 a share of -1.4 from code 1 to 2; each also
   gives a largest share of 2.3 or more). At every corner the shares lie between 0.92 and 1.05
   (sign-off run of 2026-12-25 06:18 UTC, schematic).

Model, self-test and planted faults: cases
==========================================

Cases of the second review (Katmar design review, round 2, "the plan for the drawn core, the
model and the self-test") and of the review of the first cut that the model and the self-test
answer. Each says the case in short, whether it held for the plan, and what in the project now
shows it. "Run D" is the `.ci/run` of 2026-12-25 22:03 UTC on a clean clone (README, "Results").

4. The model leaves out the detector and takes V/2 as the trip point (DR-5)
   -------------------------------------------------------------------------
   *Case.* Without the RDONE-to-SAE delay and with V_sw = V/2, the model misses 0.15-0.35 ns of
   a 1.3-2.5 ns access: 10-16 % at ss_cold, against the 10 % row.

   *Held for the plan:* found by the review; the plan now names the fix below.

   *Now.* model/katmar_model.py adds t_det and uses V_sw = V - V_trip; the model bench takes
   V_trip from the detector's DC deck and t_det from the replica-and-control deck of the same
   run, then compares the model with the column bench at the programmed code
   (``model.access_error_pct``, row model_access). tests/test_model.py fails a model with V/2
   or V_trip in place of V - V_trip, or without t_det. Run D: 0.012-0.537 %, worst ss_cold, sample 1 (model 1.661 ns, transistors 1.670 ns); V_trip 0.578-0.795 V and t_det 0.068-0.156 ns over the corners.

5. The self-test never ends when no code passes (DR-8)
   ----------------------------------------------------
   *Case.* A code counter that wraps from 7 to 0 never raises done, or raises it at code 0 so
   that the tester programs 2; a first pass at 7 then looks like no pass.

   *Held for the plan:* found by the review; the plan now names the fix below.

   *Now.* rtl/katmar_bist.sv stops after code 7 fails with done = 1, pass = 0 and code = 7.
   The bist bench runs the model's table never.mem and eleven planted memory faults, each of
   which must end there within 1,305 cycles, and first7.mem, which must end at code 7 with
   pass = 1; it also resets the controller in mid-run and during code 7. Run D: bist.failures 0, bist.unknown_after_reset 0.

6. Planted faults rerun long rows (DR-10)
   --------------------------------------
   *Case.* A fault aimed at model_access or at an extracted-array row reruns 10 to 20 long
   runs, about 540 core-minutes.

   *Held for the plan:* found by the review; the plan now names the fix below.

   *Now.* Each fault aims at a short check: fault_circuit at read_snm (snm bench),
   fault_model at a [[fault]] command that runs the model's SA-offset deck at tt, fault_layout
   at LVS of katmar_array, fault_logic at bist_bench in Icarus. Run D: all four caught; fault_circuit by read_snm (22.1 mV at ff_hot), fault_model by its command ("SA offset sigma above the 12 mV budget"), fault_logic by bist_bench (4 failures), fault_layout by LVS of katmar_array; the faults check took 242 s.

7. The model's planted fault cannot make a row fail (DR-14)
   ---------------------------------------------------------
   *Case.* A ten times narrower SA input pair raises the offset sigma about 3.2 times, still far
   below the split at code 0; no row sees it, and the model's own decks see the same slip.

   *Held for the plan:* found by the review; the plan now names the fix below.

   *Now.* The fault's command fails above the plan's 12 mV sigma budget. In run D's faults
   check the sigma was 26.77 and 31.62 mV with the patch and 8.06 and 9.69 mV in the clean
   copy, at tt, samples 1 and 2.

8. A self-test that outputs first + 2 hides the first passing code (DR-15)
   ------------------------------------------------------------------------
   *Case.* First passing codes 5, 6 and 7 all give 7, and a tester that follows the datasheet
   adds two again.

   *Held for the plan:* found by the review; the plan now names the fix below.

   *Now.* The bist bench's cases first5 and first6 must end at codes 5 and 6 with pass = 1
   and must differ; the datasheet's test procedure programs min(first + 2, 7).

9. Only the "first pass at 0" case can come from the nominal tables (DR-16)
   -------------------------------------------------------------------------
   *Case.* With 232 mV of split at code 0 against an offset sigma under 9 mV, the nominal
   tables have no failing bit at any code.

   *Held for the plan:* found by the review; the plan now names the fix below.

   *Now.* model/make_bist_tables.py draws 16 column offsets and 256 cell currents (seed 16)
   and pushes them through the model of the tt run recorded in tests/cases/model_command_tt.log;
   it writes the nominal table and four with one input moved: the SA offset mean to 374 mV
   (first pass 5) and 412 mV (first pass 7), the array cells' read current scaled to 0.039
   (first pass 6) and 0.036 (none). tests/test_model.py checks each table's first pass and that
   the committed tables are the generator's.

10. The trim never has anything to pick (FC-4)
    ------------------------------------------
    *Case.* Every simulated part passes at code 0, so every part is programmed to code 2 and a
    marginal part is not seen.

    *Held for the first cut:* yes: first passing code 0 in all 20 access runs of run C.

    *Now.* The model says how far code 0 is from failing: in its ten design runs (every corner,
    two samples, 2026-12-25 21:20-21:50 UTC) the array's fail probability at code 0 lies between
    1e-28 and 1e-114, and moving the first pass to code 5 at tt takes an SA offset mean of
    374 mV or a cell current 0.039 times its own. Run D: first passing code 0 in the model and on the column bench in all ten model runs; the array fail probability at code 0 from 1e-28 (ss_cold, sample 2) to 1e-83 (ff_hot). Re-centring the trim range stays
    later work.

11. The read wordline outlives SAE, and a write reads its cell first (FC-2, FC-3, FC-9)
    -----------------------------------------------------------------------------------
    *Case.* The wordline fell more than 1 ns after SAE and took one bitline of every column to
    0 V; in a write the wordline opened the cell before the driver pulled its bitline.

    *Held for the first cut:* yes, on the schematic and on the extracted array.

    *Now.* RDONE lowers WLEN and RWL through one gate; WPULSE is WLEN and WE, and the write
    ends on its own delay. In run F0 (README, Results) the wordline fell 0.114-0.271 ns after
    SAE, WPULSE led WL15 by 82-214 ps, and the project's row write_width held the write
    wordline at 3.9-5.0 times the far cell's flip time. The lowest bitline of a read is still
    under the plan's VDD - 0.6 V in 16 of 20 runs (signoff/pending).

12. The re-centred trim cannot reach its budget (DR-18, FC-4)
    ---------------------------------------------------------
    *Case.* The split that builds between RDONE and SAE alone exceeds what a marginal part's
    SA needs, so every part passes at code 0.

    *Held:* yes. 32 reading cells, larger MIM steps and a faster SAE path brought the split at
    code 0 from 212-341 mV to 178.7-243.6 mV (blk_replica, run F0), still far above 6 sigma of
    offset; the floor's cancellation is not built, and the datasheet says the trim cannot read
    a marginal part.

13. Power-up stops at 27 C and -40 C (FC-8)
    ---------------------------------------
    *Case.* ngspice stopped in the supply ramp in every cold or room-temperature run.

    *Held:* yes; not the latches but the 256 cells flipping together under ngspice's default
    charge tolerance. The deck sets chgtol 1e-17 and the control ends a cycle on RDONE while
    CLK is low; run F0 met the row at four corners, and sf_cold still stops in the ramp as the
    registers' slaves decide (signoff/pending, with four recorded attempts).

14. Retention, the spare row and CI's budget (DR-17, DR-20, DR-21)
    ---------------------------------------------------------------
    *Case.* A wake from retention could hang or write a word; a spare-row compare in series with
    every access; new benches with no named cut.

    *Held:* DR-17 and DR-20 concern parts not built yet (retention, the spare row). DR-21: run
    F0 took 229.7 CPU-minutes against 220, with no cut named yet (signoff/pending, ci_budget).

15. The lead, START_N's end and the steps (DR-22, DR-23, FC-12)
    ------------------------------------------------------------
    *Case.* With no lead every part passes at code 0; a lead brings RDONE ahead of START_N's
    end, which then fights the read end; 40 mV steps at every corner overrun the code-7 swing.

    *Held:* partly. The reading cells sit on a private branch of the replica's wordline chain
    (RCWL, 0.9x copy); START_N ends on ACTB; the steps follow the plan's second way. Run H
    (`.ci/run` of 2026-12-26 15:48 UTC): split at code 0 21.0-28.6 mV (22.5 mV at tt),
    START_N's end 12.0-77.9 ps ahead of RDONE, steps of codes 0-2 46.5 mV or more
    (blk_replica, nominal). The first passing code is still 1 in every access and model run:
    the sense amplifier reads 8-16 % of the split at SAE at code 0 (pending, sa_code0_read).
    Code 2 at sf_cold, 125 C gives 123.8 mV against 130 (design run; pending).

16. The model's split and its count of failures (DR-24)
    ----------------------------------------------------
    *Case.* A model that takes the full read current from the wordline's start sits 35-64 mV
    high; one that counts 256 independent bits cannot give a 5-95 % share at code 0.

    *Held:* yes, against the timing deck. The model integrates the cell current over the
    wordline's rise from its own timing deck, fits the split through reads driven by that
    deck's own wordline and SAE records, and counts 16 column-shared SA offsets. Run H: split
    within 3.5-9.1 mV of the timing deck's columns at every corner; share at code 0 at tt 14.1
    and 51.9 %. The share counts the SA's static offset and is optimistic against the column
    bench, which fails code 0 in every access run (pending, sa_code0_read).

17. Energy, the SAE reset and the data registers' clock (DR-25, DR-26, FC-10, FC-13)
    ---------------------------------------------------------------------------------
    *Case.* The supply row had no room; SAE's reset edge was slow; a shared clock gate would
    push D's hold past 100 ps.

    *Held:* partly. The data registers take a NAND2 of CLK and a latched WE in place of their
    first clock inverter (D's hold -5.0 ps at ss_cold, -40 C, blk_reg, run H); SAE's reset NMOS
    is 3u; the replica idles in writes. Supply 0.2934 mA in run H with every latch's power-up
    state paid for: the locked 0.3 mA row is met, the plan's 0.25 and 0.2 mA are not (pending).

18. Power-up at sf_cold and CI's critical path (FC-11, FC-14)
    ----------------------------------------------------------
    *Case.* Power-up stopped at sf_cold as the registers' slaves decided together; the
    checkerboard, one 64-cycle run, set CI's wall time.

    *Held:* power-up yes, CI's time partly. Every register has its power-up gates again: 0
    errors at all five corners in run H and at both cold crossings (`make crossings`,
    13:47-14:21 UTC). The checkerboard runs as two decks side by side (17.5 minutes wall in
    run H, from 13.4 minutes in); CI took 46.8 minutes wall and 322.3 CPU-minutes against 30
    and 220 (pending, ci_budget).
