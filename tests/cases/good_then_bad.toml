[cells.pair_good]
primitive = "pair"
nx = 1
units = 2

[cells.pair_bad]
primitive = "pair"
nx = 11
units = 2
