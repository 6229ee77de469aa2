# MOS pairs the build must refuse, one a cell

[cells.mos_pair_nokit]
primitive = "mos_pair"
kind = "nokit"
w = 8.0
l = 0.5
fingers = 2
units = 2

[cells.mos_pair_unsplit]
primitive = "mos_pair"
kind = "pmos"
w = 40.0
l = 0.5
fingers = 2
units = 1
