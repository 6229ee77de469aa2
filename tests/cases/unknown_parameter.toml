[cells.mirror_m2]
primitive = "mirror"
ratio = 1
fingers = 1
w = 2.0
l = 0.5
m = 2
