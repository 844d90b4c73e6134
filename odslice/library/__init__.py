"""library: the cell list (catalog), the hand CDL of each cell, and the logic function every view is generated from."""
from .catalog import CELLS, SUPPLIES, UnknownCell, cdl_path, entry, outputs
from .cdl import CdlError, parse as parse_cdl
from .function import cell_inputs, depends, truth_table

__all__ = ['CELLS', 'SUPPLIES', 'CdlError', 'UnknownCell', 'cdl_path', 'cell_inputs', 'depends', 'entry', 'outputs',
           'parse_cdl', 'truth_table']
