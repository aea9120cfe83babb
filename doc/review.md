# Review table

Each finding of the Design review of the first plan is followed here to the test or run that covers it in the project, and the state of that cover.
A finding whose cover is not built yet names the issue that will build it.

| Finding | Covered by | State |
|---|---|---|
| R1 Pattern ignores read data | The pattern bench and its early-SAE case | Not built yet, tile issue |
| R2 Trim window | The sense_trim bench, the trim fault and the trim-seed test | Not built yet, sense amplifier issue |
| R3 DC write margin | The write_sweep bench with timed write pulses | Not built yet, bit-cell bench issue |
| R4 Fault caught as an error | The write_feedback_kept fault and the test of its unequal negative values | Not built yet, bit-cell bench issue |
| R5 Test order | `make test` runs pytest on our code with `-m "not report"`, then `signoff run signoff/tile.toml`, then `pytest -m report`. The report tests in tests/test_report.py fail when build/signoff/tile/report.json or build/signoff/tile/spec/values.csv is missing, garbled or older than the build. | Built |
| R6 CI budget | The CI ledger, measured with two cores from signoff's own logs | In part. The ledger holds the stages of this issue, and each bench adds its own CPU budget and stage when it lands. |
| R7 Gallery cannot be open | signoff/primitives.toml and its benches | Not built yet, primitives issue |
| R8 Full form unbudgeted | `make characterise` and the runs committed under docs/runs/ | Not built yet, characterisation issue |
| R9 Latch-up rules and area | bitcell_9t's own ties, with DRC passing for bitcell_9t alone and in bitcell_9t_2x2 in `signoff run signoff/tile.toml`, and the area figure bitcell_9t.area_um2 of that run | Built. The area is 15.718 um2 against the limit of 16 um2, and the plan of 12 um2 is missed. |
| R10 Bench start states | The butterfly with BL at 0 and at VDD, and the leakage bench preloaded with all 0 and all 1 | Not built yet, bit-cell bench issue for the butterfly and tile issue for the leakage bench |

## Cases from a later review of the plan

A later review of the plan found two more failing cases by reading it, and nobody has simulated either.
Both are listed on signoff/pending, and their inputs are in tests/cases/review/.

| Case | Failing case | Rule | State |
|---|---|---|---|
| Weak cell read | No row or bench covers a weak cell's read current under mismatch, and bl_swing has no limit. A tile can therefore misread while every row passes. | The tile gets a mismatch bench of cell read current at every corner. VREF and the SAE delay are set so that the swing of the 4.26 sigma weak cell exceeds the residual offset, and our tests fail otherwise. | Not built yet, under plan:cell:tile_16x16 on signoff/pending |
| Calibration VREF | The tile cannot put VREF on both amplifier inputs, so the calibration that signoff signs off cannot be done in use. | The periphery gets a calibration input that connects VREF to each muxed bitline with the column switches, precharge and write driver off. The tile gets one calibration run through its own pins, and the datasheet gives the procedure. | Not built yet, under plan:cell:periphery on signoff/pending |
