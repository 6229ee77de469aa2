# Group mirrors the build must refuse, one a cell

[cells.group_mirror_nokit]
primitive = "group_mirror"
kind = "nokit"
diodes = { DIODE = 1 }
outputs = { OUT = 2 }
w = 5.0
l = 0.5
fingers = 2

[cells.group_mirror_two_odd]
primitive = "group_mirror"
kind = "nmos"
diodes = { DIODE = 1 }
outputs = { OUT = 1 }
w = 5.0
l = 0.5
fingers = 2
