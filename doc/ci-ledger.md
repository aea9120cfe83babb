# CI ledger

CI runs `.ci/run` on a clean clone of main with an empty HOME. We time it on two cores with `taskset -c 0,1 bash .ci/run`, and take the time of each signoff check from the `seconds` that signoff writes for it in build/signoff/tile/report.json. The other stages are timed from a timestamp on every line of the run's output. The budget is 45 minutes on two cores, under the hard limit of 60 minutes.

## Stages

The run below is `.ci/run` on a clean clone of commit 88b7407, on 2026-12-24, with `taskset -c 0,1` and an empty HOME. It ended with SIGNOFF OPEN and exit status 0.

| Stage | What runs | Time (s) |
|---|---|---|
| install | `python3 -m venv .venv` and `pip install -e .` from PyPI, no cache | 26.9 |
| make | variant list, template cut under `klayout -zz`, bitcell_9t and bitcell_9t_2x2 | 3.9 |
| pytest | `pytest -q`, 255 tests and one listed miss, with one template cut and the short ngspice runs of the bench, fault and study tests | 22.9 |
| signoff | `signoff run signoff/tile.toml`, whole | 194.9 |
| signoff, drc | kit KLayout decks on both cells | 8.5 |
| signoff, lvs | Magic extraction and netgen on both cells | 0.8 |
| signoff, pex | Magic extraction of both cells | 0.8 |
| signoff, spec | butterfly and write_sweep, 7 corners with 16 samples each, 224 runs, and the cell area row | 127.2 |
| signoff, faults | write_feedback_kept: the copy, `make layouts` and 112 write_sweep runs | 67.1 |
| signoff, lock, lef, rebuilt, goals | file checks, nothing to run for the rest | 0.0 |
| pending | printing signoff/pending | 0.1 |
| total | | 249.1 |

The drc, lvs and pex checks run in parallel on the two cores, and faults runs after spec.
The previous ledger run, at bdf87bd, took 208.2 s. The write_sweep deck now judges the cell 50 ns after the pulse and checks its bisection with a run at VDD, which makes a run up to about twice as long (Bit-cell benches, section Run time), and spec and faults grew by 17 and 20 s.
The ledger run before that, at 1f9e5c4, took 55.4 s with no bench.

## Budget

| Item | Time on two cores |
|---|---|
| This run | 249.1 s |
| Budget | 45 min |
| Hard limit | 60 min |
