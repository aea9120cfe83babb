# CI ledger

CI runs `.ci/run` on a clean clone of main with an empty HOME. We time it on two cores with `taskset -c 0,1 bash .ci/run`, and take the time of each signoff check from the `seconds` that signoff writes for it in build/signoff/tile/report.json. The other stages are timed from a timestamp on every line of the run's output. The budget is 45 minutes on two cores, under the hard limit of 60 minutes.

## Stages

RUN_TABLE

The signoff run holds no bench yet, so spec only reads the cell area from the layout. The butterfly and write_sweep benches of the next issue add about 220 bit-cell runs at 2 and 4 CPU-seconds, which is about 11 minutes on two cores by the architecture's budgets, and that issue renews this ledger.

## Budget

| Item | Time on two cores |
|---|---|
| This run | RUN_TOTAL |
| Budget | 45 min |
| Hard limit | 60 min |
