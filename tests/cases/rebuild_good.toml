[cells.pair_rebuilt]
primitive = "pair"
nx = 1
units = 2
