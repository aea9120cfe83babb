# Thresholds of the sg13_lv devices

We measured the threshold voltage and the off current of sg13_lv_nmos and sg13_lv_pmos in IHP SG13G2 at six channel lengths, five process corners (mos_tt, mos_ss, mos_ff, mos_sf, mos_fs) and three temperatures (-40, 27 and 125 °C).
Every device has W = 1 µm and ng = 1, with source and bulk tied together.

- Vt is the |VGS| at which |ID| = 100 nA × W/L, at |VDS| = 0.8 V, the supply. The gate is swept from 0 to 0.8 V and the crossing is interpolated in log |ID| between sweep points.
- Ioff is |ID| at VGS = 0 and |VDS| = 0.8 V, divided by W. It is the whole drain-terminal current, junction leakage included.

The bench is benches/thresholds.sp, one ngspice run per corner covering all lengths and both device types.
This note and its tables are written by oshen_tile/studies/thresholds.py with

```
python -m oshen_tile.studies.thresholds
```

which leaves the decks and ngspice output under build/studies/thresholds/.

## Results at tt, 27 °C

| L (µm) | nMOS Vt (V) | nMOS Ioff (pA/µm) | pMOS Vt (V) | pMOS Ioff (pA/µm) |
| ---: | ---: | ---: | ---: | ---: |
| 0.13 | 0.390 | 19.1 | 0.398 | 31.7 |
| 0.18 | 0.329 | 43.6 | 0.393 | 14.3 |
| 0.26 | 0.279 | 96.6 | 0.381 | 8.36 |
| 0.5 | 0.226 | 195 | 0.362 | 4.46 |
| 1 | 0.195 | 229 | 0.350 | 2.63 |
| 2 | 0.176 | 201 | 0.344 | 1.60 |

The nMOS threshold falls from 0.390 V at 0.13 µm to 0.176 V at 2 µm, and its off current rises from 19.1 to 229 pA/µm at 1 µm. This is the reverse short-channel effect of this kit, so a longer nMOS is leakier.
The pMOS off current falls from 31.7 pA/µm at 0.13 µm to 1.60 pA/µm at 2 µm, while its threshold changes little.

## Threshold voltage over corners

Vt in V, columns are process and temperature in °C.

| Device | L (µm) | tt -40 | tt 27 | tt 125 | ss -40 | ss 27 | ss 125 | ff -40 | ff 27 | ff 125 | sf -40 | sf 27 | sf 125 | fs -40 | fs 27 | fs 125 |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| nMOS | 0.13 | 0.441 | 0.390 | 0.305 | 0.504 | 0.457 | 0.376 | 0.381 | 0.330 | 0.244 | 0.473 | 0.424 | 0.341 | 0.411 | 0.360 | 0.275 |
| nMOS | 0.18 | 0.386 | 0.329 | 0.236 | 0.447 | 0.393 | 0.303 | 0.327 | 0.270 | 0.177 | 0.416 | 0.361 | 0.270 | 0.356 | 0.300 | 0.207 |
| nMOS | 0.26 | 0.337 | 0.279 | 0.182 | 0.396 | 0.340 | 0.245 | 0.281 | 0.222 | 0.126 | 0.367 | 0.309 | 0.214 | 0.309 | 0.250 | 0.154 |
| nMOS | 0.5 | 0.285 | 0.226 | 0.128 | 0.340 | 0.282 | 0.185 | 0.233 | 0.174 | 0.076 | 0.313 | 0.254 | 0.157 | 0.259 | 0.200 | 0.102 |
| nMOS | 1 | 0.254 | 0.195 | 0.098 | 0.305 | 0.246 | 0.149 | 0.206 | 0.148 | 0.050 | 0.280 | 0.221 | 0.124 | 0.230 | 0.172 | 0.074 |
| nMOS | 2 | 0.235 | 0.176 | 0.079 | 0.281 | 0.223 | 0.126 | 0.191 | 0.133 | 0.035 | 0.258 | 0.200 | 0.103 | 0.213 | 0.155 | 0.057 |
| pMOS | 0.13 | 0.448 | 0.398 | 0.307 | 0.521 | 0.474 | 0.388 | 0.380 | 0.326 | 0.232 | 0.414 | 0.362 | 0.270 | 0.485 | 0.436 | 0.348 |
| pMOS | 0.18 | 0.439 | 0.393 | 0.308 | 0.493 | 0.450 | 0.369 | 0.383 | 0.335 | 0.247 | 0.411 | 0.364 | 0.278 | 0.466 | 0.422 | 0.339 |
| pMOS | 0.26 | 0.424 | 0.381 | 0.299 | 0.472 | 0.431 | 0.352 | 0.372 | 0.327 | 0.244 | 0.398 | 0.354 | 0.271 | 0.448 | 0.406 | 0.326 |
| pMOS | 0.5 | 0.402 | 0.362 | 0.283 | 0.450 | 0.411 | 0.333 | 0.351 | 0.310 | 0.229 | 0.377 | 0.336 | 0.256 | 0.426 | 0.386 | 0.308 |
| pMOS | 1 | 0.389 | 0.350 | 0.272 | 0.437 | 0.399 | 0.322 | 0.338 | 0.298 | 0.219 | 0.364 | 0.324 | 0.245 | 0.413 | 0.374 | 0.297 |
| pMOS | 2 | 0.383 | 0.344 | 0.267 | 0.432 | 0.393 | 0.317 | 0.331 | 0.292 | 0.213 | 0.357 | 0.318 | 0.240 | 0.407 | 0.369 | 0.292 |

