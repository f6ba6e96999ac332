# ----------------------------------------------------------------------------
# __init__.py   measurements of the LNA benches
# ----------------------------------------------------------------------------

from .wrdata import MeasureError, Table, read_table

__all__ = ["MeasureError", "Table", "read_table"]
