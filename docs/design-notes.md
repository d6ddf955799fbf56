# Katmar design notes

Each design failure met on the way, in a few lines: symptom, cause, fix. Newest at the end of
each block's list. Figures name the bench and corner that showed them (schematic, tt unless named).

## Bit cell (katmar_bitcell; benches snm, write_margin, cell_dc)

- **Write margin run started from the wrong state at sf_cold.** Symptom: "side L does not start
  from Q = 1". Cause: a nodeset on Q and QB alone let the first operating point fall into the
  other state, because WL and the mid-nodes started at 0. Fix: nodeset every loop node plus WL
  (the 1-side mid-node at 0.6 VDD); the deck checks the start state and fails if it is wrong.
- **snm deck: "Bad syntax in .dc vfqb 0 -".** Cause: a `let` vector holding VDD disappears once
  the first dc plot becomes current. Fix: copy the values into `set` variables before the sweeps.
- **Sizing scan not monotonic.** A 0.15u access device gave more write trip than 0.2u, and wider
  stacks barely raised the read current. Cause: the kit's narrow-width effect makes 0.15u devices
  strong for their width. Fix: sized from simulation; every NMOS of the cell is minimum width.
- **Schmitt feedback carries the read margin.** With NFL/NFR gates tied to VSS (a plain 8T stack)
  the read SNM at fs_hot falls from 266 to 99 mV (nominal, snm bench); the write trip does not move.

## Column periphery (katmar_precharge, katmar_wdrv, katmar_sa, katmar_dout; blk_column, blk_sa_offset)

- **Q rose 224 ps after SOB at tt (SAE to Q 693 ps at ss_cold).** Cause: the NAND SR latch put three
  weak stages and a dummy load in the Q-rise path. Fix: Q is a set-reset node: SOB drives a 1.6u
  PMOS directly, SO an 0.8u NMOS through an inverter, a weak back latch holds it. SAE to Q at
  ss_cold went from 693 to 402 ps, and to 293 ps with the next fix.
- **SAE to SOB was 295 ps at ss_cold.** Cause: the SA's tail waited on a two-inverter SAE delay.
  Fix: the tail and the output NANDs take SAE directly (5.1 um of gate per SA on SAE).
- **SA offset sigma 10.7-12.7 mV against 12 mV.** Cause: a 2.0u x 0.2u latch pair and 0.6u x 0.2u
  PMOS left no margin for the isolation devices and the rest. Fix: pair 3.0u x 0.25u, PMOS
  0.8u x 0.3u: 7.7-9.4 mV (blk_sa_offset, two mismatch samples, tt and ss_cold).
- **Offset bench counted about 6 bad decisions per instance.** Cause: small negative undershoots
  of SO tripped the failed-measure check, which tested for less than 0. Fix: the sentinel is -99,
  checked for less than -50.
- **Bench counts were silently wrong.** Cause: `<` in a `let` line of .control is taken as input
  redirection. Fix: every comparison uses lt, gt and le.

- **Both SA outputs low for about 100 ps at ff_hot with the lead's smaller split** (column
  bench at the programmed code, 2026-12-26 10:25 UTC). Cause: the losing latch node sagged
  under its output inverter's high trip and its 0.8u PMOS was slow to restore it. Fix: latch
  PMOS 1.6u x 0.3u, output-inverter NMOS 0.6u (Model, "model_access missed at ff_hot").
