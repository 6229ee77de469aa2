"""Kit PCells of SG13_dev placed with string parameters."""

import klayout.db as db

from .tech import TECHNOLOGY

LIBRARY = "SG13_dev"


class PCellError(RuntimeError):
    pass


def library():
    found = db.Library.library_by_name(LIBRARY, TECHNOLOGY)
    if found is None:
        raise PCellError(
            f"PCell library {LIBRARY} is not loaded; run under 'klayout -zz -r' "
            "with KLAYOUT_PATH at the kit's libs.tech/klayout folder")
    return found


def place(layout, device, parameters):
    """A static variant of a kit PCell, after checking that the PCell took every value."""
    declaration = library().layout().pcell_declaration(device)
    if declaration is None:
        raise PCellError(f"{LIBRARY} has no PCell '{device}'")
    known = {item.name: item for item in declaration.get_parameters()}
    values = {}
    for name, value in parameters.items():
        if name not in known:
            raise PCellError(f"PCell {device} has no parameter '{name}'")
        # Integer parameters stay integers, the rest go in as the kit's strings
        values[name] = int(value) if known[name].type == db.PCellParameterDeclaration.TypeInt else str(value)
    try:
        cell = layout.create_cell(device, LIBRARY, values)
    except Exception as error:
        raise PCellError(f"PCell {device} refused {values}: {error}") from error
    if cell is None or cell.bbox().empty():
        raise PCellError(f"PCell {device} drew nothing for {values}")
    taken = cell.pcell_parameters_by_name()
    for name, value in values.items():
        if str(taken.get(name)) != str(value):
            raise PCellError(f"PCell {device} changed {name} from {value} to {taken.get(name)}")
    return cell


def microns(value):
    """A kit length string such as '0.5u' or '500n' in um."""
    text = str(value).strip()
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    try:
        if text and text[-1] in scale:
            return float(text[:-1]) * scale[text[-1]]
        return float(text) * 1e6
    except ValueError as error:
        raise PCellError(f"cannot read length '{value}'") from error


def length(value):
    """um to the kit's string form."""
    return f"{round(value, 4):g}u"
