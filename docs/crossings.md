# Corner crossings

Each block's shortest bench once at the crossings of the specification's ranges that the five
sign-off corners leave out (specification, "Before the corners count as closed"). Outside CI.

## Run

- Command: the Makefile's `crossings` target on the netlists and benches of commit 8669634,
  three jobs at a time, one thread each, alone on the machine at first and beside three
  single-bench design runs later.
- Time: 2026-12-26 13:46:54 to 14:21:12 UTC; 5,642 s user and 41 s system CPU over the 22
  runs (94.7 core-minutes), 34.3 minutes wall. Every run exited 0 but blk_replica at
  ff_hot_lv (exit 1, one project row missed, below).
- blk_replica was run again after the replica's lead copy went from 0.8x to 0.9x (the
  blk_replica rows below: `signoff sim signoff/katmar_crossings.toml blk_replica --corner C -j 1`,
  2026-12-26 15:25-15:40 UTC); access, powerup, snm and write_margin are of commit 8669634,
  with the 0.8x copy and the column bench's 45 fF estimate of the other SAs on SAE, and were
  not run again.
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
| ss_cold_hv (power-up only) | ss | 1.32 V | -40 C | typical |
| ff_cold_lv (power-up only) | ff | 1.08 V | -40 C | typical |

## Figures against the specification's limits and the project's rows

| bench: figure | limit | ss_hot_lv | ff_hot_lv | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| access: first passing trim code | <= 5 | 1 | 1 | 1 | 1 |
| access: access time, programmed code | <= 5 ns (stretch 3) | 1.717 ns | 1.078 ns | 1.711 ns | 0.779 ns |
| access: bitline split at SAE | >= 100 mV | 178.2 mV | 157.5 mV | 180.0 mV | 197.5 mV |
| access: replica WL minus WL15 | -20..20 ps | -15.56 ps | -10.55 ps | -13.17 ps | -6.99 ps |
| access: write wordline over the far cell's flip (write_width) | >= 1.5 | 4.217 | 4.610 | 4.085 | 4.559 |
| blk_replica: smallest trim step / mean | >= 0.5 | 0.919 | 0.906 | 0.934 | 0.907 |
| blk_replica: largest trim step / mean | <= 1.5 | 1.109 | 1.118 | 1.085 | 1.109 |
| blk_replica: split at code 0 (trim_split_code0) | 0..60 mV | 28.6 mV | 16.4 mV | 35.6 mV | 17.4 mV |
| blk_replica: split at code 2 (trim_split_code2) | >= 130 mV | 149.9 mV | **122.6 mV** | 162.2 mV | 141.7 mV |
| blk_replica: START_N's end ahead of RDONE (start_n_end) | >= 0 | 66.9 ps | 23.4 ps | 69.3 ps | 15.6 ps |
| powerup: errors | 0 | 0 | 0 | 0 | 0 |
| snm: read SNM, mean - 3 sigma | >= 100 mV | 254.7 mV | 204.2 mV | 278.3 mV | 238.9 mV |
| write_margin: BL trip, mean - 3 sigma | >= 150 mV | 337.8 mV | 432.8 mV | 263.2 mV | 592.0 mV |

Power-up at the two cold crossings of the design review: 0 errors at ss_cold_hv (ss, 1.32 V,
-40 C) and at ff_cold_lv (ff, 1.08 V, -40 C).

Every row of the specification is met at every crossing. One project row is missed: the split
at code 2 at ff_hot_lv, 122.6 mV against 130 (127.8 mV with the 0.8x copy) (fast and hot at low supply, where the cell's read
current and the trim units' steps are smallest; the same family as 123.8 mV at sf_cold, 125 C,
signoff/pending, trim_budget). The first passing code is 1 at every crossing, as in every
access run of CI (the column bench fails code 0). The smallest margins: read SNM at ff_hot_lv,
write trip at ss_bcs, replica skew at ss_hot_lv.

## CPU by run

| bench | ss_hot_lv | ff_hot_lv | ss_bcs | ff_wcs | ss_cold_hv | ff_cold_lv |
|---|---|---|---|---|---|---|
| access (2 samples) | 523 s | 560 s | 939 s | 444 s | | |
| blk_replica | 170 s | 189 s | 379 s | 201 s | | |
| powerup | 285 s | 250 s | 350 s | 254 s | 347 s | 308 s |
| snm (50 samples) | 71 s | 88 s | 98 s | 86 s | | |
| write_margin (50 samples) | 35 s | 34 s | 32 s | 40 s | | |

User and system CPU from each run's log in build/crossings/. The table of commit 9de0760
(2026-12-26 06:23-06:33 UTC, before the lead and the energy work) is replaced by this one.
