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
