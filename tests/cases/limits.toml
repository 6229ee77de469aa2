# Primitive parameters at and just past their limits
[cells.pair_nx0]
primitive = "pair"
nx = 0
units = 2

[cells.pair_nx1]
primitive = "pair"
nx = 1
units = 2

[cells.pair_nx10]
primitive = "pair"
nx = 10
units = 2

[cells.pair_nx11]
primitive = "pair"
nx = 11
units = 2

[cells.pair_units3]
primitive = "pair"
nx = 1
units = 3

[cells.pair_le1p8]
primitive = "pair"
nx = 1
units = 2
le = 1.8

[cells.mirror_ratio0]
primitive = "mirror"
ratio = 0
fingers = 1
w = 2.0
l = 0.5
dummies = 1

[cells.mirror_finger0p495]
primitive = "mirror"
ratio = 1
fingers = 2
w = 0.99
l = 0.5
dummies = 1

[cells.mirror_finger0p5]
primitive = "mirror"
ratio = 1
fingers = 2
w = 1.0
l = 0.5
dummies = 1

[cells.mirror_l0p125]
primitive = "mirror"
ratio = 1
fingers = 1
w = 2.0
l = 0.125
dummies = 1

[cells.mirror_l0p13]
primitive = "mirror"
ratio = 1
fingers = 1
w = 2.0
l = 0.13
dummies = 1

[cells.mirror_l_text]
primitive = "mirror"
ratio = 1
fingers = 1
w = 2.0
l = "0.5u"
dummies = 1

# n-well box at and just under the kit's minimum n-well width of 0.62 um (rule NW.a)
[cells.ring_nwell_w0p62]
primitive = "guard_ring"
kind = "nwell"
width = 0.62
height = 5.0

[cells.ring_nwell_w0p61]
primitive = "guard_ring"
kind = "nwell"
width = 0.61
height = 5.0

[cells.ring_pwell]
primitive = "guard_ring"
kind = "pwell"
width = 5.0
height = 5.0

[cells.ring_thin]
primitive = "guard_ring"
kind = "substrate"
width = 5.0
height = 5.0
ring_width = 0.25

[cells.ring_height_text]
primitive = "guard_ring"
kind = "nwell"
width = 5.0
height = "5u"

[cells.mirror_current_negative]
primitive = "mirror"
ratio = 1
fingers = 1
w = 2.0
l = 0.5
current_ma = -1.0

# Nx=1 devices share 4 mA a side two ways, over the 1.85 mA of their 1.85 um collector straps
[cells.pair_current_over_straps]
primitive = "pair"
nx = 1
units = 2
current_ma = 4.0

[cells.pair_current_negative]
primitive = "pair"
nx = 1
units = 2
current_ma = -1.0

# The smallest box around a 2/0.5 um nmos and its wires is 3.24 x 7.05 um
[cells.ring_box_fits]
primitive = "guard_ring"
kind = "substrate"
width = 3.24
height = 7.05
w = 2.0
l = 0.5

[cells.ring_box_narrow]
primitive = "guard_ring"
kind = "substrate"
width = 3.235
height = 7.05
w = 2.0
l = 0.5

[cells.ring_box_low]
primitive = "guard_ring"
kind = "substrate"
width = 3.24
height = 7.045
w = 2.0
l = 0.5

[cells.ring_device_without_length]
primitive = "guard_ring"
kind = "nwell"
width = 5.0
height = 8.0
w = 2.0

[cells.ring_fingers_without_device]
primitive = "guard_ring"
kind = "nwell"
width = 5.0
height = 8.0
fingers = 2

[cells.ring_gate_under_minimum]
primitive = "guard_ring"
kind = "nwell"
width = 5.0
height = 8.0
w = 2.0
l = 0.125
