# The same cell as in rebuild_good.toml with odd units per side
[cells.pair_rebuilt]
primitive = "pair"
nx = 1
units = 3
