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
