# Corner crossings

Each block's shortest bench once at the crossings of the specification's ranges that the five
sign-off corners leave out (specification, "Before the corners count as closed"). Outside CI.

## Run

- Command: the Makefile's `crossings` target on the netlists and benches of commit 9de0760 (the
  handed-in code), its jobs six at a time in place of three (a copy of the recipe with
  `xargs -P 6`), one thread each, the last minutes of run F's `.ci/run` beside them.
- Time: 2026-12-26 06:23:26 to 06:33:00 UTC; 2,879 s user and 27 s system CPU over the 20 runs
  (48 core-minutes), 9.6 minutes wall;
  every run exited 0.
- Figures: the extracted array in the macro benches (access, powerup), schematic elsewhere
  (blk_replica, snm, write_margin); model parameters are not used.
- Mismatch: snm and write_margin 50 fixed-seed samples, judged as mean minus 3 sigma; access 2
  samples, worst shown; blk_replica and powerup no mismatch.

| crossing | process | VDD | temp | res, cap, hbt |
|---|---|---|---|---|
| ss_hot_lv | ss | 1.08 V | 125 C | typical |
| ff_hot_lv | ff | 1.08 V | 125 C | typical |
| ss_bcs | ss | 1.08 V | -40 C | bcs |
| ff_wcs | ff | 1.32 V | 125 C | wcs |

## Figures against the specification's limits

| bench: figure | limit | ss_hot_lv | ff_hot_lv | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| access: first passing trim code | <= 5 | 0 | 0 | 0 | 0 |
| access: access time, programmed code | <= 5 ns (stretch 3) | 1.717 ns | 1.089 ns | 1.703 ns | 0.789 ns |
| access: bitline split at SAE | >= 100 mV | 229.9 mV | 236.2 mV | 225.2 mV | 287.2 mV |
| access: replica WL minus WL15 | -20..20 ps | -5.60 ps | -3.73 ps | -10.71 ps | -2.01 ps |
| access: write wordline over the far cell's flip (write_width) | >= 1.5 | 4.185 | 4.598 | 4.069 | 4.571 |
| blk_replica: smallest trim step / mean | >= 0.5 | 0.939 | 0.925 | 0.953 | 0.928 |
| blk_replica: largest trim step / mean | <= 1.5 | 1.056 | 1.069 | 1.055 | 1.067 |
| powerup: errors | 0 | 0 | 0 | 0 | 0 |
| snm: read SNM, mean - 3 sigma | >= 100 mV | 254.7 mV | 204.2 mV | 278.3 mV | 238.9 mV |
| write_margin: BL trip, mean - 3 sigma | >= 150 mV | 337.8 mV | 432.8 mV | 263.2 mV | 592.0 mV |

Every row is met at every crossing. The smallest margins: read SNM at ff_hot_lv (fast and hot at
low supply), write trip at ss_bcs, replica skew at ss_bcs. The power-up crossings that the
design review named (ss, 1.32 V, -40 C; ff, 1.08 V, -40 C) are not in this configuration: they
ran on the registers with both power-up gates (design notes, Integration), not on these.

## CPU by run

| bench | ss_hot_lv | ff_hot_lv | ss_bcs | ff_wcs |
|---|---|---|---|---|
| access (2 samples) | 250 s | 204 s | 256 s | 216 s |
| blk_replica | 127 s | 140 s | 260 s | 124 s |
| powerup | 234 s | 210 s | 292 s | 201 s |
| snm (50 samples) | 64 s | 67 s | 66 s | 62 s |
| write_margin (50 samples) | 26 s | 27 s | 27 s | 27 s |

User CPU from each run's log in build/crossings/. The table of commit d48da67 (schematic
netlists, 2026-12-25 11:05-11:28 UTC) is replaced by this one.
