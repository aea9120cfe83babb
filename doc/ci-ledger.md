# CI ledger

CI runs `.ci/run` on a clean clone of main with an empty HOME. We time it on two cores with `taskset -c 0,1 bash .ci/run`, and take the time of each signoff check from the `seconds` that signoff writes for it in build/signoff/tile/report.json. The other stages are timed from a timestamp on every line of the run's output. The budget is 45 minutes on two cores, under the hard limit of 60 minutes.

## Stages

The run below is `.ci/run` on a clean clone of commit 1f9e5c4, on 2026-12-24, with `taskset -c 0,1` and an empty HOME. It ended with SIGNOFF OPEN and exit status 0.

| Stage | What runs | Time (s) |
|---|---|---|
| install | `python3 -m venv .venv` and `pip install -e .` from PyPI, no cache | 32.4 |
| make | variant list, template cut under `klayout -zz`, bitcell_9t and bitcell_9t_2x2 | 6.6 |
| pytest | `pytest -q`, 140 tests and one listed miss, with one template cut under `klayout -zz` | 6.5 |
| signoff | `signoff run signoff/tile.toml`, whole | 9.6 |
| signoff, drc | kit KLayout decks on both cells | 8.8 |
| signoff, lvs | Magic extraction and netgen on both cells | 1.0 |
| signoff, pex | Magic extraction of both cells | 1.0 |
| signoff, lock, spec, lef, rebuilt, goals, faults | file checks, the cell area row, nothing to run for the rest | 0.0 |
| pending | printing signoff/pending | 0.3 |
| total | | 55.4 |

The signoff checks run in parallel on the two cores, so their times add up to more than the signoff stage.
The install stage took 16.5 s in the previous ledger run, at ccee40e, with the same package list.

The signoff run holds no bench yet, so spec only reads the cell area from the layout. The butterfly and write_sweep benches of the next issue add about 220 bit-cell runs at 2 and 4 CPU-seconds, about 6 minutes on two cores by the architecture's budgets, and that issue renews this ledger.

## Budget

| Item | Time on two cores |
|---|---|
| This run | 55.4 s |
| Budget | 45 min |
| Hard limit | 60 min |
