# Devices at and near the kit's minimum gate length of 0.13 um, and at the contact pad's width
[cells.mirror_l0p13]
primitive = "mirror"
ratio = 1
fingers = 1
w = 2.0
l = 0.13

[cells.mirror_l0p15]
primitive = "mirror"
ratio = 1
fingers = 1
w = 2.0
l = 0.15

[cells.mirror_l0p2]
primitive = "mirror"
ratio = 1
fingers = 1
w = 2.0
l = 0.2

[cells.mirror_l0p25]
primitive = "mirror"
ratio = 1
fingers = 1
w = 2.0
l = 0.25

[cells.mirror_l0p295]
primitive = "mirror"
ratio = 1
fingers = 1
w = 2.0
l = 0.295

[cells.mirror_l0p3]
primitive = "mirror"
ratio = 1
fingers = 1
w = 2.0
l = 0.3

[cells.mirror_l0p5]
primitive = "mirror"
ratio = 1
fingers = 1
w = 2.0
l = 0.5

# A gate whose centre lies half a grid step off the grid
[cells.mirror_l0p135_f2]
primitive = "mirror"
ratio = 2
fingers = 2
w = 2.0
l = 0.135

[cells.ring_nmos_l0p15]
primitive = "guard_ring"
kind = "substrate"
width = 5.0
height = 8.0
w = 2.0
l = 0.15

[cells.ring_pmos_l0p13_f2]
primitive = "guard_ring"
kind = "nwell"
width = 5.0
height = 8.0
w = 2.0
l = 0.13
fingers = 2
