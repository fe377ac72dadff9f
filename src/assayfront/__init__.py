# ----------------------------------------------------------------------
# __init__.py  SKY130 primitives and potentiostat blocks
# ----------------------------------------------------------------------

from . import blocks, dev, prims, views
from .tech import KitError

__all__ = ["blocks", "dev", "prims", "views", "KitError"]
