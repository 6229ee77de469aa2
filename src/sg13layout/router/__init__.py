"""Grid maze router on Metal3 and Metal4 with via stacks down to the primitives' pins, and supply straps."""

from .grid import (DIFFERENTIAL, HORIZONTAL, OBSTACLE_LAYERS, ROUTE_LAYERS, SINGLE, STRAP_LAYERS, SYMMETRIC, TRAIL,
                   VERTICAL, VIA_COST, Grid, RouteError)
from .nets import AXIS, Nets
from .report import BARE_KEY, Results
from .stacks import RESERVED_SITES, STACKS, SUPPLY_LEVELS, Bus, Stacks
from .supplies import Supplies

__all__ = ["AXIS", "BARE_KEY", "Bus", "DIFFERENTIAL", "HORIZONTAL", "OBSTACLE_LAYERS", "RESERVED_SITES",
           "ROUTE_LAYERS", "SINGLE", "STACKS", "STRAP_LAYERS", "SUPPLY_LEVELS", "SYMMETRIC", "TRAIL", "VERTICAL",
           "VIA_COST", "RouteError", "Router"]


class Router(Nets, Supplies, Stacks, Results, Grid):
    """One routing area, whose state the grid, stack, net, supply and result methods share."""

    def __init__(self, tech, ratings, area, axis=0.0, magic_rules=None):
        super().__init__(tech, ratings, area, axis)
        self._magic_rules = magic_rules
        self._cuts = self._cut_rules()
        self._nets = []
        self._supplies = []
        self._classes = {}
        self._routes = None
