from jinzu.lut.table import QUANTITIES, OutOfTable, Sizing, Table, TableError, load

__all__ = ["QUANTITIES", "OutOfTable", "Sizing", "Table", "TableError", "load"]
