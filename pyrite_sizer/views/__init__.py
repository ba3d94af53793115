"""Abstract views of the drawn cells."""

from .lef import ViewError, lef_text, write_lef
from .ports import PORTS, Port

__all__ = ["PORTS", "Port", "ViewError", "lef_text", "write_lef"]
