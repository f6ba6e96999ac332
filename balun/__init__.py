# ----------------------------------------------------------------------------
# __init__.py   transformer matching tool
# ----------------------------------------------------------------------------

from .transformer import (BalunError, Transformer, design, extract, read_touchstone,
                          secondary_for_load)

__all__ = ["BalunError", "Transformer", "design", "extract", "read_touchstone", "secondary_for_load"]
