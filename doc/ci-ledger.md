# CI ledger

CI runs `.ci/run` on a clean clone of main with an empty HOME. We time it on two cores with `taskset -c 0,1 bash .ci/run`, and take the time of each signoff check from the `seconds` that signoff writes for it in build/signoff/tile/report.json. The other stages are timed from a timestamp on every line of the run's output. The budget is 45 minutes on two cores, under the hard limit of 60 minutes.

## Stages

The run below is `.ci/run` on a clean clone of commit 2026b66, on 2026-12-24, with `taskset -c 0,1` and an empty HOME. It ended with SIGNOFF OPEN for the tile and SIGNOFF PASS for the gallery, and exit status 0.

| Stage | What runs | Time (s) |
|---|---|---|
| install | `python3 -m venv .venv` and `pip install -e .` from PyPI, no cache | 26.1 |
| make | variant list, template cut under `klayout -zz`, bitcell_9t, bitcell_9t_2x2 and the ten gallery cells | 5.3 |
| pytest | `pytest -q`, 523 tests and one listed miss, with one template cut and the short ngspice runs of the bench, fault, study and hand-check tests | 43.1 |
| signoff, tile | `signoff run signoff/tile.toml`, whole | 236.0 |
| tile, drc | kit KLayout decks on both cells | 12.8 |
| tile, lvs | Magic extraction and netgen on both cells | 1.2 |
| tile, pex | Magic extraction of both cells | 1.1 |
| tile, spec | butterfly and write_sweep, 7 corners with 16 samples each, 224 runs, and the cell area row | 154.8 |
| tile, faults | write_feedback_kept: the copy, `make layouts` and 112 write_sweep runs | 80.6 |
| signoff, gallery | `signoff run signoff/primitives.toml`, whole | 23.2 |
| gallery, drc | kit KLayout decks on the ten cells | 9.8 |
| gallery, lvs | Magic extraction and netgen on the ten cells | 3.2 |
| gallery, pex | Magic extraction of the ten cells | 3.2 |
| gallery, spec | mirror_ratio, mirror_ratio_p, cap_bank and pair_offset, 3 corners each and 16 samples at tt, 76 runs | 22.5 |
| lock, lef, rebuilt, goals | file checks, nothing to run for the rest | 0.1 |
| pending | printing signoff/pending | 0.2 |
| total | | 334.0 |

The drc, lvs and pex checks run in parallel on the two cores, and spec and faults run after them.
The previous ledger run, at 88b7407, took 249.1 s. The gallery adds 23.2 s of signoff, and pytest grew by 20.2 s, most of it the 40 schematic samples of the pair's hand check and the bank's charge runs.
The tile's spec and faults took 27.6 and 13.5 s longer than at 88b7407 with the same benches and samples, and the post scripts changed only in how they start. An earlier clean-clone run at 11457bf, with the same tile configuration, gave 137 and 72 s, so runs of one commit spread by about that much; we did not run the two commits side by side.
The ledger run before that, at bdf87bd, took 208.2 s, and the one at 1f9e5c4 took 55.4 s with no bench.

## Budget

| Item | Time on two cores |
|---|---|
| This run | 334.0 s |
| Budget | 45 min |
| Hard limit | 60 min |