## Off current over corners

Ioff in pA/µm, columns are process and temperature in °C.

| Device | L (µm) | tt -40 | tt 27 | tt 125 | ss -40 | ss 27 | ss 125 | ff -40 | ff 27 | ff 125 | sf -40 | sf 27 | sf 125 | fs -40 | fs 27 | fs 125 |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| nMOS | 0.13 | 0.428 | 19.1 | 1210 | 0.033 | 0.958 | 144 | 4.01 | 128 | 5101 | 0.100 | 4.50 | 432 | 1.30 | 49.9 | 2501 |
| nMOS | 0.18 | 0.679 | 43.6 | 3067 | 0.047 | 3.47 | 504 | 6.42 | 275 | 12287 | 0.164 | 12.7 | 1267 | 2.09 | 110 | 6165 |
| nMOS | 0.26 | 1.37 | 96.6 | 6325 | 0.093 | 10.5 | 1272 | 12.5 | 566 | 23897 | 0.352 | 32.5 | 2869 | 4.14 | 235 | 12330 |
| nMOS | 0.5 | 3.02 | 195 | 10652 | 0.271 | 29.4 | 2645 | 24.3 | 1010 | 36329 | 0.910 | 76.5 | 5340 | 8.58 | 445 | 19725 |
| nMOS | 1 | 4.09 | 229 | 10621 | 0.483 | 43.1 | 3080 | 28.1 | 1043 | 32548 | 1.41 | 99.9 | 5742 | 10.7 | 489 | 18652 |
| nMOS | 2 | 4.09 | 201 | 8191 | 0.608 | 45.2 | 2706 | 24.0 | 808 | 22653 | 1.58 | 95.7 | 4723 | 9.91 | 403 | 13670 |
| pMOS | 0.13 | 0.822 | 31.7 | 1946 | 0.073 | 1.93 | 309 | 12.6 | 316 | 10504 | 3.20 | 103 | 4566 | 0.211 | 8.06 | 755 |
| pMOS | 0.18 | 0.410 | 14.3 | 1111 | 0.070 | 1.71 | 291 | 3.23 | 98.3 | 4405 | 1.12 | 38.1 | 2214 | 0.160 | 5.03 | 555 |
| pMOS | 0.26 | 0.302 | 8.36 | 770 | 0.066 | 1.39 | 257 | 1.67 | 48.3 | 2639 | 0.693 | 20.3 | 1418 | 0.138 | 3.43 | 434 |
| pMOS | 0.5 | 0.249 | 4.46 | 482 | 0.063 | 0.910 | 195 | 1.10 | 23.2 | 1490 | 0.516 | 10.2 | 836 | 0.124 | 2.02 | 298 |
| pMOS | 1 | 0.231 | 2.63 | 310 | 0.061 | 0.579 | 146 | 0.938 | 13.2 | 883 | 0.461 | 5.88 | 511 | 0.118 | 1.23 | 205 |
| pMOS | 2 | 0.223 | 1.60 | 206 | 0.060 | 0.372 | 114 | 0.865 | 7.77 | 521 | 0.436 | 3.52 | 317 | 0.115 | 0.767 | 147 |

