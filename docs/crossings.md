# Corner crossings

Each block's shortest bench once at the crossings of the specification's ranges that the five
sign-off corners leave out (specification, "Before the corners count as closed"). Outside CI.

## Run

- Command: `make crossings PYTHON=<a Python with numpy>`, on commit d48da67 plus the crossing
  configuration (signoff/katmar_crossings.toml and the Makefile's `crossings` target); the snm
  bench's post-processing ran under build/venv/bin/python.
- Time: 2026-12-25 11:05:33 to 11:28:35 UTC, three runs at a time, one thread each; 4,047 s user
  and 47 s system CPU (68 core-minutes), 23 minutes wall. Every run exited 0.
- Figures: schematic (estimated wire loads, no extracted layout); model parameters are not used.
- Mismatch: snm and write_margin 50 fixed-seed samples, judged as mean minus 3 sigma; access 2
  samples (`--samples` takes 0 or at least 2), worst shown; blk_replica and powerup no mismatch.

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
| access: access time, programmed code | <= 5 ns (stretch 3) | 1.666 ns | 1.045 ns | 1.681 ns | 0.755 ns |
| access: bitline split at SAE | >= 100 mV | 337.5 mV | 335.4 mV | 355.3 mV | 389.8 mV |
| access: replica WL minus WL15 | -20..20 ps | -1.47 ps | 2.10 ps | -5.66 ps | 1.32 ps |
| blk_replica: smallest trim step / mean | >= 0.5 | 0.929 | 0.953 | 0.917 | 0.960 |
| blk_replica: largest trim step / mean | <= 1.5 | 1.042 | 1.026 | 1.087 | 1.036 |
| powerup: errors | 0 | 0 | 0 | 0 | 0 |
| snm: read SNM, mean - 3 sigma | >= 100 mV | 254.7 mV | 204.2 mV | 278.3 mV | 238.9 mV |
| write_margin: BL trip, mean - 3 sigma | >= 150 mV | 337.8 mV | 432.8 mV | 263.2 mV | 592.0 mV |

Every row is met at every crossing. The smallest margins: read SNM at ff_hot_lv (fast and hot at
low supply), write trip at ss_bcs, replica skew at ss_bcs.

## CPU by run

| bench | ss_hot_lv | ff_hot_lv | ss_bcs | ff_wcs |
|---|---|---|---|---|
| access (2 samples) | 478 s | 368 s | 614 s | 376 s |
| blk_replica | 244 s | 259 s | 461 s | 275 s |
| powerup | 109 s | 98 s | 130 s | 114 s |
| snm (50 samples) | 94 s | 92 s | 92 s | 88 s |
| write_margin (50 samples) | 39 s | 38 s | 38 s | 40 s |

User CPU from each run's log in build/crossings/.
