# CI ledger

CI runs `.ci/run` on a clean clone of main with an empty HOME. We time it on two cores with `taskset -c 0,1 bash .ci/run`, and take the time of each signoff check from the `seconds` that signoff writes for it in build/signoff/tile/report.json. The other stages are timed from a timestamp on every line of the run's output. The budget is 45 minutes on two cores, under the hard limit of 60 minutes.

## Stages

The run below is `.ci/run` on a clean clone of commit 3ffa00c, on 2026-12-24, with `taskset -c 0,1` and an empty HOME. It ended with SIGNOFF OPEN for the tile and SIGNOFF PASS for the gallery, and exit status 0. A layout helper and our own sense_trim runs used the other six cores for parts of it, so its times may read high.

| Stage | What runs | Time (s) |
|---|---|---|
| install | `python3 -m venv .venv` and `pip install -e .` from PyPI, no cache | 40 |
| make | variant list, template cut under `klayout -zz`, every cell of the tile and the ten gallery cells | 16 |
| pytest | `pytest -q --ignore=tests/figures`, 971 tests and five listed misses, with the short ngspice runs of the bench, fault, study and hand-check tests and three sense_trim runs on the schematic | 442 |
| signoff, tile | `signoff run signoff/tile.toml`, whole | 1802 |
| tile, drc | kit KLayout decks on eight cells | 34 |
| tile, lvs | Magic extraction and netgen on eight cells | 17 |
| tile, pex | Magic extraction of eight cells | 16 |
| tile, spec | butterfly and write_sweep, 7 corners with 16 samples each, 224 runs; row_drive, column_drive, bl_write, bl_precharge and cal_path at 7 corners, 35 runs; sense_trim with 40 samples at tt and 20 at ss_cold and ff_hot, and sample 0 at each, 83 runs; the cell area rows | 1521 |
| tile, faults | write_feedback_kept with 112 write_sweep runs, trim_msb_dropped with 20 sense_trim runs at ss_cold, and guard_ring_removed and input_dummies_removed, each a copy, `make layouts` and our guard-ring check | 280 |
| signoff, gallery | `signoff run signoff/primitives.toml`, whole | 38 |
| figures | `pytest -q tests/figures`, the trim-seed test | 1 |
| pending | printing signoff/pending | 0 |
| total | | 2340 |

The drc, lvs and pex checks run in parallel on the two cores, and spec and faults run after them.
The previous ledger run, at 4a9b898, took 831.6 s, without the bitline periphery and the sense amplifier.
We did not time the periphery's benches apart, and the spec stage grew by 1046 s in all.
sense_trim takes most of it: one sample on the extracted cell took 16.4 CPU-seconds at tt in our own run (plan:miss:sense_trim_cpu), so its 83 runs come to about 11 minutes on two cores, and the fault's 20 runs to about 3 more.

## Budget

| Item | Time on two cores |
|---|---|
| This run | 2340 s (39.0 min) |
| Budget | 45 min |
| Hard limit | 60 min |
