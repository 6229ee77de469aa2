# Ratio group and guarded npn13G2 parameters at and just past their limits
[cells.ratio_u0]
primitive = "ratio_group"
nx = 1
units = 0

[cells.ratio_u1]
primitive = "ratio_group"
nx = 1
units = 1

[cells.ratio_u2]
primitive = "ratio_group"
nx = 1
units = 2

[cells.ratio_u3]
primitive = "ratio_group"
nx = 1
units = 3

[cells.ratio_nx0]
primitive = "ratio_group"
nx = 0
units = 2

[cells.ratio_nx1]
primitive = "ratio_group"
nx = 1
units = 2

[cells.ratio_nx10]
primitive = "ratio_group"
nx = 10
units = 2

[cells.ratio_nx11]
primitive = "ratio_group"
nx = 11
units = 2

[cells.ratio_r0]
primitive = "ratio_group"
nx = 1
units = 2
rows = 0

[cells.ratio_u2_r3]
primitive = "ratio_group"
nx = 1
units = 2
rows = 3

[cells.ratio_u8_r2]
primitive = "ratio_group"
nx = 1
units = 8
rows = 2

[cells.ratio_u10_r3]
primitive = "ratio_group"
nx = 1
units = 10
rows = 3

[cells.ratio_le1p8]
primitive = "ratio_group"
nx = 1
units = 2
le = 1.8

[cells.npn_nx0]
primitive = "guarded_npn"
nx = 0

[cells.npn_nx1]
primitive = "guarded_npn"
nx = 1

[cells.npn_nx10]
primitive = "guarded_npn"
nx = 10

[cells.npn_nx11]
primitive = "guarded_npn"
nx = 11

[cells.npn_nx_text]
primitive = "guarded_npn"
nx = "1"

[cells.npn_unknown_device]
primitive = "guarded_pnp"
nx = 1

[cells.npn_le1p8]
primitive = "guarded_npn"
nx = 1
le = 1.8
