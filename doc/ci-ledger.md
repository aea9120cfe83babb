# CI ledger

CI runs `.ci/run` on a clean clone of main with an empty HOME. We time it on two cores with `taskset -c 0,1 bash .ci/run`, and take the time of each signoff check from the `seconds` that signoff writes for it in build/signoff/tile/report.json. pytest's time is its own summary, and other stages are timed from a timestamp on every line of the run's output where the run kept one. The budget is 45 minutes on two cores, under the hard limit of 60 minutes.

## Stages

The run below is `.ci/run` on a clean clone of commit 21f530c, on 2026-12-24, with `taskset -c 0,1` and an empty HOME. It ended with SIGNOFF OPEN for the tile and SIGNOFF PASS for the gallery, and exit status 0. Its output carried no timestamps, so install and make are not timed apart; each signoff check's time is the `seconds` of build/signoff/tile/report.json, and pytest's is its own summary.

| Stage | What runs | Time (s) |
|---|---|---|
| install and make | `python3 -m venv .venv` and `pip install -e .` from PyPI, the template cut and every cell, now with tile_16x16 and its fill | not timed apart |
| pytest | `pytest -q --ignore=tests/figures`, 1070 tests and five listed misses | 530 |
| tile, drc | kit KLayout decks on nine cells, tile_16x16 with density | 55 |
| tile, lvs | Magic extraction and netgen on nine cells, tile_16x16 with its 3723 devices and 39 ports | 39 |
| tile, pex | Magic extraction of nine cells | 39 |
| tile, spec | the bit-cell, driver, periphery and sense_trim benches as before, and one leakage run at tt | 1477 |
| tile, leakage run | both preloads in one ngspice run, from the run folder's file times | 102 |
| tile, faults | write_feedback_kept, trim_msb_dropped, guard_ring_removed and input_dummies_removed | 248 |
| signoff, gallery | `signoff run signoff/primitives.toml`, the sum of its checks | 57 |
| figures | `pytest -q tests/figures`, the trim-seed tests and the extracted trim reach against its hand figure | 10 |
| total | | 2348 |

The drc, lvs and pex checks run in parallel on the two cores, and spec and faults run after them.
The previous ledger run, at 3ffa00c, took 2340 s with other runs on the machine's other cores; this one had only our own short runs beside it.
The tile added about 60 s to drc, lvs and pex together and the leakage run about 100 s to spec, and pytest grew by 88 s with the tile, fill, leakage and trim-reach tests.

The clean-clone run of b769d3d before it, on two cores as well, ended in SIGNOFF FAIL after 2129 s, because the two faults that signoff builds at once each cut the templates, and the kit's PCell library wrote and removed the same file under /tmp in both. 21f530c gives each cut a temporary folder of its own.

## Budget

| Item | Time on two cores |
|---|---|
| This run | 2348 s (39.1 min) |
| Budget | 45 min |
| Hard limit | 60 min |
