# The table header on line 2 is never closed
[cells.pair_nx1_u2
primitive = "pair"
nx = 1
units = 2
