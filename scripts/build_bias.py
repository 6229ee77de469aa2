# The amplifier's bias block alone, run under klayout -zz -r
from opamp import layout_bias

layout_bias.run(kit=globals().get("kit"), out=globals().get("out"))
