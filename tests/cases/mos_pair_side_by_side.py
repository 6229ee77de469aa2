# A catalogue's MOS pair drawn side by side (AABB), for the layout check's tests; -rd cells=NAME, out=DIR
from sg13layout import build, mos_pair


def side_by_side(count):
    return "A" * count + "B" * count


mos_pair.centred_order = side_by_side
build.run(out=globals().get("out"), cells=globals().get("cells"))
