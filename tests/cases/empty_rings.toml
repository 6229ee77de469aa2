# Rings around an empty box, for the layout check's ring test
[cells.ring_nwell_w10_h10]
primitive = "guard_ring"
kind = "nwell"
width = 10.0
height = 10.0

[cells.ring_nwell_w30_h4_r1p2]
primitive = "guard_ring"
kind = "nwell"
width = 30.0
height = 4.0
ring_width = 1.2

[cells.ring_substrate_w10_h10]
primitive = "guard_ring"
kind = "substrate"
width = 10.0
height = 10.0

# Five contact rows across the ring, past the four of rule Cnt.b1
[cells.ring_substrate_w10_h10_r2]
primitive = "guard_ring"
kind = "substrate"
width = 10.0
height = 10.0
ring_width = 2.0
