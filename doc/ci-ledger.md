# CI ledger

CI runs `.ci/run` on a clean clone of main with an empty HOME. We time it on two cores with `taskset -c 0,1 bash .ci/run`, and take the time of each signoff check from the `seconds` that signoff writes for it in build/signoff/tile/report.json. pytest's time is its own summary, and other stages are timed from a timestamp on every line of the run's output where the run kept one. The budget is 45 minutes on two cores, under the hard limit of 60 minutes.

## Stages

The run below is `.ci/run` on a clean clone of commit ea89471, on 2026-12-25, with `taskset -c 0,1`, an empty HOME and ../shared beside the clone. It ended with SIGNOFF OPEN for the tile and SIGNOFF PASS for the gallery, and exit status 0. Every line of its output carried the seconds since the start, so install and make are timed apart; each signoff check's time is the `seconds` of build/signoff/tile/report.json, and pytest's is its own summary.

| Stage | What runs | Time (s) |
|---|---|---|
| install and make | `python3 -m venv .venv` and `pip install -e .` from PyPI, the template cut and every cell, tile_16x16 and its fill included | 35 |
| pytest | `pytest -q --ignore=tests/figures`, 1090 tests and five listed misses | 309 |
| tile, drc | kit KLayout decks on nine cells, tile_16x16 with density | 24 |
| tile, lvs | Magic extraction and netgen on nine cells | 28 |
| tile, pex | Magic extraction of nine cells | 28 |
| tile, spec | the bit-cell, driver, periphery, sense_trim and leakage benches | 1048 |
| tile, sense_trim runs | 80 samples and the runs at sample 0, from the run folders' file times, within the spec stage | 908 |
| tile, faults | write_feedback_kept, trim_msb_dropped (trim_reach_cold, 20 samples at ss_cold), guard_ring_removed and input_dummies_removed | 563 |
| signoff, gallery | `signoff run signoff/primitives.toml` | 22 |
| figures | `pytest -q tests/figures`, the trim-seed tests, the extracted trim reach and the residual study's file | 11 |
| total | | 1991 |

The drc, lvs and pex checks run in parallel on the two cores, and spec and faults run after them.
The sense_trim bench now decides on the latch's final state, with 4 ns pulses and 10 ns at -40 C, and bisects code 15 as well, yet the spec stage took 1048 s against 1477 s at 21f530c, and pytest 309 s against 530 s; nothing else ran on the machine during this run, and we have not looked further into the difference.
The faults took 563 s against 248 s, because trim_msb_dropped now runs trim_reach_cold, 20 samples at ss_cold with 10 ns pulses, where it ran offset_cold with 4 ns pulses before.

The previous ledger run, at 21f530c on 2026-12-24, took 2348 s.

## Budget

| Item | Time on two cores |
|---|---|
| This run | 1991 s (33.2 min) |
| Budget | 45 min |
| Hard limit | 60 min |
