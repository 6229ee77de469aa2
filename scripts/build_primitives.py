# Run as: klayout -zz -r scripts/build_primitives.py -rd out=build [-rd cells=a,b] [-rd table=FILE] [-rd kit=NAME]
from sg13layout import build

build.run(kit=globals().get("kit"), out=globals().get("out"), cells=globals().get("cells"),
          table=globals().get("table"))
