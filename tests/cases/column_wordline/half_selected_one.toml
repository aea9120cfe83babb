# A cell of the written column holds 1 while 0 is written to another row of that column.
# Levels are in volts at VDD = 0.8 V; the lines sit at hold, take the arrangement's levels for
# one write pulse, and return to hold before the cell is judged.
corner = "tt"
sample = 0
stored = 1
vdd = 0.8

[hold]
WL = 0.0
WWL = 0.0
WWLb = 0.8
VVSS = 0.8
BL = 0.8

# WL along the column, beside WWL, as the requirement draws it
[arrangements.column]
expected = "lost"
levels = { WL = 0.8, WWL = 0.8, WWLb = 0.8, VVSS = 0.8, BL = 0.0 }

# WL along the row, with WWLb and VVSS, as we draw it
[arrangements.row]
expected = "kept"
levels = { WL = 0.0, WWL = 0.8, WWLb = 0.8, VVSS = 0.8, BL = 0.0 }
