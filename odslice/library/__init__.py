"""library: the cell list (catalog), the hand CDL of each cell, and the logic function every view is generated from."""
from .catalog import CELLS, SUPPLIES, UnknownCell, cdl_path, entry, is_level_shifter, outputs, pin_supply
from .cdl import CdlError, parse as parse_cdl
from .function import cell_inputs, depends, truth_table

__all__ = ['CELLS', 'SUPPLIES', 'CdlError', 'UnknownCell', 'cdl_path', 'cell_inputs', 'depends', 'entry',
           'is_level_shifter', 'outputs', 'parse_cdl', 'pin_supply', 'truth_table']
