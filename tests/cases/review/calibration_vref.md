# Calibration at VREF

The sense amplifier is calibrated with VREF on both inputs, but the tile has no path that puts VREF on the muxed bitline, so the calibration that signoff signs off cannot be done in use.
Calibrating at another input level leaves a residual, because the trim acts through the input pair's overdrive.

| Item | Value |
|---|---|
| Input pair threshold | 0.35 V |
| Overdrive with the inputs at VDD = 0.8 V | 0.45 V |
| Overdrive with the inputs at VREF = 0.7 V | 0.35 V |
| Trim effect at VREF against VDD | 0.35 / 0.45, about 78% |
| Offset trimmed at VDD | 40 mV |
| Residual at VREF | about 9 mV plus half a trim step |

Once the sense amplifier and periphery exist, the tile needs a calibration input that connects VREF to each muxed bitline with the column switches, precharge and write driver off, and one calibration run through the tile's own pins.
This case must fail the design until that input and run exist and the datasheet gives the procedure.
It is listed on signoff/pending under plan:cell:periphery, the part that must carry the calibration input.
