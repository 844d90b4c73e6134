"""odslice: 3.3 V (sg13_hv) cells for IHP SG13G2 at pad pitch.

    from odslice import Library
    Library('odslice').cell('NOR3_X1').datasheet()
"""
from .library.catalog import CELLS, entry


class Cell:
    """One library cell: its catalog entry, hand CDL, and generated views."""

    def __init__(self, name):
        self.name = name
        self.entry = entry(name)  # UnknownCell names the cell and lists the known ones

    @property
    def cdl(self):
        from .library import catalog, cdl
        return cdl.parse(catalog.cdl_path(self.name), self.name)

    def build(self):
        from . import build
        return build.build_cell(self.name)

    def datasheet(self):
        """The cell's one-page Markdown datasheet (also written to views/datasheets/NAME.md)."""
        from .views import datasheet
        return datasheet.write(self.name).read_text()

    def __repr__(self):
        return f'Cell({self.name!r})'


class DriverBlock:
    """A pad output-driver hard block (odslice/layout/drivers.py): same datasheet() call as a cell."""

    def __init__(self, name):
        self.name = name

    def build(self):
        from .layout import drivers
        return drivers.build(self.name)

    def datasheet(self):
        """One-page Markdown datasheet (views/datasheets/NAME.md) from the CDL, the block and reports/drivers.md."""
        from .char import driverbench
        return driverbench.write_datasheet(self.name).read_text()

    def __repr__(self):
        return f'DriverBlock({self.name!r})'


class Library:
    def __init__(self, name='odslice'):
        if name != 'odslice':
            from .errors import OdsliceError
            raise OdsliceError(f"unknown library '{name}': this package holds the library 'odslice'")
        self.name = name

    @property
    def cells(self):
        return list(CELLS)

    def cell(self, name):
        from .layout import drivers
        if name in drivers.NAMES:
            return DriverBlock(name)
        return Cell(name)
