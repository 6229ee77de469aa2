[cells.cascode_nx1]
primitive = "cascode"
nx = 1
units = 2
