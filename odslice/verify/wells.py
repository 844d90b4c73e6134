"""Our own NW.b1 check (NWell regions of different nets at least 1.80 um apart), because the kit deck's is silent
on the level shifters (measured on branch ls): the deck checks NW.b1 on NWell *nets*, but its connectivity joins
Cont to nactiv/pactiv, which include the Activ under every gate, so source and drain are one net and VDD, VSS and
VDDIO merge through the transistors of any cell; damaged level shifters with 0.7 and 1.2 um between the VDD island
and a VDDIO NWell passed the kit DRC, while two device-less NWells 1.0 apart (deck_probe below) do fail it.

The check is geometric: an island is an NWell polygon that holds thin-oxide P+ Activ (Activ and pSD outside
ThickGateOx: the level shifters' core-side PFET on VDD); every other NWell is on VDDIO. Each island / other pair
closer than NW.b1 (euclidean) is one item. Cheap (no kit run): verify.cells adds it to every DRC row."""
from pathlib import Path

import klayout.db as kdb

from ..tech.layers import DBU, LAYERS, RULES, nm, write_gds

RULE = 'NW.b1(odslice)'


def _region(ly, cell, name):
    return kdb.Region(cell.begin_shapes_rec(ly.layer(*LAYERS[name]))).merged()


def nw_b1(gds, top):
    """Number of (VDD island, other NWell) pairs closer than NW.b1 in cell TOP of GDS."""
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(top)
    nwell, tgo = _region(ly, c, 'NWell'), _region(ly, c, 'ThickGateOx')
    thin_p = (_region(ly, c, 'Activ') & _region(ly, c, 'pSD')) - tgo
    if thin_p.is_empty():
        return 0
    islands = nwell.interacting(thin_p)
    return islands.separation_check(nwell - islands, nm(RULES['NW.b1'])).count()  # NW.b1 1.80


def deck_probe(out_dir):
    """The GDS that shows the kit's NW.b1 working where it can see two nets: two 3 x 3 um NWells 1.0 um apart,
    each with its own tie, Metal1 and label, no devices. Returns (gds, top) for the kit DRC."""
    ly = kdb.Layout()
    ly.dbu = DBU
    top = ly.create_cell('NWB1')
    for x, net in ((0.0, 'N1'), (4.0, 'N2')):
        for name, box in (('NWell', (x, 0, x + 3, 3)), ('Activ', (x + 1, 1, x + 2, 2)),
                          ('Cont', (x + 1.42, 1.42, x + 1.58, 1.58)), ('Metal1', (x + 1.3, 1.3, x + 1.7, 1.7))):
            top.shapes(ly.layer(*LAYERS[name])).insert(kdb.Box(*[nm(v) for v in box]))
        top.shapes(ly.layer(*LAYERS['Metal1.text'])).insert(kdb.Text(net, kdb.Trans(nm(x + 1.5), nm(1.5))))
    return write_gds(ly, Path(out_dir) / 'NWB1.gds'), 'NWB1'
