# The amplifier's top cell, run under klayout -zz -r
from opamp import layout

layout.run(kit=globals().get("kit"), out=globals().get("out"))
