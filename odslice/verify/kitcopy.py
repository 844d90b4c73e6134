"""The no-copy rule: our cells' Activ, GatPoly and Metal1 XOR against every kit standard cell and IO (sub-)cell."""
import klayout.db as kdb

from ..tech import kit_file
from ..tech.kit import IO_GDS, STDCELL_GDS
from ..tech.layers import LAYERS

XOR_LAYERS = ('Activ', 'GatPoly', 'Metal1')


def _signature(ly, cell):
    """Activ, GatPoly, Metal1 of a cell, flattened and moved so the bounding box starts at 0,0."""
    regs = [kdb.Region(cell.begin_shapes_rec(ly.layer(*LAYERS[n]))).merged() for n in XOR_LAYERS]
    box = kdb.Box()
    for r in regs:
        box += r.bbox()
    shift = kdb.Trans(-box.left, -box.bottom)
    return [r.transformed(shift) for r in regs]


def kit_copies(our_gds_paths, kit_gds=None):
    """Pairs (our cell, kit cell) whose Activ, GatPoly and Metal1 XOR to nothing (a copied kit cell). kit_gds: one
    GDS or a list; default the kit's standard cells and IO cells (whose sub-cells include sg13g2_LevelUp)."""
    kit_sigs = {}
    for path in ([kit_gds] if isinstance(kit_gds, (str, bytes)) or hasattr(kit_gds, 'read_bytes') else kit_gds) \
            or [kit_file(STDCELL_GDS), kit_file(IO_GDS)]:
        kit = kdb.Layout()
        kit.read(str(path))
        kit_sigs.update({c.name: _signature(kit, c) for c in kit.each_cell() if not c.is_empty()})
    pairs = []
    for p in our_gds_paths:
        ly = kdb.Layout()
        ly.read(str(p))
        for cell in ly.top_cells():
            sig = _signature(ly, cell)
            for kname, ksig in kit_sigs.items():
                if any(a.bbox() != b.bbox() for a, b in zip(sig, ksig)):
                    continue
                if all((a ^ b).is_empty() for a, b in zip(sig, ksig)):
                    pairs.append((cell.name, kname))
    return pairs