## Mapping of the paper's devices

The 9T cell of "Design and Iso-Area Vmin Analysis of 9T Subthreshold SRAM With Bit-Interleaving Scheme in 65-nm CMOS" (section II) uses high-Vt devices for MP1, MN1, MP2, MN2 and MDR to cut leakage, and regular-Vt devices for the access devices MAR and MAW and for the feedback pass gate MNP and MNN to keep write margin and HSNM.
Its high-Vt devices have 1.3 times the threshold of the regular ones.
SG13G2 offers one threshold flavour, so we map by channel length.
In the cell only MP2 and MN2 share one straight poly gate, and so one length.
The gate of MP1 joins the wider gate of MN1 through a poly bridge, so those two may differ, and the other devices have gates of their own.
The lengths below are those of Bit cell sizing, which sets them from write margin and hold margin at all corners.

| Device | Paper's class | Shares its length with | L (µm) | Vt at tt 27 °C (V) | Ioff at tt 27 °C (pA/µm) |
| --- | --- | --- | ---: | ---: | ---: |
| MP1 | high Vt | none | 0.13 | 0.398 | 31.7 |
| MN1 | high Vt | none | 0.5 | 0.226 | 195 |
| MP2 | high Vt | MN2 | 0.13 | 0.398 | 31.7 |
| MN2 | high Vt | MP2 | 0.13 | 0.390 | 19.1 |
| MNP | regular Vt | none | 0.26 | 0.381 | 8.36 |
| MNN | regular Vt | none | 0.5 | 0.226 | 195 |
| MAR | regular Vt | none | 0.26 | 0.279 | 96.6 |
| MAW | regular Vt | none | 0.5 | 0.226 | 195 |
| MDR | high Vt | none | 0.13 | 0.390 | 19.1 |

MN2 and MDR are at 0.13 µm, where the nMOS threshold is highest (0.390 V) and the leakage least, so they keep the paper's high threshold.
The paper's ratio of 1.3 would place the regular-Vt nMOS near 0.300 V, which is L = 0.26 µm (0.279 V).
MAR takes that length and so keeps the paper's regular threshold.
MN1, MNN and MAW are at 0.5 µm, where the threshold is 0.226 V, so they are low-threshold, strong devices.
MAW takes the longer channel because a 1 is written through MAR and MAW in series, and a longer MAW passes a higher level.
MN1 is a high-Vt device in the paper. Its bridged gate lets it take a length of its own, and the long, wide channel makes it a strong pull-down, which lowers the switching point of inverter 1 and helps writing 1.
The ratio of the 0.13 µm nMOS threshold to the 0.26 µm one is 1.40 at tt, 27 °C and ranges from 1.27 (ss, -40 °C) to 1.94 (ff, 125 °C) over the 15 corners.
Against the 0.5 µm nMOS it is 1.73, and from 1.48 (ss, -40 °C) to 3.21 (ff, 125 °C).
The 0.26 µm and 0.5 µm nMOS leak 5.1 and 10.2 times as much per µm as the 0.13 µm one at tt, 27 °C, and the 0.5 µm one from 6.1 (ff, -40 °C) to 30.7 (ss, 27 °C) over corners.

MP1 and MP2 are at 0.13 µm and MNP at 0.26 µm.
The pMOS threshold changes little with length (0.398 V at 0.13 µm, 0.381 V at 0.26 µm, 0.362 V at 0.5 µm), but the off current falls with the longer channel, from 31.7 pA/µm at 0.13 µm to 8.36 pA/µm at 0.26 µm and 4.46 pA/µm at 0.5 µm, all at tt, 27 °C.
A 0.5 µm pull-up would leak 7.1 times less than a 0.13 µm one at tt, 27 °C, and from 1.2 (ss, -40 °C) to 13.6 (ff, 27 °C) times less over corners.
The saving is smallest in the cold, where the pMOS off current settles on a floor that length hardly changes.
MP1 and MNP are nevertheless short, because the pMOS row must leave room for MDR beside the n-well within the cell area of 16 µm².
MP2 is a high-Vt device in the paper but stays at 0.13 µm, because it shares its straight poly gate with MN2.
