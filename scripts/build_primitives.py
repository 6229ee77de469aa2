# The primitive build, run under klayout -zz -r
from sg13layout import build

build.run(kit=globals().get("kit"), out=globals().get("out"), cells=globals().get("cells"),
          table=globals().get("table"))
