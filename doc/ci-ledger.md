# CI ledger

CI runs `.ci/run` on a clean clone of main with an empty HOME. We time it on two cores with `taskset -c 0,1 bash .ci/run`, and take the time of each signoff check from the `seconds` that signoff writes for it in build/signoff/tile/report.json. The other stages are timed from a timestamp on every line of the run's output. The budget is 45 minutes on two cores, under the hard limit of 60 minutes.

## Stages

The run below is `.ci/run` on a clean clone of commit 4a9b898, on 2026-12-24, with `taskset -c 0,1` and an empty HOME. It ended with SIGNOFF OPEN for the tile and SIGNOFF PASS for the gallery, and exit status 0. Our own schematic runs of the bitline periphery took five of the other six cores for part of it, so its times may read high.

| Stage | What runs | Time (s) |
|---|---|---|
| install | `python3 -m venv .venv` and `pip install -e .` from PyPI, no cache | 31.6 |
| make | variant list, template cut under `klayout -zz`, bitcell_9t, bitcell_9t_2x2, row_driver, column_driver and the ten gallery cells | 9.1 |
| pytest | `pytest -q`, 703 tests and two listed misses, with one template cut, the short ngspice runs of the bench, fault, study and hand-check tests, and the drivers' two schematic benches at tt | 161.8 |
| signoff, tile | `signoff run signoff/tile.toml`, whole | 589.5 |
| tile, drc | kit KLayout decks on four cells | 17.6 |
| tile, lvs | Magic extraction and netgen on four cells | 8.0 |
| tile, pex | Magic extraction of four cells | 7.9 |
| tile, spec | butterfly and write_sweep, 7 corners with 16 samples each, 224 runs; row_drive and column_drive at 7 corners, 14 runs; the cell area rows | 475.4 |
| tile, faults | write_feedback_kept: the copy, `make layouts` and 112 write_sweep runs | 113.3 |
| signoff, gallery | `signoff run signoff/primitives.toml`, whole | 39.2 |
| gallery, drc | kit KLayout decks on the ten cells | 21.9 |
| gallery, lvs | Magic extraction and netgen on the ten cells | 6.7 |
| gallery, pex | Magic extraction of the ten cells | 6.7 |
| gallery, spec | mirror_ratio, mirror_ratio_p, cap_bank and pair_offset, 3 corners each and 16 samples at tt, 76 runs | 38.3 |
| lock, lef, rebuilt, goals | file checks, nothing to run for the rest | 0.3 |
| pending | printing signoff/pending | 0.0 |
| total | | 831.6 |

The drc, lvs and pex checks run in parallel on the two cores, and spec and faults run after them.
The previous ledger run, at 2026b66, took 334.0 s. The drivers add their two benches, 14 runs that take about 36 CPU-seconds each for the row and 7 for the column, and their two schematic runs and hand checks add about two minutes to pytest.
The gallery's spec took 38.3 s against 22.5 s at 2026b66 with the same benches and samples, and the tile's faults 113.3 s against 80.6 s; we put most of that on the other cores' load, and did not run the two commits side by side.
The ledger runs before that, at 88b7407, bdf87bd and 1f9e5c4, took 249.1, 208.2 and 55.4 s.

## Budget

| Item | Time on two cores |
|---|---|
| This run | 831.6 s |
| Budget | 45 min |
| Hard limit | 60 min |
