# Weak cell read

A cell whose read current is low under mismatch can leave the bitline above VREF when SAE fires, so the tile misreads while every row passes, because no row covers read current and bl_swing has no limit.

| Item | Value |
|---|---|
| Corner | ss, -40 C |
| VREF | VDD - 100 mV (700 mV at VDD = 0.8 V) |
| Nominal bitline drop at SAE | 150 mV |
| Weak cell read current | 40% below nominal |
| Weak cell bitline drop at SAE | 90 mV, 10 mV above VREF |
| Stored value | 0, which reads as 1 |

Once the tile and its benches exist, a mismatch bench of cell read current runs at every corner, and this case must fail the design until VREF and the SAE delay give the 4.26 sigma weak cell a swing beyond the residual offset.
It is listed on signoff/pending under plan:cell:tile_16x16, the part that must carry the read-current bench.