- **The column bench failed code 0 with splits far above the static offset** (run G2, all 20
  access runs: 4.6-28.9 mV at SAE, the largest at ss_cold, -40 C, sample 2). Scratch copies of
  the G2 column decks with the SA's inner nodes saved (2026-12-26 13:51-13:54 UTC, extracted
  bitline load): at tt, 27 C, nominal, A - AB reached 0.3 mV for 8.6 mV of bitline split at
  SAE's 50% point; at ss_cold, -40 C, sample 2, 1.1 mV for 32 mV, and the latch's own
  mismatch then took it the wrong way. Cause: the split builds in the last ~20 ps before SAE
  (SAE fires 6-45 ps after WL15's 50% point at code 0, inside the wordline's rise), while the
  0.5u isolation PMOS charges latch nodes of about 15-20 fF with a 65 ps time constant (a 10 mV
  step with SAE low, tt) and SAE, rising, is already closing it. The static offset deck holds
  its inputs for nanoseconds, so its sigma is the latch against a settled input. Both latch
  nodes also ride 10-50 mV above the bitlines as SAE and the wordline rise (common mode, both
  sides alike). A DC source in series with the SA's BLB pin (column deck, tt, 27 C, nominal,
  the other SAs' SAE gates as transistors) flips the read of 0 at -8 mV with 31.4 mV at SAE
  and at -3 mV with 13.1 mV (14:01-14:08 UTC): at code 0 the SA reads under a quarter of the
  split at SAE, so a 28.9 mV split can lose to a 2-sigma latch.
  Tried, not kept: isolation 1.0u, 1.5u, 3.0u. A - AB at the latch's start then 17, 29 and
  60 % of the split at SAE (tt, nominal, 13:55-13:57 UTC), and with 1.5u and the lead at 1.6x
  (21.7 mV at SAE) the flip needs 8-12 mV (14:00-14:01 UTC). But the latch nodes then follow
  the bitline through the read and add their capacitance to it: blk_replica at tt (signoff
  sim, 14:07 UTC, schematic column): 22.9 / 74.8 / 121.5 mV at codes 0 / 1 / 2, steps 46.7-52
  mV against 59.5-79 before, code 2 under the 130 mV row at tt and so at ff_hot, whose steps
  are smaller; closing it needs about 1.35x trim units. SAE also carries 15 x 2u more gate
  (about 50 fF, some 3 uA of supply at tt by C V f at the supply bench's read rate) and t_det
  grows 11 ps (a wider lead copy takes it back). The supply row's 6.8 uA of margin does not
  take both. The SA's dynamic need is a property of the SA as built; the trim reads it.
  Not met: the column bench passing code 0 on a fair share of draws. Three attempts, each at
  tt, 27 C, nominal, in the column deck (the flip of the read of 0 under a DC offset on BLB):
  1. The lead at 0.9x, isolation 0.5u (kept; Timing, "The lead set again"): 24.7 mV at SAE,
     flip between -2 and -4 mV (15:09-15:12 UTC; the same with a 5 ps largest step, 15:14
     UTC, so not the runner's time step). In the access runs of 14:28-15:04 UTC (tt at -40
     and 125 C, ss_cold at -40 C, ff_hot at 125 C, samples 1 and 2, extracted array) the
     split at code 0 is 23.7-43.0 mV and code 0 fails in all eight: each draw's SA gave the
     same value for both reads; code 1 passes at 80.5-123.1 mV. Those are two SA draws
     (samples 1 and 2) at four corners. Sample 1 at tt, 27 C: its read of 1 at code 0 fails
     with 0 and -4 mV of DC help and passes with -8 mV (15:16-15:17 UTC), an offset of about
     one sigma.
  2. Isolation 1.5u, lead 1.6x: flip at 8-12 mV with 21.7 mV at SAE; code 2 121.5 mV at tt
     (above). Priced with the trim units at 7.15u (1.35x the area, switches and the trim
     precharge scaled with it), in a copy of the tree (`signoff sim`, 15:18-15:23 UTC):
     blk_replica at ff_hot 31.1 / 84.1 / 131.0 mV at codes 0 / 1 / 2, smallest step 36.5 mV;
     supply at tt 0.3062 mA (read 4.15, write 3.19 pJ) against 0.2934: over the locked 0.3 mA.
  3. Isolation 1.0u, lead 1.3x: flip at 4-6 mV with 20.8 mV at SAE (15:09-15:12 UTC);
     blk_replica at tt (scratch deck, 15:08 UTC): 19.1 / 80.2 / 132.7 mV at codes 0 / 1 / 2,
     so code 2 at ff_hot (0.84 of tt's) lands near 112 mV.
  Best figure: the SA reads 8-16 % of the split at SAE at code 0 as built, 37-55 % with 1.5u.
  A part whose 16 SAs each need |offset| under that passes code 0 almost never. For the SA to
  read the plan's 12-26 mV at code 0 the split at SAE would be 75 mV or more with 0.5u
  isolation (over the 60 mV row) and 22-70 mV with 1.5u (which needs the larger trim units),
  or the SA's inputs would go on gates, so that its latch does not hang on the bitline.

## Timing (katmar_ctrl, katmar_replica, katmar_decoder, katmar_reg; blk_replica, blk_decoder)

- **RBL delay depended on the cycles before.** Cause: with its switch off, an unused trim cap's
  bottom plate floated; RBL's fall pulled it below VSS, turned its switch on and added load by an
  amount set by the charge left from earlier cycles. Fix: while TRIMb is low a second NMOS ties
  that cap's bottom plate to RBL, so an unused cap holds no charge to move.
- **RDONE to SAE too slow.** Cause: SAE came from a NAND3 with RDONE in the middle of the stack.
  Fix: SAE = NAND2(RDONE, RDEN) with RDONE on top (it comes last), RDEN = ~WE & PRE_B formed
  long before, and a driver sized for the ~115 fF of 16 SAs and wire.
- **CLK to WLEN too long.** Cause: WLEN came from gates of its own behind the cycle latch, into
  the eight predecoder NAND3 inputs. Fix: WLEN (and RWL) are NAND2 of the latch's own inputs
  (START_N, ACTB), so they rise one gate after START_N falls.
- **CLK to WLEN read from the wrong edge.** Cause: the measure's window did not start inside
  the timed cycle. Fix: every measure of the block benches starts (`td`) inside its own cycle.
- **PRE_B rose after WLEN.** Cause: the precharge-off edge had a weaker pull-up into its ~45 fF
  than WLEN's into ~28 fF. Fix: a wider PRE_B pull-up from an earlier copy of START_N, so PRE_B
  rises first (pre_b_lead_ps, blk_replica: 10.9 ps at tt, schematic).
- **No cycle after the first at fs_hot, -40 C, both mismatch samples** (access bench, sign-off
  run of 2026-12-25 05:35 UTC). Symptom: the column bench's read after a write never opened a wordline. Cause:
  in the control's copy of the register path, a 0.15u PMOS set the slave node S high while CLK
  was low against the live slave feedback (0.15u NMOS through a 0.15u gate); with fast NMOS,
  slow PMOS and cold, the NMOS side won, S stayed at 0.4 V, DQN stayed high and the DONE latch
  never cleared. Fix: S is driven in both phases (TG3 while CLK is high, the PMOS while it is
  low), so the copy's feedback gate is held off and stays only as S's junction load. The copy
  got a little faster: the address-to-WLEN margin at tt went from 97.9 to 94.4 ps (blk_decoder,
  schematic).

- **The read wordline outlived SAE** (design review FC-2). Cause: WLEN fell through RDONE,
  END_N, DONE, DONE_B, START_N, WLEN. Fix: RDONE is an input of the WLEN and RWL gates (one
  gate), so the wordline falls in parallel with SAE. Kept off the rise: START_N is now a pulse
  that the DONE latch ends once ACT is set, so the RDONE-gated PMOS sits only in the ACTB hold
  branch and the START_N PMOS drives WLEN alone.
- **First cut of that fix: WLEN fell 82 ps after RDONE at tt.** Cause: START_N was still low
  when RDONE rose (ACTB fell through a 0.6u stack, START_N rose through a 1.2u PMOS), so the
  kill NMOS fought the START_N PMOS. Fix: ACTB stack 2u, START_N's DONE_B PMOS 4u; START_N
  ends about 100 ps before RDONE at tt (scratch deck from blk_replica, 2026-12-26 02:20 UTC).
- **A shared RDONE PMOS in series with WLEN's rise cost 54 ps of CLK to WLEN** (tt, same
  deck). Replaced by the pulsed START_N above.
- **A three-stage detector was slower than one** (RDONE 798 against 757 ps after CLK, tt):
  each stage costs about 30 ps here. Kept one inverter, tripping high.
- **The wordline rose before WPULSE in a write** (design review FC-3). Fix: WPULSE = WLEN and WE,
  two gates against the decoder's four; the write ends on WDONE, WPULSE delayed by a cell-like
  NMOS stack, never on the replica: RWL still rises in a write, but RDONE's kill, END_N and
  SAE are gated by WE.
- **The write wordline stayed on 560 ps for a 72 ps flip** (blk_replica, tt, 2026-12-26 02:36 UTC).
  Cause: after WDONE, ACTB rose through a 1u PMOS into ~25 fF. Fix: 4u.
- **The control woke active** (ACT 0.33 V, ACTB 0.23 V at VDD 0.6 V, tt, control and replica
  alone, VDD ramped over 200 ns with CLK low; scratch deck). Cause: START_N lagged VDD, so ACT's
  set PMOS leaked into the small ACT node. Fix: the DONE latch wakes set (START_N held high until
  the copy's DQN is low), ACT's hold PMOS is weak and long, and gate capacitors tie ACTB to VDD
  and ACT to VSS. Then SAE still rose to VDD in the ramp: RBL is uncharged until PRE_B falls,
  so RDONE is high. Fix: SAE is gated by RDEN = not WE and (ACT or its delayed copy), low at
  power-up, set long before RDONE and held until PRE_B falls; in a hot ramp its delayed copy
  of ACT lagged, so RDEN also needs the clock copy DQN. After: ACT ends at 0 in all 24 ramps
  (tt; ss and sf at -40 C; ff and fs at 125 C; ff at -40 C; CE and WE each held low or ramped
  with VDD), and the highest values during the ramp are WLEN 0.22 V, RWL 0.36 V, SAE 0.07 V and
  WPULSE 0.17 V (the same control-and-replica deck, which is not one of the project's benches,
  2026-12-26 03:25 UTC, schematic).
- **Decoder fall against rise.** Wider fall devices (WLEN PMOS of the predecoder 2u, line
  driver NMOS 2u, row PMOS 2u, WL driver NMOS 5u) brought SAE to WL15 fall to about 0.24 ns at
  ss_cold but loaded the rise (next notes).
- **CLK to WL15 1.077-1.084 ns, CLK to WLEN 0.675-0.678 ns at ss_cold, -40 C** (access,
  2026-12-26 03:06 UTC, extracted array; budgets 0.95 and 0.65 ns). Cause: the decoder's fall
  devices loaded its rise, and START_N drove the WLEN and RWL gates through a 3u stack. Fix: the
  decoder skewed for the rise (predecoder NMOS 2u, WLEN PMOS 1.5u; line driver PMOS 4.5u, NMOS
  1.6u; row NMOS 3.3u, PMOS 1.5u; WL driver PMOS 7u, NMOS 4u; the replica's copy the same);
  START_N's NMOS 8u, the WLEN and RWL PMOS 8.5u; the fall won back at the read end (WLEN's RDONE
  stack 9u, RWL's RDONE NMOS 4.5u); figures in the access note below. blk_decoder at ss_cold
  (2026-12-26 04:00 UTC, schematic): CLK to WLEN 0.553, to WL15 0.859 ns, the last address
  literal 127.7 ps ahead of WLEN (196.3 ps before), no wrong or missing row; 87.1 ps at tt and
  63.1 ps at ff_hot (04:13 and 04:11 UTC), no wrong or missing row. At ff_hot, 125 C: CLK to
  WL15 0.411-0.419 ns, SAE to WL15 fall 0.122-0.129 ns, replica_skew -5.1 and 1.2 ps, write
  width 4.3-4.7 flip times, no bit or wordline error (access, samples 1 and 2, 04:06 UTC,
  extracted array); powerup at tt: 0 errors, nothing stuck high (04:06 UTC). RDONE carries 7.5u
  more gate: RDONE to SAE went from 142 to 156 ps (scratch copy of the blk_decoder deck with
  extra measures, ss_cold, -40 C, schematic, 03:31 and 04:00 UTC). Tried: a reset NMOS on each
  wordline from its row's predecoder line (3-4u): it loaded the predecoders and fought the WL
  driver's PMOS, 960-975 ps to WL15 and 346-369 ps after SAE (same deck, 03:34 UTC).
- **START_N outlived RDONE after that fix** (same scratch deck, ss_cold, -40 C: START_N rose
  137 ps after RDONE, so WLEN's RDONE NMOS fought its START_N PMOS). Cause: the wordline came
  150 ps earlier, and START_N still ended through ACT, ACTB, DONE and DONE_B; DONE_B, which also
  drives STARTP_N, turned START_N's stack off slowly. Fix: DK, DONE's own inverter, ends
  START_N; ACT's set PMOS 2u, ACTB's stack 3u. START_N now ends 136 ps before RDONE at ss_cold,
  -40 C and 46 ps before at ff_hot, 125 C (same deck, TRIM code 2, 2026-12-26 04:01 UTC).
- **The trim is not re-centred** (design review FC-4, DR-18). Split at SAE at code 0, tt /
  ss_cold / ff_hot / sf_cold / fs_hot: 285 / 234 / 289 / 216 / 283 mV (blk_replica, 2026-12-26
  03:06-03:17 UTC, schematic, nominal), against 363 and 311 mV at tt and ss_cold before. Of it,
  the split gained from RDONE to SAE (the floor; t_det 91 / 138 / 69 / 110 / 120 ps) is
  150 / 123 / 144 / 112 / 150 mV, and the split already there when RDONE rises (the replica's
  share, the detector's delay included) 135 / 111 / 145 / 104 / 133 mV. Steps of the split:
  at least 21.2 / 21.2 / 16.9 / 19.8 / 18.3 mV; code 2: 260 to 334 mV. Tried: 24 reading cells
  in place of 8 (each the 0 side of a cell: PL, N1, N2, NF, AX; WL15's 32 gates kept with 8
  dummy gates), 3.3u x 3.3u MIM units with 2.7x switches, a three-stage detector (slower), a
  wider SAE path (RDONE loaded, no gain). Not fixed: a gate costs about 30 ps at tt, 45 mV of
  split, so the floor and the detector alone exceed 30 mV; only cancelling the floor (replica
  cells gated ahead of WL15) would bring code 0 near the SA's offset.
- **Trim re-centred, first step** (design review DR-18): 32 reading cells in place of 24 and 8
  dummy gates (RWLF keeps WL15's 32 gates), MIM units 3.3u to 4.2u (steps held at >= 15 mV with Nr
  up by a third), detector PMOS 5u to 10u and NMOS 0.6u to 0.3u, SAE foot 12u, SAEN PMOS 0.6u, SAE
  driver 18u/4u to 17u/1.5u, a 3u RBL precharge beside the column's copy. Split at code 0 / 2 / 7,
  tt, ss_cold, ff_hot, sf_cold, fs_hot: 237/291/418, 193/253/402, 243/284/379, 179/228/346,
  236/285/401 mV (blk_replica, 2026-12-26 03:58-04:07 UTC, schematic, nominal; ss_cold at 125 C:
  189/241/365, ff_hot at -40 C: 269/319/440); t_det 72 / 106 / 56 / 84 / 96 ps, the floor 122 / 97 /
  121 / 87 / 124 mV; steps 17.9 (ff_hot) to 30.5 mV.
  Not met: the split already there at RDONE is still 91-122 mV at code 0 against 30 mV. RBL falls
  to the detector's trip within about 35 ps of WL15 at tt, and the detector needs 35-40 ps more
  into RDONE's ~35 fF of control gates; a 14u detector PMOS loaded RBL as much as it gained (111
  mV either way, scratch deck from blk_replica at tt). Only the floor's cancellation, reading
  cells gated ahead of WL15, removes both.
  Access bench (2026-12-26 04:07-04:16 UTC, extracted array, periphery schematic): ss_cold, -40 C,
  samples 1 / 2: 1.720 / 1.731 ns, WL15 to SAE 0.310 / 0.325 ns (budget 0.30 ns: not met), split
  252 / 263 mV; tt at -40 and 125 C, two samples: 1.027-1.083 ns, split 266-297 mV; 0 wrong bits
  and first passing code 0 in all six. checkerboard_code2 at ss_cold, -40 C (04:16 UTC, same
  netlists): 0 wrong bits at code 2, smallest split 264 mV. Tried for the floor: the reading cells
  on a line of their own, driven from the row gate by a 1.5u inverter; no lead (119 mV at RDONE,
  scratch deck, tt, 04:18 UTC). A lead of about t_det needs a tap two or three stages back.
- **A wider SAE driver was slower.** 22u, 26u and 34u (with an 8u NAND input) gave t_det 80,
  87 and 90 ps at tt; 17u gives 73 ps: SAEN's load, not SAE's, sets the path (same scratch
  deck).
- **Trim steps of 6 and 45 mV at ss_cold** (blk_replica, 03:42 UTC). Cause: the bench changed
  TRIM 1.1 ns before CLK; with 4u units a code change moves up to four units' charge onto RBL
  through the precharge copy, and RBL started code 4's read at 0.98 V. Fix: the bench changes
  TRIM 0.4 ns after CLK falls (TRIM is static in use). Steps then 20.9-27.1 mV.
- **Top steps of 14.6 mV (4u units) and 13.6 mV (4.2u) at ss_cold, 125 C** (blk_replica, 03:52
  and 03:55 UTC). Cause: the column's precharge copy (0.8u) could not restore RBL and up to
  ~250 fF of trim caps between reads, so the high codes started low. Fix: a 3u RBL precharge
  PMOS; steps then 23.6-26.1 mV there (04:01 UTC).
- **A read still swings its bitline 0.65-0.7 V** (bl_min_v 0.375-0.436 V at ss_cold, -40 C,
  samples 1 and 2, access bench, 2026-12-26 03:06 UTC, extracted array; 0.444-0.477 V at tt,
  02:58 UTC; budget VDD - 0.6 V). The wordline now falls 0.247-0.249 ns after SAE (budget
  0.30 ns; 0.154-0.157 ns at tt) where it stayed on past 1 ns and took a bitline to 0 V; the
  rest is the split at SAE (about 300 mV at code 2, the trim above) and the decoder's four
  stages of fall. Not fixed. After the decoder's skew: 0.284-0.327 V (access, 04:03 UTC, same
  corner and samples): WL15 stays on about 40 ps longer (RDONE's added load, the slower fall).
- **Access 1.770-1.772 ns at ss_cold, -40 C** (same run): CLK to WLEN 0.675-0.678, WLEN to
  WL15 0.402-0.405, WL15 to SAE 0.366-0.379, SAE to Q 0.316-0.320 ns, against 1.764 ns before.
  WL15 to SAE fell from 0.49 ns, but CLK to WL15 rose from 0.92-0.94 to 1.08 ns: the decoder's
  wider fall devices load its rise, and START_N drives the WLEN and RWL gates and the cycle latch.
  Fixed by the decoder's skew and the wider START_N and WLEN gates (earlier notes): access
  1.638-1.641 ns, CLK to WLEN 0.617-0.620, CLK to WL15 0.922-0.931, SAE to WL15 fall
  0.266-0.275 ns, replica_skew -7.0 and 1.9 ps, WL15 to SAE 0.387-0.399 ns (access, ss_cold,
  -40 C, samples 1 and 2, 2026-12-26 04:03 UTC, extracted array). Still above the plan's goal
  of about 0.6 ns to WL15: CLK to the copy's DQN alone is about 0.39 ns of it.
  The decoder's skew and the wider START_N, WLEN and RWL gates, with DK, were taken out again
  the same day: with them the supply row was missed (note "Supply over the locked 0.3 mA row").

- **Supply over the locked 0.3 mA row with the decoder's skew and the wider START_N and WLEN
  gates** (supply bench at tt, 2026-12-26, extracted array, reads toggling every Q): 0.3162 mA
  with every change of the day merged (04:20 UTC), 0.3104 mA with only the decoder's skew and
  wider gates on the read-end control (04:40 UTC), 0.2978 mA with only the trim's first step
  (04:40 UTC), 0.2915 mA for the read-end control alone (03:26 UTC), 0.2615 mA before it (02:14
  UTC). Split of the 0.2915 mA by block (a copy of the supply deck with a zero-volt source in
  each block's supply, 03:33 UTC): control 86.3, registers 50.4, replica 37.2, array 37.2, decoder
  25.1, SAs 23.4, write drivers 17.3, output latches 14.6 uA; before the read end (same split,
  0.2615 mA): control 68.7, registers 48.9, array 42.8, sense amplifiers 24.8, replica 22.4, write
  drivers 22.0, decoder 17.2, output latches 15.0 uA. Copies of the merged tree (04:45 UTC): the
  decoder's skew taken out but the wider control gates kept, 0.3105 mA; both taken out,
  0.2977 mA. Fix: both taken out (the decoder, its replica copy and the control's START_N, WLEN
  and RWL sizes as before them). Cost, access at ss_cold, -40 C, samples 1 and 2 (04:45 UTC):
  1.734-1.737 ns, CLK to WLEN 0.672-0.682 ns and CLK to WL15 1.081-1.082 ns (budgets 0.65 and
  0.95 ns: missed), SAE to WL15 fall 0.267-0.271 ns. Not fixed: the energy of the read-end
  control itself (signoff/pending, supply_budget).
- **The control stayed mid-cycle through a cold ramp after the read-end rewrite** (the power-up
  note under Integration, its last part). Fix: END_N also falls on RDONE while CLK is low (the
  clock copy's DQ high), so the cycle latch goes idle as soon as RDONE is high, whatever the WE
  register wakes in. With it and the registers' one 0.5u x 0.5u SF gate, power-up ran at all five
  corners with the decoder's skew in (04:20-04:27 UTC) but stopped at sf_cold without it, in the
  trial `.ci/run` of 04:50 UTC (128 ns, VDD 0.69 V, the A0 register's slave undecided). The
  registers' 1.0u x 1.0u SF gate and 0.5u x 0.5u SB gate (with the copy's SB gate) ran at every
  corner and both crossings (05:34-05:39 UTC) but cost 8 uA of supply (0.3058 mA at tt, 05:40
  UTC, over the locked 0.3 mA row): S, SB and SF toggle with the data. The SF gate alone: 0.3036
  mA, and sf_cold stopped at 128.5 ns (05:44 UTC). The skew by sizes, which the data does not
  pay for (the slave's feedback inverter with a 0.30u NMOS and a 0.15u x 0.50u PMOS, beside the
  one 0.5u x 0.5u SF gate): supply 0.2988 mA, power-up met at tt, sf_cold, ff_hot, fs_hot and the
  ss, 1.32 V, -40 C crossing, but ss_cold stopped at 163.4 ns, VDD 0.88 V (05:48-05:53 UTC).
  Not fixed: the registers keep the one 0.5u x 0.5u SF gate, power-up is met at four corners
  and stops at sf_cold (run F0), and startup stays in signoff/pending. Each cure moved the stop
  to another corner or voltage: the stops come from many identical latches (cells, then
  registers) deciding in the same few nanoseconds of the ramp, and only the cure that costs
  8 uA of supply (both register gates) removed them at every corner tried.

- **The lead** (architecture, "Trim and the test procedure"; design review DR-18, FC-12). The
  32 reading cells sit on RCWL, driven by a private copy of the replica's predecoder gate on RWL
  (0.8x) and a 0.8u/3.2u inverter; RWLF keeps WL15's 32 access gates (16 on a 0 side, 16 on a 1
  side) and its wire. Scratch decks from blk_replica (2026-12-26 08:10-09:00 UTC, schematic
  column, extracted bit-line load, nominal) on the way:
  - An inverter on NA0 (three gates ahead of RWLF): 0.5u/2u gave a lead of 99 / 131 / 202 ps at
    ff_hot / tt / ss_cold, but with an RCWL wire of 8 fF (the replica column's rows, in place of
    3 fF) the split at code 0 rose to 48 mV at tt, and wider inverters (1u/4u, 1.2u/4.8u) loaded
    NA0 and moved RWLF as much as RCWL (skew +4 to +19 ps, same split). A private copy of the
    predecoder gate removes that load; its size sets the lead (1x: 10 mV at code 0, 0.7x: 26 mV,
    tt). A private inverter on RWL (two stages in all) led by 192-201 ps at tt: SAE before WL15.
  - **RDONE came before RDEN**: with the lead RDONE rose 207 ps after RWL at tt, but RDEN, set
    through START_N, ACT, ACTB, ACTX and RENN, rose 295 ps after it; t_det grew to 135-170 ps
    and the split at code 0 stayed at 200-215 mV. Fix: WLEN sets RDEN too (an NMOS beside
    ACTX's, a PMOS in series with ACTX's PMOS); t_det back to 73 ps at tt.
  - **START_N outlived RDONE by 118-165 ps** at code 0 (tt, ss_cold, ff_hot). Cause: it ends
    through ACT, ACTB, DONE and DONE_B, and ACT rose through its 1u set PMOS in about 175 ps.
    START_N cannot end before ACTB has fallen: START_N high with ACTB high pulls ACT low, and
    WLEN's hold needs ACTB low. Fix: START_N is a NAND4 with ACTB (its end 4u PMOS), and a 3u
    PMOS from START_N sets ACT in the pulse. The 4-stack at 3u cost 29 ps of CLK to WLEN at tt
    (391 to 420 ps); at 5u with ACTB second from the top (so its end does not recharge the
    lower nodes) about 1 ps, and the whole change 12 ps (403 ps), 10 of them RWL's write gate
    below.
  - **Steps of 30 mV at ff_hot** with the 4.2u units (19-33 mV over codes 0-7 at ff_hot, 28-48
    at ss_cold). A detector with a 2u or 4u NMOS (trip nearer VDD/2) raised the first step at
    ff_hot by 1-12 mV and every step at ss_cold too: the spread did not close, and it was not
    kept. Units of 5.5u gave 120 mV at code 2 at ff_hot, 6u 129.9 mV, 6.3u put WL15 to SAE at
    code 2 at ss_cold at 0.223 ns (budget 0.22): 6.15u, switches and the trim precharge scaled
    with the area. Steps then exceed 40 mV at codes 0-2 at every corner and fall to 35 mV above
    at ff_hot (DR-22's second way); over the corners the smallest step spreads 1.66x (34.6 mV at ff_hot, 57.5 at ss_cold),
    the smallest of codes 0-2 1.27x (50.6 at sf_cold, 64.2 at tt).
  - **RWL rose in every write.** Fix: RWL's pull-ups go through a 24u PMOS on WE and an NMOS on
    WE holds it low; 8u and 24u in series keep RWL's rise (7u and 10u: RWLF 22 ps later at ss_cold).
    In the bench's write RWL stays under 0.08 V and RBL at 1.19 V (tt).
  Result (blk_replica, nominal, 2026-12-26 09:12-09:35 UTC, schematic column,
  extracted bit-line load; split at codes 0 / 1 / 2 / 7 in mV, t_det, lead and START_N's end
  ahead of RDONE at code 0 in ps): tt 19.8 / 101.0 / 165.1 / 415.4, 73.6, 150.4, 35.7;
  ss_cold 29.4 / 115.8 / 176.7 / 477.4, 107.5, 225.6, 84.8; ff_hot 16.4 / 76.6 / 136.6 / 332.2,
  57.2, 116.5, 14.8; sf_cold 25.2 / 97.6 / 148.2 / 380.4, 85.8, 181.0, 51.2; fs_hot 17.5 / 89.5 /
  153.0 / 382.9, 97.9, 198.3, 44.7. Other temperature ends, code 0 / 2: tt -40 C 18.5 / 170.2,
  tt 125 C 17.9 / 148.2, ss_cold 125 C 24.7 / 158.2, ff_hot -40 C 19.1 / 162.2, fs_hot -40 C
  16.2 / 174.5, sf_cold 125 C 20.8 / 128.6. WL15 to SAE at code 2 at ss_cold 0.212 ns (budget 0.22);
  lowest bit line at code 2 above VDD - 0.6 V everywhere but ff_hot, -40 C (22 mV under);
  steps at codes 0-2 at least 45.3 mV at every corner and temperature end;
  replica skew -6.2 to -13.3 ps (-5.3 ps at tt before); CLK to WLEN 403 ps at tt (391 before).
  sf_cold at 125 C gives 128.6 mV at code 2 (1.4 mV short of 130; 6.3u units would meet it but
  miss the WL15-to-SAE budget at ss_cold, as above). Reading 1 at code 0 (09:43-09:53 UTC): 19.4 / 29.4 /
  16.5 / 24.9 / 17.0 mV at tt / ss_cold / ff_hot / sf_cold / fs_hot, as reading 0.
  Supply at tt (supply bench, extracted array, reads toggling every Q): 0.2977 mA before (08:09
  UTC, programmed code 2); with the lead, 0.2929 mA (09:26 UTC, first code 1, programmed code 3)
  and 0.3179 mA with RWL rising in writes as before (09:38 UTC, programmed code 2): the idle
  write saves about 25 uA, and the 2.1x trim units at a higher code take most of it back. Both
  through a copy of the runner that records a wrong read in the procedure (Integration). RBL
  still swings to 0 V in every read, because RCWL falls three gates after RDONE.
  Access (same copy of the runner, extracted array): tt, first code 1, programmed code 3: 1.023 ns,
  split 219.1 mV (blk_replica at code 3: 218.5), WL15 to SAE 0.134 ns, replica skew -5.75 ps,
  lowest bit line 0.559 V, 0 wrong bits (09:32-09:38 UTC); ss_cold, -40 C, samples 1 and 2: first
  code 1 (68.8-69.4 mV), programmed code 3, 1.714-1.734 ns, split 228-256 mV, WL15 to SAE
  0.300-0.309 ns (over the 0.22 ns budget at code 3), replica skew 0.9 and 5.7 ps, lowest bit line
  0.419-0.505 V, CLK to WLEN 0.677-0.691 ns, 0 wrong bits (09:29-09:39 UTC). With the column
  bench's other-column wordline load at 8 fF in place of 15 fF (a copy, tt): first code 0,
  programmed code 2, 0.994 ns, split 167.4 mV (blk_replica: 165.1), lowest bit line 0.629 V.
  Power-up at tt (powerup bench, 09:39-09:46 UTC, extracted array): 0 errors with the 3u ACT set
  PMOS.

- **Three decks, three splits at code 0** (tt: blk_replica 29.1 mV; the model's timing deck
  9.6 mV, run G2, model, tt, sample 1; the column bench 4.6-28.9 mV over run G2's access runs,
  at -40 and 125 C with mismatch). All three take V(BLB) - V(BL) at SAE's 50% point. A scratch
  copy of G2's column deck at tt, 27 C, nominal, with the timing nets saved (2026-12-26 13:51
  UTC), against blk_replica at tt (run G2), each after RWL's 50% point: RCWL 113.8 / 111.3 ps,
  WL15 263.1 / 261.6, RDONE 206.4 / 205.0, SAE 268.9 / 283.3; RDONE to SAE 62.5 against 78.3
  ps, WL15 to SAE 5.8 against 21.6 ps, split 8.6 mV (read of 1: -7.7) against 29.1. Cause: the
  column bench and the model's timing deck put the other columns' SAs on SAE as 45 fF (a
  share of it in the model's deck); their gates, 48u of NMOS and 28.5u of PMOS, take 121.6 fF
  of charge on a 0-to-VDD edge at tt (scratch deck, 13:53 UTC), and blk_replica and the macro
  carry them as transistors. SAE came 16 ps early, and at code 0 the split climbs about 1.3 mV
  a ps (WL15 still rising), so 16 ps is 20 mV. With the 15 SAs' gates as transistors the same
  column deck gives RDONE to SAE 78.3 ps, WL15 to SAE 21.5 ps and 31.5 mV (13:53 UTC); the
  2.4 mV left is the bitline's load (the extracted wiring against blk_replica's 6.7 fF). Fix:
  the column bench carries the other 15 SAs' SAE gates as transistors, summed from katmar_sa's
  netlist (run.other_sae_load); the model's timing deck keeps its 45 fF share until it follows.
- **The lead set again: 0.9x copy** (split at code 0 29.1 mV at tt with 0.8x, over the plan's
  12-26). Scratch blk_replica decks at tt (14:12-14:13 UTC): 1x 18.2 mV, 1.1x 15.3 mV; 0.9x
  keeps the top of the window, as the SA reads only part of the split at code 0 (Column
  periphery). blk_replica, `signoff sim`, nominal, schematic column, extracted bitline load
  (14:17-14:27 UTC); split at codes 0 / 1 / 2 / 7 in mV, then t_det, the lead and START_N's end
  ahead of RDONE at code 0 in ps, replica skew in ps:
  tt 22.5 / 100.5 / 162.0 / 390.5, 79.1, 154.3, 31.8, -7.7;
  ss_cold 28.6 / 112.3 / 168.8 / 443.3, 113.9, 232.5, 77.9, -7.7;
  ff_hot 22.2 / 79.0 / 136.3 / 315.1, 62.9, 119.4, 12.0, -7.6;
  sf_cold 24.9 / 94.4 / 140.9 / 351.5, 92.0, 187.1, 44.8, -8.6;
  fs_hot 21.0 / 90.0 / 151.3 / 362.8, 105.6, 203.4, 39.9, -10.3.
  Reading 1 at code 0 within 0.7 mV of reading 0. Steps as before (smallest 31.6 mV at ff_hot
  above code 2, 40.0-52.5 elsewhere; codes 0-2 at least 46.5 mV; step shares 0.908-1.115);
  WL15 to SAE at code 2 at ss_cold 0.2105 ns (0.2183 in run G2).
  Access with the column bench's SAE load as transistors (`signoff sim`, extracted array,
  samples 1 and 2, 14:28-15:04 UTC): first code 1 in all eight runs (code 0 fails, Column
  periphery), programmed code 3; tt at -40 and 125 C: 1.023-1.086 ns, split 182.1-221.0 mV,
  replica skew -9.8 to -4.8 ps, write width 4.42-5.11 flip times, WL15 to SAE 0.127-0.133 ns,
  lowest bit line 0.543-0.664 V; ss_cold, -40 C: 1.739-1.757 ns, 202.7-234.1 mV, -7.3 and
  -1.8 ps, 4.03-4.91, WL15 to SAE 0.284-0.300 ns, 0.464-0.527 V; ff_hot, 125 C:
  0.750-0.757 ns, 167.8-172.5 mV, -8.9 and -7.8 ps, 4.55-5.03, 0.073-0.077 ns, 0.744-0.771 V;
  0 wrong bits. Supply at tt (14:53 UTC, extracted array): 0.2934 mA against 0.2932 in run G2
  (the wider lead copy), first code 0 at 24.1 mV (nominal), programmed code 2.

## Energy (katmar_ctrl, katmar_reg, katmar_regw, katmar_wel; supply, blk_reg)

- **Block split of the supply at tt, reads toggling every Q** (design runs: the supply bench's
  deck from its run folder, each block's VDD through a 1 ohm sense resistor, its current the
  drop across it, averaged over cycles 2-7 and apart over the read and the write cycles, each
  from its clock edge to the next; extracted array, periphery schematic, 2026-12-26). The first
  copy had a zero-volt source in each block's supply, as the split of 03:33 UTC; it stopped
  with "timestep too small" at the first time point (node v.xmac.vb_do#branch), or crawled,
  with the sources inside the control as well. The resistors drop under 2 mV at the 1.4 mA
  peak. uA, all / read / write cycles:

  | block | before (08:32 UTC) | after (09:17 UTC) |
  |---|---|---|
  | whole (i(vdd), source-edge windows) | 298.9 / 310.7 / 287.1 | 295.4 / 299.8 / 290.9 |
  | control | 87.6 / 99.6 / 75.7 | 88.4 / 101.3 / 75.5 |
  | data registers (16; after: with the WE latch) | 33.5 / 26.0 / 41.1 | 27.4 / 14.9 / 39.8 |
  | address, WE and CE registers (6) | 17.4 / 13.5 / 21.3 | 20.0 / 13.4 / 26.5 |
  | replica | 41.9 / 42.6 / 41.2 | 42.0 / 42.7 / 41.4 |
  | array | 36.9 / 39.3 / 34.5 | 36.7 / 38.8 / 34.6 |
  | decoder | 25.3 / 26.9 / 23.8 | 25.3 / 26.8 / 23.8 |
  | SAs | 24.3 / 33.7 / 14.9 | 23.8 / 32.9 / 14.7 |
  | write drivers | 17.4 / 0.1 / 34.7 | 17.4 / 0.0 / 34.7 |
  | output latches | 14.6 / 29.1 / 0.0 | 14.5 / 29.0 / 0.0 |

  "After" is the design as kept: the data registers clocked in writes, the SAE reset and every
  register's power-up gates, the data registers' smaller (the supply bench's 0.2943 mA below). Inside the control (before, all cycles):
  SAE driver 10.8, PRE_B 9.7, cycle latch 8.1, WLEN 7.4, RWL 7.1, START_N 6.4, STARTP_N 6.3,
  delay chain 4.9, clock-to-Q copy 4.4, DONE latch 4.1, WPULSE 3.9, SAEN 3.9, RDEN 2.6, DQN
  2.2, END_N 1.9, the rest under 1.2 each. Read by cycle (split of 08:42 UTC, charge a cycle
  in windows of 0.2-0.5 ns): SAE takes 218 fC a read (about 190 fF: the 16 SAs' gates, the
  17u driver's drain, wire), SAEN 81, PRE_B 81-99, the cycle latch 71-73, WLEN 69-75, RWL 67-70
  fC a cycle, each in the window of its own edge; no group draws charge in a window where its
  node holds. The read end's kill (WLEN falls 60 ps after RDONE; START_N has ended 41 ps before
  RDONE at tt) shows 1.7 fC in WLEN's group, and WLEN draws 7.25 uA in reads against 7.55 in
  writes, which have no kill. At tt the control is its nodes' C V f, not fights.
- **Levers, priced from the split before they were built, then measured** (supply bench at tt,
  `signoff sim signoff/katmar.toml supply --corner tt`, extracted array; before: 0.2977 mA, run
  of 08:08 UTC):

  | lever | priced | built: supply after (saved) | read / write energy, pJ |
  |---|---|---|---|
  | data registers clocked only in a write (NAND2 of CLK and the latched WE in place of the first clock inverter), output stage 1u/2u to 0.4u/0.8u | at most their read cycles' current (26.0 uA there, 13.0 uA over all cycles), less the WE latch's line (~3 uA) and D's input stages, which still move: about 8-10 uA | 0.2901 mA (7.6 uA), 08:20 UTC | 3.579 / 3.384 |
  | SAE's reset edge: driver NMOS 1.5u to 3u, RDEN's SAEN PMOS 0.6u to 2u (FC-13) | at most the SAEN group's excess over its C V f in reads, about 4 uA | 0.2901 mA (0), 08:25 UTC | 3.584 / 3.378 |
  | no gate of the control fighting another | under 1 uA at tt (previous note) | not built | |
  | every register's power-up gates: SF 1.0u x 1.0u to VSS, SB 0.5u x 0.5u to VDD (the copy's SB too) | 8 uA (0.3058 against 0.2977 mA before) | 0.2980 mA (7.9 uA spent), 08:37 UTC | 3.586 / 3.566 |
  | the same on the 6 clocked registers, the data registers with SF 0.5u x 0.5u and SB 0.5u x 0.5u | about half of the 4.6 uA that the gates add to the data registers | 0.2943 mA (3.7 uA back), 08:46 UTC | 3.586 / 3.478 |

  The gates still cost what they did: clocking the data registers only in writes leaves their
  data nodes as they were, since a read never changed them (D holds the last write's data), and
  the bench's writes alternate P and ~P, so S, SB and SF toggle in every write.
  The WE latch's faster driver (next notes) then added 0.6 uA. The tree as kept, supply at tt
  (09:33 UTC): 0.2949 mA, 3.538 pJ a cycle, read 3.588 pJ and write 3.489 pJ; standby at ff_hot
  (09:55 UTC): 8.749 uA, array 2.07, periphery 6.68 uA (run F0: 8.97, 6.90).
  Not met: supply <= 0.25 mA at tt (architecture, "Budgets"), after three recorded attempts
  (the data registers' clock gating, the SAE reset, the data registers' smaller gates). The registers and the control
  left in reach hold about 5 uA more (the delay chain's loads, the cycle latch's ramp gates, the
  copy's DQ load), each on a timed or power-up path; the rest is the replica running in writes
  (41.3 uA in writes), the array, the decoder and the column periphery.

- **Data registers clocked only in a write** (design review DR-26). katmar_regw: the
  register's first clock inverter is a NAND2 of CLK (on top, it comes last) and WEL, so CLKB
  stays high and the slave holds through a read, with no stage ahead of the clock pins;
  katmar_wel latches the WE pin while CLK is low (a transmission gate open while CLK is low,
  an inverter, a 2u/4u driver into the 16 clock gates and a 78 um line, a weak hold while CLK
  is high), so WEL moves only while CLK is low and the gate cannot glitch. The output stage is
  0.4u/0.8u (one write driver). The address, CE and WE registers keep katmar_reg. blk_reg (the
  data register with its clock gate, the WE latch, the other 14 clock gates as loads and an
  idle write driver on Q; CLK, WE and D through sg13g2_buf_2; D's edge moved by bisection to
  4-5 ps, a rising and a falling D, then WE's rise with D held only from 200 ps before CLK to
  100 ps after at the pins; `signoff sim`, 09:31-09:34 UTC, schematic, nominal), ss_cold at
  -40 / 125 C and ff_hot at -40 / 125 C: D's setup 63.6 / 68.4 and 24.3 / 29.3 ps, D's hold
  -5.0 / -16.4 and -5.2 / -11.2 ps, WE's setup 153.4 / 141.1 and 51.0 / 55.2 ps (budgets 200,
  100 and 200 ps); 40-70 s a run on the busy machine. The rows run at the corners' own
  temperatures only (CI's budget). blk_replica at tt with the new data register (09:46 UTC,
  schematic): write WL pulse 452 ps for a 72 ps flip, no read error, no restart.
- **WE's setup 358 ps at ss_cold, -40 C with the first WE latch** (blk_reg, 09:27 UTC; 283 ps
  once D's window was set at the pins, not at the sources, since CLK's buffer carries more load
  than D's). Cause: the pin went through an input inverter (0.3u/0.6u) and a 0.3u transmission
  gate into the 1.5u/3u driver's gate, then into WEL: WE to WEL 346 ps (scratch copy of the
  deck, WE 383 ps ahead of CLK, WEL 37 ps ahead). Fix: the pin drives a 0.6u transmission gate,
  then a 0.6u/1.2u inverter and a 2u/4u driver: 153 ps.
- **SAE's reset edge** (design review FC-13): after the change SAE falls from 90 % to 10 % in
  0.294-0.297 ns at ss_cold, -40 C, sample 1 (access, both falls of the run, 09:07 UTC,
  extracted array), against 0.63 ns. Cost: WL15 to SAE 0.338-0.341 ns against 0.324-0.328 ns in
  run F0 (the wider NMOS's gate and PMOS's drain on SAEN); the supply is unchanged at tt.
- **Access at ss_cold, -40 C, two samples, the tree as kept** (access, `--samples 2 --at
  temp=-40`, 09:37-09:45 UTC, extracted array): 1.748-1.753 ns (run F0: 1.723-1.737 ns), every
  read right, first passing code 0, split 267.8-292.4 mV; CLK to WLEN 0.678-0.694 ns and CLK to
  WL15 1.083-1.099 ns against the landed 0.667-0.682 and 1.074-1.082 ns (the copy's SB gate;
  sample 1 moved 16 ps from the run with the first WE latch, 09:07 UTC, sample 2 not at all);
  WL15 to SAE 0.338-0.341, SAE to Q 0.313-0.327, SAE to WL15 fall 0.261-0.265 ns; lowest
  bitline 0.380-0.389 V; replica skew 0.3 and 10.9 ps; write width 4.15-4.44 flip times.

- **Standby at ff_hot by block** (design runs: the standby bench's deck from its run folder,
  `signoff sim signoff/katmar.toml standby --corner ff_hot`, 16:40 UTC, 8.891 uA, array 2.07,
  periphery 6.82 uA; in the copy each block's VDD through a 1 ohm sense resistor inside the
  macro, its current the drop averaged over the bench's window, 20-40 ns, clock stopped; the
  device currents printed at the transient's last point; 16:43-16:45 UTC, extracted array,
  periphery schematic). The blocks sum to i(vdd) within 0.01 %:

  | block | uA | share |
  |---|---|---|
  | precharge and array | 2.553 | 28.7 % |
  | decoder | 1.680 | 18.9 % |
  | control | 1.013 | 11.4 % |
  | data registers (16) | 0.982 | 11.0 % |
  | replica | 0.660 | 7.4 % |
  | output latches | 0.622 | 7.0 % |
  | address, WE and CE registers (6) | 0.475 | 5.3 % |
  | SAs | 0.437 | 4.9 % |
  | write drivers | 0.408 | 4.6 % |
  | WE latch | 0.060 | 0.7 % |
  | whole | 8.891 | |

  The array's supply carries 0.48 uA more than the bench's array alone (2.07 uA): the
  precharge feeds the bitlines' leak into the write drivers' pull-downs (XNBL, XNBLB, 1u, 7.1
  nA each, 0.23 uA) and through the SAs' isolation PMOS into their tails (XNT, 2u, SAE low,
  15.4 nA each, 0.25 uA). The bench's periphery, 6.82 uA, counts them; the periphery's own
  supplies carry 6.34 uA. Off the bitlines, the off devices' drain currents sum to each block's
  share within 5 % (the rest is gate and junction current); 5.1 of the periphery's 6.6 uA of
  off-device current is PMOS holding a low output with its gate at VDD.
  Leakiest devices (W / L in um, standby state, drain current each):

  | block | device | W / L | gate, drain in standby | nA each | count, total nA |
  |---|---|---|---|---|---|
  | decoder | XW0P-XW15P, WL drivers | 6.00 / 0.13 | WB 1.32, WL 0 | 73.4 | 16, 1174 |
  | decoder | XDA0P-XDA3P, XDB0P-XDB3P, line drivers | 3.00 / 0.13 | NA, NB 1.32; PA, PB 0 | 38.7 | 8, 310 |
  | decoder | XPA0N1, XPB0N1, predecoder top NMOS | 1.50 / 0.13 | WLEN 0, NA0 1.32 | 11.5 | 2, 23 |
  | control | XPB1P, PRE_B driver | 14.0 / 0.13 | STARTP_N 1.32, PRE_B 0 | 158.4 | 1 |
  | control | XSDP, SAE driver | 17.0 / 0.13 | SAEN 1.32, SAE 0 | 134.1 | 1 |
  | control | XRW1P, RWL driver | 8.00 / 0.13 | START_N 1.32, RWL 0 (RWV 1.32, WE low) | 96.3 | 1 |
  | control | XWL1P, WLEN set | 5.00 / 0.13 | START_N 1.32, WLEN 0 | 61.9 | 1 |
  | control | XWPDP, WPULSE driver | 4.00 / 0.13 | WPB 1.32, WPULSE 0 | 50.3 | 1 |
  | control | XAC3P, ACT set | 3.00 / 0.13 | START_N 1.32, ACT 0 | 38.7 | 1 |
  | control | XSE1N, SAEN pull-down | 6.00 / 0.13 NMOS | RDONE 0, SAEN 1.32 | 28.0 | 1 |
  | control | XIP, XREIP, XWL3P, XRW3P | 2.00 / 0.13 | DQ, RENN, ACTB 1.32; outputs 0 | 27.0 | 4, 108 |
  | control | XMIP, gate tied to VDD | 1.20 / 0.13 | VDD, MB 0 | 17.4 | 1 |
  | data registers | XMIP, master inverter | 1.20 / 0.13 | M 1.32, MB 0 | 17.4 | 16, 278 |
  | data registers | XQP, output stage | 0.80 / 0.13 | SB 1.32, Q 0 | 12.4 | 16, 199 |
  | data registers | XCK2P, second clock inverter | 0.80 / 0.13 | CLKB 1.32, CLKI 0 | 12.4 | 16, 199 |
  | data registers | XMFN, master feedback | 0.15 / 0.26 NMOS | MB 0, MF 1.32 | 10.5 | 16, 168 |

  All PMOS unless marked. Next in size: the replica's XDTP (10u, RBL 1.32, RDONE 0, 119 nA) and
  XWP (6u, 73 nA), the output latches' XPS (1.6u, SOB 1.32, Q 0, 22.2 nA, 356 nA for 16). In
  this kit an off NMOS leaks more with a longer channel (the model's reverse short-channel
  effect): 1u wide at ff_hot, 7.1 / 31.8 / 46.5 nA at L 0.13 / 0.26 / 0.5u, against 14.9 / 2.7 /
  1.4 nA for the PMOS (operating point of single devices, 16:46 UTC; the same trend at tt).
  Longer channels pay on the PMOS only; an off NMOS is cut by a stack or a narrower device, and
  the 0.15u x 0.26u feedback NMOS (10.5 nA) leaks more than a 0.15u x 0.13u one would (2.2 nA).

## Integration (katmar, benches/run.py)

- **One run set CI's wall time** (FC-14): the whole-array checkerboard, one deck of 64 macro
  cycles, took 20.7 minutes. Fix: two decks side by side, one ngspice process each, words 0-7
  and words 8-15, each writing the checkerboard and its inverse in its eight words and reading
  each back (32 cycles), the other half held by .ic and every wordline checked in every cycle;
  the command fails when either deck fails, and bit and wordline errors are summed. At tt
  (`signoff sim ... checkerboard --corner tt -j 2`, 08:13:54-08:25:30 UTC, extracted array,
  with three to five other ngspice runs on the 8 cores): 11.6 minutes wall in all (the decks
  649 and 646 s, the procedure and the array's extraction before them), 22.2 CPU-minutes; 0
  wrong bits, 0 wrong wordline cycles, 32 reads, 124 points and 20.2 s a cycle.

- **About 1000 time points a cycle.** Cause: `tran 10p` caps ngspice's largest step at 10 ps.
  Fix: the runner's decks use `tran 1n` with the time step left to the truncation-error control:
  79 points a cycle at tt (access bench).
- **Whole-macro operating point took minutes.** Cause: the sparse solver and dynamic gmin
  stepping on ~4000 devices. Fix: `.option klu` (about 3.7 times faster) and `.ic` on every
  latch: the array cells, the dout latches, the registers and the cycle latch.
- **"Timestep too small" in 4 of 48 macro runs** (sign-off run of 2026-12-25 05:35 UTC: access at tt and ss_cold,
  -40 C, with mismatch; powerup at tt), always at a register's clock or slave node or at CLK. Cause: not isolated
  further than the integration rule (the trapezoidal rule's damping factor xmu = 0.45 did not
  help; Gear removed the stop in the tt run, retried alone and again in the access bench). Fix: Gear integration in
  every runner deck (`.option method=gear`): in the sign-off run of 06:18 UTC every macro run completed; time points a cycle went from
  about 80 to 105-112, over the 100-point budget (signoff/pending).
- **CI stopped at `pip install` where python3 is the distribution's own** (externally managed,
  PEP 668). Fix: `make venv` builds build/venv from /usr/bin/python3 (python3-venv by apt), and
  the Makefile and the command benches use build/venv/bin/python.
- **CI cost near its budget** (run B: 207 CPU-minutes of 220, with the layout, faults and model
  still to come). Fix: the access deck runs three cycles (Q preset by .ic in place of the first
  read), checkerboard_code2 runs at its fixed code without the procedure, and no deck ends with
  a no-op cycle that no check reads.
- **Presets on the extracted array were silently ignored.** Cause: the extracted array is flat
  (xc15_15/q becomes xc15_15_q), and ngspice only warns "IC on non-existent node". Fix: the
  runner writes the flat names when the array netlist is flat, and that warning fails the run.

- **checkerboard_edges at ss_cold, sample 1: operating point only by the transient fallback**
  (CI run of 2026-12-25 12:25 UTC, the first with the extracted array in every macro bench).
  Dynamic and true gmin stepping and source stepping all failed. Cause: each cell's mid-node on
  its 1 side (VNL or VNR) is driven only by its feedback NMOS, in subthreshold at -40 C, and all
  512 mid-nodes started at 0. Fix: the runner adds a .nodeset of VDD/2 on the 1 side's mid-node
  and 0 on the other's; the same deck then converges in dynamic gmin stepping, and both samples
  pass (`signoff sim` of 13:20 UTC). An .ic on the mid-nodes instead did not converge. The next
  CI run (13:49 UTC) then lost the operating point of access at fs_hot, -40 C, sample 2, which
  had converged before. Fix: `.option rshunt=1e12` in every runner deck, 1 Tohm from each node
  to ground (about 1 pA a node at 1.2 V); with it both decks converge in dynamic gmin stepping
  (`signoff sim` of 14:23 UTC: access at fs_hot, checkerboard_edges at ss_cold, every run met),
  where rshunt=1e13 did not.
- **Macro decks spent three quarters of their time in the operating point** (design runs of
  2026-12-25 16:00-16:55 UTC: the access deck at tt, -40 C, sample 1, extracted array, three
  decks at a time on 8 cores): 683 of 2,851 Newton iterations and 294 of 396 s; the
  transient's three cycles took 102 s, about 34 s a cycle. An
  operating-point iteration evaluates every device (about 0.43 s); a transient one, with the
  idle cells bypassed, about 0.04 s. Cause: with 256 cells held by .ic the direct Newton never
  converges (itl1 500 did not help) and falls to dynamic gmin stepping; an `op` of the same
  deck, which ignores .ic and so leaves the cells free, converges directly in 40 s. Tried: nodesets in place of the cells' .ic (320 s);
  source stepping at once (216 s at tt, no solution at ss_cold, -40 C); uic (120 s, but every
  wordline rose to 0.58 V and SAE to 1.2 V while the periphery settled from 0 V, a start no
  part sees). Kept: `noopiter`, which skips the failing direct attempt (579 in place of 683
  iterations), with the same waveforms as before (access at tt and ss_cold, -40 C, sample 1,
  and fs_hot, -40 C, sample 2). The CI's CPU time is not brought back under its budget by
  this (next note).
- **CI far over its budget on this machine, and two benches over their time-outs** (CI run
  of 2026-12-25 16:55 UTC, stopped). The standby bench, whose deck holds two arrays, ran over
  its 10 minutes in the operating point, and the checkerboard (64 cycles, started 25 minutes
  in, after the 20 access runs) had 60 minutes while the access runs took 88-229 s a cycle,
  operating point included, on the same busy cores. Cause: the operating point above, and a cycle's
  transient at about twice its cost on the machine of the 12:25 UTC run. Fix for the run only:
  standby 20 minutes, checkerboard 90 minutes (listing it first in the configuration did not
  move it: in run C it still started after the access runs, and took 1,866 s). Not fixed: the CPU time (ci_budget in signoff/pending, run C's figure).
- **Power-up stopped with "timestep too small" at tt, ss_cold and sf_cold** (CI run of 12:25
  UTC, runs C and D; met on the schematic array at all five corners in run B), during the 200 ns
  supply ramp at VDD 0.64-0.87 V, reported at CLK or the A0 register. Tried first, each moving
  the stop and curing none at all three corners: Gear order 1, trapezoidal, reltol 1e-4, trtol 1,
  vntol 1e-7 and 1e-5, gmin 1e-11 and 1e-10, abstol 1e-10, itl4 50, cshunt 1e-17 to 1e-15,
  rshunt 1e12, a 0.5 ns step limit, the sparse solver, ramps of 100 ns and 1 us, a random start
  imbalance in each cell. Then, in copies of the deck (design runs of 2026-12-26 02:08-02:53 UTC,
  tt, extracted array unless named):
  - A defined power-up state for the periphery's latches: 1.0u x 0.5u MOS capacitors on SF
    (to VSS), SB and MF (to VDD) of all 22 registers and on ACT, ACTB, DONE and DONE_B of the
    control. Stop at 107.0 ns against 106.1 ns without: not cured. The registers and the control had settled idle by
    100 ns; at the stop only bit cells moved. PRE_B held low through the ramp by a 10u NMOS (a
    power-on hold's clamp): stop at 107.2 ns. Two mismatch samples of the unchanged deck: stops
    at 96.1 and 103.2 ns.
  - The array alone, bitlines precharged, VDD ramped as in the bench: the extracted array stops
    at 107.2 ns with PRE_B and every wordline at 0 V from ideal sources, as in the macro, and at
    108.2 ns with them through 10 kohm, 125 ns without its wiring capacitors; the schematic array
    (through 10 kohm) at 130 ns. The node named at a stop is the first unconverged node in
    ngspice's list (CLK and the A0 register come first in the macro), not the place of the
    trouble.
  - Cause: near VDD 0.65 V the 256 cells, all leaning one way (all end with Q = 1), flip within
    3 ns. The truncation-error control scales each charge by max(|q|, chgtol), and ngspice's
    default chgtol, 1e-14 C, is ten times a cell node's charge (about 1.5 fF at 0.65 V): the
    step control does not see the cells and steps across their flip. Array alone:
    chgtol 1e-15 stops, 1e-16 and 1e-18 run.
  - Fix, part 1: `.option chgtol=1e-17` in the power-up deck. Macro at tt with 1e-16 and with
    1e-18: the cells flip at 106.3-109.1 and 106.4-109.2 ns; in the quiet window the address,
    WE and CE registers hold 0, the cycle latch is idle and every enable is low in both. Below
    VDD 0.6 V, before the control settles, all wordlines reach about half of VDD (0.24 V at
    0.46 V), PRE_B goes high and SAE fires once (0.61 V at 99 ns); no check watches the ramp.
  - Part 2: at the crossing ss, 1.32 V, -40 C (design review, FC-7) part 1 alone still stopped,
    at 115.9 ns (VDD 0.77 V), with the 22 registers' slaves undecided (S 0.29 V, SB 0.46 V). A
    0.5u x 0.5u NMOS gate from each register's SF to VSS brings every register up with Q = 0 by
    VDD 0.81 V there, and the ramp runs (1.0u: by 0.78 V). It sits off the clock-to-Q path:
    blk_decoder at ss_cold, -40 C, CLK to WLEN 0.5466 ns, CLK to WL15 0.8647 ns, address to
    WLEN 140.3 ps, no wrong or missing wordline (0.5466, 0.8647 and 139.8 without it). The
    control's latches needed nothing then: while CLK is low its copy register is preset, and
    RDONE held ACTB and DONE until the replica bitline was precharged (no longer so after the
    read-end rewrite: next item). The ff, 1.08 V, -40 C crossing
    ran with part 1 alone (0 errors).
  - The quiet window now also checks WLEN, RWL and PRE_B (PRE_B low there means the cycle latch
    is idle) and prints how many register outputs are high. Committed bench, `signoff sim` of
    2026-12-26 02:54-03:12 UTC, one run a corner, nominal, extracted array: 0 errors and no
    register set at tt, ss_cold, sf_cold, ff_hot and fs_hot, and at the crossings ss, 1.32 V,
    -40 C and ff, 1.08 V, -40 C; largest enable in the quiet window 0.18 mV (ff_hot). Cost:
    1,836-2,286 time points and 3.3-4.6 minutes a run beside other runs, about 19 core-minutes
    for the five corners against the plan's 10.
  - After the control's read-end rewrite the ramp stopped again at ss_cold, at 136.6 ns (VDD
    0.74 V). Cause: the cycle end, END_N, now needs RDONE and WEB, or WDONE, and WEB comes
    from the WE register, still undecided there (the A0 register: S 0.34 V, SB 0.39 V). The
    cycle latch (ACT 0.38 V, ACTB 0.37 V), WLEN, WPULSE, WDONE, PRE_B and all wordlines (about
    0.3 V) sat near half VDD, with the write drivers, precharge and cells half on; with END_N
    from RDONE alone (before) the latch was idle by 0.64 V. In copies of the deck (design runs
    of 2026-12-26 03:33-03:41 UTC, extracted array, nominal): an SF gate of 1.0u x 1.0u alone,
    WEQ = 0 at 0.73 V and the ramp runs; with a 0.5u x 0.5u PMOS gate from SB to VDD as well,
    WEQ, AQ0 and CEQ = 0 at 0.71-0.73 V and the control idle at 0.72 V (sf_cold: 0.62 V);
    END_N also pulled low by RDONE while the clock copy's DQ is high (CLK low), not made: the
    control idle by 0.64 V whatever the registers, and as END_N = not (RDONE and (WEB or DQ)
    or WDONE) with the registers of before, the whole bench at ss_cold gave 0 errors (04:03
    UTC). Fix: both register gates, and the same SB
    gate on the control's copy so it keeps the register's clock-to-Q. `signoff sim`,
    2026-12-26 03:41-03:56 UTC, one run a corner, nominal, extracted array: 0 errors and no
    register set at ss_cold, sf_cold, tt, ff_hot and fs_hot, and (03:56-04:02 UTC) at the
    crossings ss, 1.32 V, -40 C and ff, 1.08 V, -40 C; 1,810-2,339 time points.
    Cost, blk_decoder at ss_cold, -40 C (`signoff sim` of 03:52 UTC, schematic, and a copy of
    its deck without both gates, 03:55 UTC): CLK to WLEN 0.6193 against 0.6027 ns, CLK to
    WL15 1.0228 against 1.0062 ns, address to WLEN 195.6 against 196.3 ps, no wrong or
    missing wordline. The copy's gate keeps the address margin and so carries the 16.6 ps
    (not run without it).
    Joined the same day by the cycle end on RDONE while CLK is low (section Timing, "The control
    stayed mid-cycle").

- **Operating point with the cells held took most of each macro deck** (above). Fix: start
  guesses. Each macro deck and the standby deck first run an operating point with no start
  state; its node voltages (device-internal nodes aside), with the held nodes at their .ic
  values and each opposite cell's two mid-nodes swapped, become .nodeset lines of the held
  operating point, which then converges by direct Newton (noopiter dropped for it). The .ic
  still sets every held node. Design run of 2026-12-25 20:10 UTC, access deck at tt, -40 C,
  sample 1, extracted array, run alone: 280 s without, 104 s with the guesses plus 48 s for
  the free operating point; every saved node's waveform within 0.11 mV and the crossings
  within 1 fs of the run without. `signoff sim` of 20:20 UTC, access at ss_cold, -40 C, two
  samples: 200 s a run against about 340 s in run C, and 1.764 ns access in sample 2, as in
  run C. When the free operating point fails, the deck runs as before, without guesses. In
  run D (.ci/run of 2026-12-25 22:03 UTC) it failed in none of the 43 decks (1,870 s of free
  operating points in all); access took 158-261 s a run against 223-619 s in run C, and every
  row's worst figure was run C's except the trim-step shares, which blk_replica's larger step
  moved (0.925 and 1.064 at sf_cold, from 0.924 and 1.055 at ss_cold).
- **blk_replica: 8,656 time points for 82 ns.** Cause: `tran 10p`. Fix: `tran 100p`, 3,978
  points, 198 against 245 s (design run of 20:35 UTC at tt, nominal); each code's
  RWL-to-RDONE delay moved by 0.6 ps at most, the smallest step share from 0.941 to 0.936.

- **Power-up met at every corner and both cold crossings with every register's gates back**
  (the stop at sf_cold of run F0, pending as startup). The supply they cost is paid out of the
  data registers' clock gating (section Energy). `signoff sim ... powerup`, one run a corner,
  nominal, extracted array, every register with SF 1.0u x 1.0u to VSS and SB 0.5u x 0.5u to VDD
  and the copy's SB gate: 0 errors, no register set, no enable stuck at sf_cold (08:37 UTC),
  tt, ss_cold (08:42), ff_hot, fs_hot (08:47), and at the crossings ss, 1.32 V, -40 C and ff,
  1.08 V, -40 C (now ss_cold_hv and ff_cold_lv in signoff/katmar_crossings.toml, 08:51-08:58 UTC);
  1,782-2,331 time points. Then the data registers' SF gate back to 0.5u x 0.5u, their SB gate
  kept (3.7 uA less supply), the 6 clocked registers unchanged: 0 errors, no register set,
  no enable stuck at all five corners and both crossings (08:51-09:20 UTC, the same runs;
  1,784-2,331 time points). Kept. With the faster WE latch (section Energy), the tree as kept
  (09:35-09:53 UTC): the same, 0 errors, no register set, no enable stuck, at all five corners
  and both crossings, 1,784-2,337 time points.
  Cost on the decoder, blk_decoder at ss_cold, -40 C, schematic (09:00 and 09:03 UTC, the
  landed netlists in a copy of the tree against these): CLK to WLEN 0.6295 against 0.6129 ns,
  CLK to WL15 1.0330 against 1.0163 ns, the last address literal 205.8 against 206.5 ps ahead of
  WLEN, no wrong or missing wordline in either.

- **The procedure stopped at the first wrong read** (supply bench at tt, 2026-12-26 09:19 UTC,
  extracted array, with the lead): "no rise through 0.6" from the column bench's timed read of 1
  at code 0, whose Q did not toggle. Cause: benches/run.py times a procedure read before it
  counts it wrong, so a failing code stops the run instead of moving the procedure to the next
  code; until the lead no code 0 failed. At code 0 the column bench's split was 2.6 mV, and
  the SA's outputs both stayed low for 0.4 ns before resolving the wrong way (SO and SOB at
  0 V, Q0 at 0.37 V). Not fixed here: a copy of the runner that skips the timing of a wrong
  read (design runs only) gave first code 1 and 52.8 mV there. The column bench's split at
  code 0 sits about 17 mV under blk_replica's (19.8 mV); its other columns' wordline load is
  15 fF ("30 access gates, about 0.5 fF each") where blk_replica carries the 30 gates.
  Fix: a wrong far bit in a timed read is counted as a failed read and not timed
  (run.analyse), so the procedure goes on to the next code and a macro bench still fails on
  it (tests/test_runner.py); the far row's other 15 cells on its wordline are transistors in
  the column bench and the model's timing deck, as on blk_replica, in place of the 15 fF
  estimate. Supply bench at tt (10:02 UTC, merged netlists): first code 0 with 7.6 mV, where
  the estimate gave first code 1 and programmed code 3 (09:52 UTC); 0.2878 against 0.2900 mA.

- **Access runs at -40 C, sample 1 never ended** (run G1, the `.ci/run` of 2026-12-26 10:37
  UTC: tt, ss_cold, sf_cold and fs_hot, each stopped by its 60 minute time-out; the row's other
  16 runs met). Cause: the free operating point of the start guesses (no .ic, noopiter) failed
  gmin and source stepping with the wider SA latch in, and ngspice's fallback, a transient
  operating point of 10 us in 100 ns steps, did not end. A copy of the deck (tt, -40 C, sample
  1) with `optran 1 1 1 100n 0 0` or `optran 1 1 1 10n 100n 0` ended in 103 and 113 s with a
  transient operating point. First fix: the free operating point's deck runs `optran 1 1 1
  10n 100n 0`; three of the four then ended, but sf_cold, -40 C, sample 1 did not (run G2, the
  `.ci/run` of 11:38 UTC). A copy of that deck with `optran 1 1 1 100n 0 0` ended in 134 s
  (12:30 UTC), where 1n steps to 10 ns did not end in 3 minutes. Fix: `optran 1 1 1 100n 0 0`
  (no run time of the transient operating point's own); the held operating point and the
  transient are as before. The runs that never ended held a core each until signoff ended
  them: run G1 took 302.0 CPU-minutes and 52.7 minutes wall, run G2 329.8 and 49.5.

- **Free operating points of access and checkerboard_edges cost 3-4 times those of
  checkerboard_code2 and the checkerboard halves** (run G2: 19-156 s, means 65 and 86 s,
  against 16-27 s). Cause: the mismatch samples, not the trim code. Every G2 deck on nominal
  devices (checkerboard_code2, the halves, supply, standby; -40 C too) met its free operating
  point in dynamic gmin stepping; of the 30 with a sample, 13 failed gmin stepping (singular
  matrix at an SA's inner node), 11 of them at -40 or 27 C: 6 met in source stepping and 7 went
  on to ngspice's transient fallback, which the runner refuses (one never ended); the other
  six decks then ran without guesses (access 127-466 s against 75-99 s). Copies of checkerboard_edges' free operating
  point at tt, sample 1 (design runs of 13:50-13:53 UTC, extracted array, CPU time): the
  sample at code 3, gmin stepping failed, source stepping, 134.3 s; at code 2, the same path,
  90.6 s; nominal devices at code 3, dynamic gmin stepping, 25.9 s. The held operating point
  (0.1 ns of transient) from the nominal guesses converged directly in 21.3 s, from the
  sample's own in 18.3 s.
  Also: `optran 1 1 1 100n 0 0` (the fix above) is refused by ngspice ("Optran step size
  larger than final time"), which keeps its default 10 us fallback, and the error line fails
  the free operating point's log: from that commit on no deck had start guesses.
  Fix: the free operating point runs on the corner's nominal devices (a copy of the corner's
  header in the run folder, each mismatch library section replaced by its nominal one) with
  `optran 1 1 1 0 0 0` (a step of 0 deselects the transient fallback; a free operating point
  that fails ends, and the deck runs without guesses as before). The held operating point and
  the transient keep the sample's devices and every .ic. `signoff sim ... access --at
  temp=-40 --samples 2` at sf_cold and ss_cold (13:59-14:06 UTC, extracted array), the case
  that hung (sf_cold, sample 1) among them: free operating points 16.1-24.0 s CPU, macro decks
  89.8-97.6 s, every run ended; every figure equals run G2's at the same run (ss_cold both
  samples, sf_cold sample 2) and, at sf_cold, sample 1, the design run of 12:33-12:46 UTC
  (1.383 ns, 167.6 mV, -11.15 ps, 3.921). Access at ss_cold, -40 C, sample 1: 194 s CPU for
  the bench, against 653 s in run G2 (free operating point 118 s, then no guesses).
  checkerboard_edges at ss_cold, two samples (14:06-14:17 UTC): free operating points 16.6 and
  20.3 s, decks 226.5 and 220.7 s CPU, against 63 + 222 s and 156 + 280 s in run G2; every
  figure as in run G2 (0 errors, 4 reads, smallest split 210 and 189.9 mV, first code 1).
  checkerboard_edges at sf_cold and access at tt, 125 C, two samples each (14:37-14:48 UTC):
  free operating points 18.4-23.5 s, decks 218.2-229.9 s (edges) and 80.1-94.3 s (access)
  CPU, every figure as in run G2.
- **The procedure ran a failed code's second value.** Cut: a code whose first read is wrong
  is not run with the second (the first passing code needs both right). One column deck less
  (16-28 s CPU) in each run whose lowest code fails on its value 0: in run G2 every sample 2
  of access and checkerboard_edges (15 of 30). First code and the split at the first passing
  code do not move (the four runs above); the best split printed when no code passes can,
  from fewer reads, and such a run fails first_trim_code anyway (first code 8). Each deck's
  CPU time is now printed in the command's log. A column deck (copy of run G2's access at
  ss_cold, -40 C, sample 1, code 0, value 0; 14:36-14:40 UTC): 20.7 s CPU, of it 4.0 s to read
  the netlists and 8.4 s for the held operating point (dynamic gmin stepping); start guesses
  would not pay there: a free operating point of 8.1 s, then 5.9 s (14.0 against 12.4 s).
- **Power-up: 1,800-2,300 time points and 250-340 s a run at chgtol 1e-17: no cheaper
  setting ends every run; the deck is unchanged.** Copies of run G2's deck at tt (13:54-13:58
  UTC, extracted array): 2,082 points and 286.0 s CPU at 1e-17, 1,558 points and 222.3 s at
  1e-16, both 0 errors. Tried:
  - chgtol 1e-16: `signoff sim ... powerup` (14:25-14:35 UTC): ss_cold 1,710 points, 285.7 s
    CPU, 0 errors; fs_hot 1,424 points, 231.3 s; ss_cold_hv 1,689 points, 276.4 s; but
    sf_cold stopped with "timestep too small" at 132.0 ns (VDD 0.71 V).
  - A 10 ns largest step with chgtol 1e-16: 1,256 points and 201.0 s at tt, sf_cold ran
    (1,319 points), ss_cold stopped at 151.6 ns.
  - The same step with chgtol 1e-17: ss_cold stopped at 156.1 ns (copy of the deck, 14:20 UTC).

- **CI with the cuts still over its budget** (run H, the `.ci/run` of 2026-12-26 15:48 UTC
  on a clean clone of a3a404b, 8 cores): 322.3 CPU-minutes and 46.8 minutes wall against 220
  and about 30; estimated 250 from the cuts' runs alone. By bench (sums of the run folders'
  times, CPU-minutes): checkerboard_edges 62.4 (374 s a run against 302-328 s alone), access
  59.8 (20 runs, 180 s each; 87 plus a 45-minute hang in run G2), model 44.0, checkerboard_code2
  40.5, checkerboard about 30 (two decks of 850-864 s CPU side by side, 17.5 minutes wall,
  from 13.4 minutes in), powerup 29.8, blk_replica 22.1, snm 7.7, faults 5.2, supply 4.5, write
  margin 3.3, flow 2.4, blk_reg 1.7, standby 1.1. Eight ngspice runs at once on 8 cores ran
  15-20 % slower than alone. The benches changed here cost: access 180 s a run (was 276 s
  in run G2, its hang aside), the model bench 264 s (was 270 s; its timing deck 52 s against 90 s),
  checkerboard_edges 374 s (was 398 s), the column bench 16-25 s a deck with the SAs' gates on
  SAE as transistors (was 17-20 s). No further cut found that keeps every row and sample.

## Core layout (katmar_bitcell, katmar_precharge, katmar_array; layout/katmar_array.py)

- **Cell larger than planned.** The drawn ST-1 cell is 4.90 x 2.00 um against a 3.2 x 2.4 um
  estimate (ten devices, each half's stack and feedback device in one diffusion column).
  Core 78.4 x 34.95 um (2,768.5 um2), inside its 4,500 um2 budget.
- **Array LVS found VDD in pieces.** Fix: a full-height Metal2 VDD spine in every column joins
  the rows' pull-up sources and N-well ties to the precharge rail.
- **WL-to-WL coupling 13 fF.** Cause: the wordline ran on the cell's shared edge, beside the
  mirrored row's wordline. Fix: the WL track moved to 1.45 um, the lowest coupling of four
  positions tried.
- **Q and QB not an exact mirror.** Q 1.29 fF, QB 1.26 fF of wiring (extracted cell). Left as
  drawn: 2% of the node.
- **Wordline wire 21.8 fF, not the 8 fF estimated.** The drawn line is Metal3 over 78 um of
  cells, with the rails and the next row's wordline beside it. Fix: the replica's dummy WL, the column bench's WL and the decoder bench's
  WL loads take the extracted figure (BL 6.6-6.7 fF, WL 21.8 fF, PRE_B 18.1 fF: extraction of
  2026-12-25 11:47 UTC). CLK to WL15 rose from 0.524 to 0.540 ns at tt (blk_decoder, schematic);
  a 4u/2u WL driver gave 0.8645 against 0.8647 ns at ss_cold, because the row gate then drives
  a third more gate: kept 3u/1.5u.
- **array_read: no operating point after 6 minutes at -40 C.** Cause: the sparse solver in
  dynamic gmin stepping on the flat array. Fix: `.option klu`: both temperatures in about a
  minute (tt).
- **First circuit fault gave no figure.** With the feedback gates on the opposite storage
  nodes, 3 of 250 snm runs were not bistable and the butterfly stopped with an error, which is
  no catch. Fix: the planted slip ties both feedback gates to VSS; the cell stays bistable and
  read_snm falls to 22.1 mV at ff_hot (mean - 3 sigma; fault run of 2026-12-25 12:13 UTC).

## Model (model/katmar_model.py; bench model)

- **Cell deck: one of 30 cells lost its state in the operating point** (cell 21 fell to Q = 0
  at tt with `noopiter`, in gmin stepping). Fix: the cell deck runs direct Newton from
  nodesets (`.option klu` alone).
- **SA deck: "timestep too small" in an SAE buffer** at sf_cold, sample 2, at the default
  reltol (model design run of 2026-12-25 21:10 UTC). Fix: reltol=1e-4, as in blk_sa_offset.sp,
  and a 26-step input staircase of +-120 mV, finest near zero.
- **Model 5.6-5.8 % slow at ff_hot** (same design run). Cause: SAE to Q was taken at a 60 mV
  split, where SO falls slowly and Q lagged 0.13-0.15 ns. Fix: SAs at 120 and 360 mV splits;
  t_out from the 360 mV ones, the latch's regeneration time from the pair. Then 0.01-0.54 %
  at every corner (model design runs of 21:20-21:50 UTC).
- **The model's split is 0-33 % above the column bench's** (ff_hot about 0, ss_cold up to
  +33 %). Cause: the model takes the cell's DC read current at a full wordline for the whole
  WL-to-SAE time, while the wordline is still rising. Not fixed: no row judges the model's
  split, and the access time is unaffected. C_BL is taken from the rise of the split over WL
  to SAE at code 2 (22.6-23.1 fF), not from BL alone (18.9-19.4 fF), because BLB sags 50-140
  mV while BL falls; the path of that sag is not found yet.
- **The model bench costs about 4 core-minutes a run** (SA 100 s, timing 60 s, cells 35-43 s,
  four column runs 60 s) against the plan's 2.5: 40-45 core-minutes for the ten runs of
  model_access, part of the CI budget's miss.

- **The trim cannot read a marginal part** (design review, round 3, DR-18). Cause: the split's
  floor, I_cell t_det / C_BL, is 116-143 mV and the replica term at code 0 162-205 mV over the
  five corners, against an SA offset sigma of 7.7-9.9 mV: every part the model describes passes
  at code 0 (model bench runs of 2026-12-26 02:08-02:32 UTC, two samples a corner). Not fixed
  here: the plan's budget needs a replica term at code 0 <= 30 mV and t_det <= 0.07 ns at tt
  (0.094-0.096 ns); the datasheet says so under "Test procedure".

- **The model's split sat 35-64 mV above the transistors'** (docs/model_sweep_tt.md; DR-24).
  Cause: the full DC read current from WL15's 50% point while the wordline still rises, and a
  C_BL taken with SAE held low. Fix (model bench; schematic columns with the extracted bitline
  load): the read current against the wordline's voltage (a power law fitted on a DC sweep of
  30 cells: on at 0.49 V and exponent 1.0 at tt, 3.4-3.6 % worst residual) integrated over
  WL15 as a linear ramp of the same charge as its simulated rise up to SAE at code 7 (100-148
  ps at tt and ss_cold), the current's droop as BL falls (0.105-0.120 a volt, a DC sweep), and
  the split at SAE's 50% point against that charge from three reads of the far column by a
  nominal cell, each ending on a real SAE edge at the window of code 0, 2 or 7 (split = charge
  / C_BL + dv_sae, about 23.6 fF and 48 mV at tt, fit residual 1.2-1.6 mV). BLB sags 10-17 %
  of BL's fall while SAE is low and recovers as SAE rises (tt, nominal: at SAE's 50% point the
  split equals BL's fall at code 0, 0.89 of it at code 7), which a capacitance with SAE held
  low cannot show. Attempts, each a model bench run at tt (two samples) unless named:
  1. SAE in the bitline deck from buf_2 into 60 fF (10-90 % in 223 ps against 60 ps in the
     timing deck): the model 43-46 mV high (08:31 UTC). Now buf_8 into 45 fF (24 / 35 ps for
     10-50 / 50-90 %, the timing deck's 21 / 39 ps): 7-9 mV high (08:40 UTC).
  2. The replica's fit now carries each code's t_det (59.8-67.0 ps from code 0 to 7 at tt:
     RBL's slope at the detector), which had put the model's window at code 0 4.6 ps long,
     and the droop: 1.5 and 4.3 mV (08:43 UTC).
  3. The wordline's ramp fitted up to its top moved by up to 40 ps between two samples of a
     corner (the read end's kick on WL near its fall): now up to SAE at code 7. With the read
     cells nominal (next note): tt 1.0 and 2.4, ss_cold 5.1 and 6.7, ff_hot 8.0 and 9.6,
     sf_cold 3.8 and 5.1 mV (09:05-09:20 UTC): the model's charge, from DC currents, left out
     what the read draws as the cell's inner node charges (ff_hot: the bitline deck's cell
     drew 30 % more than the power law predicts 25 ps after WL's 50% point).
  4. The bitline deck's read cell nominal, and its fit taken on the charge the model reckons
     over that deck's own wordline (not the ammeter's), so the fit carries what the model
     leaves out: tt 1.7 and 1.0, ff_hot 4.0 and 3.9 mV (09:20 UTC); ss_cold 2.4 and 2.8,
     sf_cold 2.0 and 2.9, fs_hot 5.1 and 3.3 mV (09:28-09:42 UTC), replica without the lead.
  5. With the lead (replica with RCWL merged, 09:49 UTC) SAE fires 11 ps before to 39 ps after
     WL15's 50% point at code 0 (tt, ss_cold), the split there is 0.3-18 mV, and the first
     read of the bitline deck, timed for a replica without the lead, put SAE before WL and
     stopped the bench ("the cell does not discharge BL"). Now a read may end before WL's 50%
     point, BL's own capacitance comes from the longest read, and a fourth read (code 1) lets
     the fit bend: split = dv_sae + charge / C_BL + bl_curve charge^2 (tt: 0.5 and 4.2 mV
     residual; ss_cold: up to 8.9 mV, at code 7). Largest error at codes 0-2: tt 4.9 and 5.4,
     ss_cold 7.0 and 7.7, sf_cold 8.0 and 6.2, fs_hot 8.9 and 9.4 mV, but ff_hot 13.6 and 11.6 mV
     (09:55-10:19 UTC),
     the model low at code 1 or 2 (42.2 against 53.9 mV, sample 2). At ff_hot SAE fires 2 ps
     before to 21 ps after WL15's 50% point at codes 0 and 1, inside the wordline's 78 ps rise:
     there the split follows the shape of the rise, and the model's linear ramp (fitted to the
     charge of the whole rise) and the bitline deck's buffer-driven wordline differ most.
     G2 (11:38 UTC): met at tt (5.8-6.2), ss_cold, sf_cold and ff_hot (8.7-9.3 mV), missed at
     fs_hot (10.85 and 11.85 mV), the model low at code 1 (52.0 against 62.8 mV, sample 1).
  6. The bitline deck's WL15 and SAE driven by the timing deck's own record of each code (its
     run's corner and sample), in place of buffer-driven edges: that deck's buf_2 wordline
     stood at 1.14 V 100 ps after its 50% point, the decoder's at 1.19 V after 70, and its
     split at code 1's window was 30 mV under the columns' (tt, sample 1). With the records the bitline
     deck's splits sit 3-5 mV under the columns' at every code, but the quadratic through the
     four reads misses them by up to 9 mV: largest error 5.3-12.6 mV (ss_cold 12.6, sf_cold
     11.4, fs_hot 10.0 and 10.7, tt 10.1 and 9.8), the model low at code 1 (G2's records with
     the bitline decks simulated again, 13:51-13:56 UTC). Also tried: the model's charge
     integrated over the recorded WL15 itself, in the fit and in the model, in place of the
     ramp: 7.8-14.2 mV. Before WL is full the DC power law's charge is no measure of the
     split: at code 0 the ammeter's charge is 0.01 fC, the power law's 0.06, the split 5 mV.
  7. The split against the charge a monotone cubic through the four reads, straight along
     the end intervals beyond them, in place of the quadratic least squares; C_BL and dv_sae
     remain, as the straight line through the reads, for the split's parts. fs_hot, sample 2:
     6.9 mV (model bench, 14:06-14:11 UTC); G2's records, bitline decks simulated again: 4.3-
     7.4 mV at the five corners, model_access 1.2-2.5 %. With the timing deck at codes 0-3
     (below; the replica's line through the codes that set the row, the reads at codes 0-3):
     tt 5.5 and 4.9, ss_cold 5.0 and 3.3, ff_hot 4.6 and 5.9, sf_cold 5.1 and 3.9, fs_hot 4.9
     and 5.0 mV; model_access 0.9-2.4 % (model bench, 14:16-15:01 UTC, samples 1 and 2). The
     largest error sits at code 2 or 0, the model low: the timing deck's coarse steps (next
     note). The reads bend 9-13 mV from their line.
- **The timing deck's split is 3-5 mV above the bitline deck's at the same WL15 and SAE**
  (tt, sample 1, G2's records). Cause: its time steps, 15-18 ps across WL15's 70 ps edge at
  ngspice's default reltol; BL in the timing deck starts to fall 7 ps early. A copy at reltol
  1e-4 (design run, 14:00-14:03 UTC): windows 1.8-2.7 ps longer, the columns' split at code 0
  6.6 mV against 9.6, at code 1 78.3 mV at 45.5 ps against 76.2 at 43.7, and 173 s against
  81 s. Not fixed: the column bench (the procedure and model_access) runs at the same
  settings, and the cost; the model is held to the deck as it runs.
- **A model fed by one deck's mismatch draw cannot be held to 10 mV of another deck's split**
  (design runs of 08:17-08:26 UTC, tt). RWLF minus WL15 was +1.0 and -10.5 ps in the timing
  deck's two samples and -9.8 ps in the column bench's sample 1 (-10.9 and -11.1 ps in both at
  nominal): mismatch in the replica's copy of the decoder chain moves the window 10-12 ps
  between decks, 16-19 mV at 1.6 mV a ps. The model against the column bench's procedure runs
  gave 4.3 and 18.1 mV. Fix: the timing deck holds two real far columns (16 cells each, the
  far cell holding 0 in one and 1 in the other, precharge, idle write driver, SA, output
  latch) read at every code, and the row holds the model to the mean of their splits: the
  window is then the same draw, and what the row judges is the split's physics. The column
  bench still sets the programmed code and judges model_access. Then ss_cold, sample 2 missed
  by 26.4 mV (08:50 UTC; 2.6 mV in sample 1, 0.9 and 3.2 mV at ff_hot): the two read cells'
  own draws, at 8 % sigma of read current at ss_cold, 5.7 % for their mean, 12 mV at code 2,
  which a model of the mean cell cannot know. Fix: the read cell of each of the two columns
  is a copy of katmar_bitcell with mm_ok=0 on every device (nominal); its column, the SAs, the
  replica, control and decoder keep the run's draw.
- **The share of parts whose first passing code is 0 misses its 5-95 % window at tt with the
  lead**: 4.5e-12 and 2.3 % (model bench at tt, 09:55 UTC, samples 1 and 2): the model's split
  at code 0 is 1.6 and 13.1 mV (its two columns 0.3 and 8.8 mV) against an SA offset sigma of
  8.4-9.7 mV, and the column bench fails codes 0 and 1 (first code 2, programmed 4). The lead
  is the replica's to set (design notes, Timing); the model only reports it. With the model's
  seventh attempt (model bench, 14:16-14:26 UTC): 2.8e-5 and 0.028 % at tt, the model's split
  at code 0 5.2 and 8.9 mV against the columns' 9.6 and 13.9 mV; 27.7-96.2 % at ss_cold,
  0.33-51.8 % at sf_cold, under 0.001 % at ff_hot and fs_hot. The share moves by orders of
  magnitude with a few mV at code 0, about the timing deck's own step error there.
  Cause and fix: the timing deck carried the other ten SAs on SAE as a 30 fF share of the
  column bench's 45 fF estimate, whose real gates take about 120 fF for fifteen (Timing, "Three
  decks, three splits at code 0"): SAE fired early. Now the ten SAs' SAE gates as transistors
  (run.other_sae_load) and the 0.9x lead: at tt the columns' split at code 0 19.9 and 26.9 mV,
  the model's 14.0 and 20.1 mV, the share 14.1 and 51.9 % (met), model_split 6.6 and 6.8 mV,
  model_access 1.7 and 2.8 %; fs_hot 7.3 and 7.8 mV, 2.2 and 3.4 % (model bench, 15:25-15:33
  UTC, samples 1 and 2). The share counts the SA's static offset against the split at SAE; the
  column bench fails code 0 in every access run, as the SA reads only 8-16 % of that split at
  code 0 (Column periphery): against the transistors the share is optimistic (signoff/pending,
  sa_code0_read).
- **model_access missed at ff_hot, sample 2, with the lead: 12.2 %** (model bench, 10:04 UTC:
  transistors 0.8125 ns, model 0.7132 ns at the programmed code 4). The column bench's read of
  0 takes 226 ps from SAE to Q (its read of 1 125 ps; at code 2, 360 ps): a copy of its deck
  with SO, SOB and the output latch saved (design run of 10:10 UTC) shows SO falling 60-90 ps
  after SAE and SOB falling with it to 0.04 V, then recovering 100-150 ps later, while WL15
  stays high 140 ps after SAE and BL falls to 0.71 V; Q follows SOB's recovery. The model's SA
  deck, its inputs held by sources, resolves in 132 ps (SAE to SO and SO to Q). Not a model
  fault: the SA and the control's read end with the lead (Timing). Cause, from a copy of the
  column deck at the programmed code 3 with the SA's inner nodes saved (ff_hot, sample 1,
  10:25 UTC, merged netlists): both latch nodes start above VDD (1.36-1.38 V, the wordline's
  coupling) and fall together; the losing one sags to 0.56 V, under its output inverter's high
  trip, and its 0.8u latch PMOS takes 250 ps to restore it, so SO and SOB are both low for
  about 100 ps and the output latch's set and reset fight (Q stalls at 0.77 V). With the
  larger split before the lead the losing side never sagged that far. Tried in copies: 1.6u
  latch PMOS (Q 120 ps sooner, SO still dips to 0.9 V), 0.6u output-inverter NMOS (the same
  alone), both (SO stays at 1.28 V). Fix: both, in katmar_sa. model_access at ff_hot then
  2.16-2.65 %, at fs_hot 2.31-2.66 %, at tt 1.84-2.49 % (model bench, 10:26-10:36 UTC); SA
  offset sigma 8.47-9.63 mV at tt (model_sa, two samples, against 8.06-9.69 before).
- **The model bench's cost with the new decks.** The two columns lengthen the timing deck by
  about half (42 to 59-62 s) and the wordline sweeps and two more bitline reads add about 4 s;
  the SA deck's staircase went from 26 to 18 steps (about 4 mV near zero: 1.2 mV rms on an
  8 mV sigma) to pay for them: 185 s a run at tt before (08:09 UTC), 207 s at 09:05 UTC on a
  machine about 6 % busier (the unchanged column decks: 53 against 50 s), about 195 s at the
  earlier load. With the lead the procedure climbs to code 1 or 2 (two or four more column
  runs): the five corners with two samples took 41.2 CPU-minutes (09:55-10:19 UTC), the
  model's own decks about 150 s a run against 135 s before.
- **The model bench's cost, G2: about 4.5 CPU-minutes a run**, 45 of the CI's 330 against a
  plan of 220 (architecture, "Budgets"). Cut: the timing deck at codes 0-3 (five cycles for
  nine): the split row judges codes 0-2, and a replica line through codes 0-3 holds the
  windows there better than one through 0-7 (G2's records, the replica's fit alone: largest
  split error 3.3-6.5 mV against 4.3-7.4; through codes 0, 1, 2 and 7, 5.9-9.4 mV;
  model_access 0.8-2.4 %). The
  bitline reads move from code 7 to code 3 with it. Measured alone, one after another (tt,
  sample 1, 14:24-14:27 UTC; CPU time): the timing deck 90.3 s before, 52.4 s after; the four
  bitline decks 4.9 s before, 8.1 s after (their record-driven edges step finer). Net 35 s a
  run, about 6 CPU-minutes over CI's ten. The bench now prints each of its own decks' CPU
  time and all its decks' together: 206-323 s a run, 44.0 CPU-minutes for the ten (14:16-
  15:01 UTC) against G2's 44.5 minutes of deck time; the timing decks 8.8 minutes against
  13.5, while the unchanged SA decks took 8.9 against 7.6 on a busier machine. Not cut: the
  SA deck (16 steps, about 5 mV near zero already), the cell deck (19-44 s), the column runs
  (the procedure's).
- **The array's fail probability counted 256 independent bits** (DR-24). Fix: 16 columns, each
  failing when its SA's offset beats the weaker split of its 16 cells read as 0 or of its 16
  read as 1, the split spread by each cell's read current; the cells' own margins (SNM, WM)
  count 256 times. Checked against the plan's figures (23, 93 and 99 % of parts passing code 0
  at 15, 25 and 30 mV at tt) and a Monte Carlo of 20,000 parts (tests/test_model.py).
- **The self-test tables' current scale could no longer reach code 5**: the split's SAE part
  (42-45 mV at tt) stayed whatever the current. Fix: the scale multiplies the whole split, as
  the SA draws that part from the cell's split.
- **The procedure would stop on the first failing code** (found in the code before any run met
  it): run.column_case timed each read, and a wrong read leaves Q without the edge it times
  (WaveError). The model bench runs the procedure's reads untimed and times only the
  programmed code's reads. Fixed in run.analyse as well (Integration, "The procedure stopped").

## Self-test controller (katmar_bist; benches bist and flow)

- **A bench gap: a decision one cycle early passed every case.** The controller compares Q two
  edges after each read; deciding before the last compare skips the final read of the final
  element. Only a coupling fault that a write of word 14 makes in word 15 exposes it. Fix: that
  coupling case is in the bench, and the controller decides once the compare pipeline is empty.
- **The planted order slip (element 3 run upward) passed all other cases.** It is caught by one
  coupling fault, a rising write to word 7 setting bit 4 of word 6, which needs the descending
  r0 w1 (bist bench, `failures = 4` with the slip applied to a copy).
- **Icarus 13.0 reports `$isunknown` of a concatenation of nets as true** with every bit known.
  Fix: the benches copy the outputs into a variable and test that.
- **Flow: 15 KLayout DRC errors on the bare block**, all chip-level density rules (Activ,
  GatPoly, Metal1-5, TopMetal, 800 um windows) on a 126 um block. Fix: the kit's deck runs with
  its own densityRules=false switch; density is met by the chip's fill. Its 62 other rules
  found nothing.
- **Flow: hold closest at the Q inputs** (input delay min 0, no credit for the macro's hold):
  the flow adds two hold buffers; hold slack +0.111 ns at the fast corner (flow run of
  2026-12-25 20:33 UTC, `signoff sim signoff/katmar.toml flow --corner tt`).
