"""The routed DEF merged with our cells' GDS (KLayout), a damaged copy for the LVS test, and a picture."""
from pathlib import Path

from ..errors import OdsliceError
from ..library import catalog
from ..paths import GDS as GDS_DIR, LEF as CELL_LEF
from ..tech import kit_file, template
from ..tech.kit import KLAYOUT_LYP as KIT_LYP, KLAYOUT_MAP as KIT_MAP, TECH_LEF


# ------------------------------------------------------------------------------------------ DEF -> GDS
# Layers the routed DEF may contribute to the top cell (the kit map's routing, via, pin and label layers)
_TOP_KEEP = {(8, 0), (8, 2), (8, 25), (19, 0), (10, 0), (10, 2), (10, 25), (29, 0), (30, 0), (30, 2), (30, 25),
             (49, 0), (50, 0), (50, 2), (50, 25), (66, 0), (67, 0), (67, 2), (67, 25), (189, 4)}
_POWER_TEXT = {'Metal4': (50, 25)}


def merge_gds(def_path, out_gds, design, cells_gds_dir=GDS_DIR, cell_lef=CELL_LEF):
    """Routed DEF + our cells' GDS -> one GDS (klayout.db; the kit's sg13g2.map read in place). The cell
    abstracts from the LEF are replaced by the GDS of the cells; the top keeps routing, vias, pins and pin
    labels only. The supply nets get a label on their Metal4 strap so LVS names them."""
    import klayout.db as kdb
    opts = kdb.LoadLayoutOptions()
    cfg = opts.lefdef_config
    cfg.map_file = str(kit_file(KIT_MAP))
    lefs = cell_lef if isinstance(cell_lef, (list, tuple)) else [cell_lef]   # the cells' LEF (and block LEFs)
    cfg.lef_files = [str(kit_file(TECH_LEF))] + [str(p) for p in lefs]
    cfg.read_lef_with_def = False
    cfg.produce_net_props = True
    cfg.net_property_name = 'net'
    ly = kdb.Layout()
    ly.read(str(def_path), opts)
    top = ly.cell(design)
    if top is None:
        raise OdsliceError(f'{def_path}: no top cell {design} after reading the DEF')
    masters = []
    for c in ly.each_cell():
        if c.cell_index() != top.cell_index() and not c.name.startswith('VIA'):
            masters.append(c.name)
    # cells named like our macros: drop the LEF abstract, read the real layout
    for name in masters:
        gds = Path(cells_gds_dir) / f'{name}.gds'
        if not gds.is_file():
            raise OdsliceError(f'no GDS for {name}: {gds} missing; run `odslice build --all`')
        ly.cell(name).clear()
    for name in sorted(set(masters)):
        ly.read(str(Path(cells_gds_dir) / f'{name}.gds'))
    # labels for the supply nets, on their Metal4 straps (net names from the DEF's net properties)
    named = {}
    m4 = ly.find_layer(*[int(v) for v in (50, 0)])
    for sh in top.shapes(m4).each():
        net = sh.property('net')
        if net in catalog.SUPPLIES and net not in named and (sh.is_box() or sh.is_path() or sh.is_polygon()):
            named[net] = sh.bbox().center()
    missing = set(catalog.SUPPLIES) - set(named)
    if missing:
        raise OdsliceError(f'{def_path}: no Metal4 strap found for {sorted(missing)}; check the PDN in the flow')
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if (info.layer, info.datatype) not in _TOP_KEEP:
            top.shapes(li).clear()
    txt = ly.layer(*_POWER_TEXT['Metal4'])
    for net, pt in named.items():
        top.shapes(txt).insert(kdb.Text(net, kdb.Trans(pt)))
    # properties are not needed downstream
    for c in ly.each_cell():
        for li in ly.layer_indexes():
            for sh in c.shapes(li).each():
                if sh.has_prop_id():
                    sh.prop_id = 0
    # the top tree only
    out = kdb.Layout()
    out.dbu = ly.dbu
    new_top = out.create_cell(design)
    new_top.copy_tree(top)
    empty = [c.name for c in out.each_cell() if c.cell_index() != new_top.cell_index()
             and not c.name.startswith('VIA') and c.bbox().empty()]
    if empty:
        raise OdsliceError(f'merged GDS has empty cells {empty}: their GDS did not load')
    Path(out_gds).parent.mkdir(parents=True, exist_ok=True)
    out.write(str(out_gds))
    return out_gds


def short_vdd_to_vddio(gds, out_gds, design):
    """A damaged copy for tests: on the first row, a Metal1 + Via1 + Metal2 + Via2 stack from the VDDIO rail
    up to the row's Metal3 VDD stripe (a column in a place where both exist), which shorts VDD to VDDIO."""
    import klayout.db as kdb
    t = template()
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(design)
    L = {n: ly.layer(*v) for n, v in dict(M1=(8, 0), V1=(19, 0), M2=(10, 0), V2=(29, 0), M3=(30, 0)).items()}
    nm = lambda um: int(round(um / ly.dbu))  # noqa: E731
    # the row 0 VDDIO rail (y = core_y0 + h) and VDD stripe (y = core_y0 + vdd_y), at x 1 um (inside the
    # left endcap TAP, which has no Metal2 there)
    y0 = t['row_height']
    rail = y0 + t['row_height']
    vdd = y0 + t['vdd_m3_y']
    x = 1.0
    top.shapes(L['M2']).insert(kdb.Box(nm(x - 0.15), nm(vdd - 0.15), nm(x + 0.15), nm(rail + 0.15)))
    top.shapes(L['V1']).insert(kdb.Box(nm(x - 0.095), nm(rail - 0.095), nm(x + 0.095), nm(rail + 0.095)))
    top.shapes(L['V2']).insert(kdb.Box(nm(x - 0.095), nm(vdd - 0.095), nm(x + 0.095), nm(vdd + 0.095)))
    Path(out_gds).parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out_gds))
    return out_gds


def break_vdd_stripe(gds, out_gds, design):
    """A damaged copy for tests: one level shifter cut off the VDD supply. The Metal3 VDD stripe is broken on both
    sides of a level-shifter instance that no Metal4 strap reaches (no Via3 over its span): the top cell's pdngen
    stripe is cut there, and that instance's own Metal3 track is shortened 0.2 um at both ends (a copy of its cell
    for this instance only). Returns (path, instance x0..x1 um)."""
    import klayout.db as kdb
    t = template()
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(design)
    m3, v3 = ly.layer(30, 0), ly.layer(49, 0)
    nm = lambda um: int(round(um / ly.dbu))  # noqa: E731
    via3 = kdb.Region(top.begin_shapes_rec(v3))
    gap, half = nm(0.2), nm(t['vdd_m3_width'] / 2 + 0.05)
    for inst in top.each_inst():
        name = inst.cell.name
        if not name.startswith('LSUP_'):
            continue
        box = inst.cell.bbox_per_layer(ly.layer(189, 4)).transformed(inst.trans)  # prBoundary, not the rails
        flipped = inst.trans.is_mirror()
        vy = box.top - nm(t['vdd_m3_y']) if flipped else box.bottom + nm(t['vdd_m3_y'])
        span = kdb.Box(box.left - gap, vy - half, box.right + gap, vy + half)
        if not (via3 & kdb.Region(span)).is_empty():
            continue
        # the instance's own track, shortened at both ends (a private copy of its cell)
        copy = ly.cell(ly.add_cell(f'{name}_vdd_cut'))
        copy.copy_shapes(inst.cell)
        w = inst.cell.bbox_per_layer(ly.layer(189, 4)).right
        own = kdb.Region(copy.shapes(m3)) - kdb.Region(kdb.Box(-gap, -nm(10), gap, nm(10))) - \
            kdb.Region(kdb.Box(w - gap, -nm(10), w + gap, nm(10)))
        copy.shapes(m3).clear()
        copy.shapes(m3).insert(own)
        inst.cell_index = copy.cell_index()
        # the top cell's stripe cut at both ends of the instance
        cuts = kdb.Region(kdb.Box(box.left - gap, vy - half, box.left + gap, vy + half)) + \
            kdb.Region(kdb.Box(box.right - gap, vy - half, box.right + gap, vy + half))
        stripe = kdb.Region(top.shapes(m3)) - cuts
        top.shapes(m3).clear()
        top.shapes(m3).insert(stripe)
        Path(out_gds).parent.mkdir(parents=True, exist_ok=True)
        ly.write(str(out_gds))
        return out_gds, (box.left * ly.dbu, box.right * ly.dbu)
    raise OdsliceError(f'{gds}: no level shifter away from the Metal4 VDD straps to cut off')


# ------------------------------------------------------------------------------------------ picture
def write_png(gds, design, png, width_px=1600):
    import klayout.db as kdb
    import klayout.lay as klay
    view = klay.LayoutView()
    view.load_layout(str(gds), False)
    view.load_layer_props(str(kit_file(KIT_LYP)))
    view.max_hier()
    view.zoom_fit()
    ly = view.cellview(0).layout()
    box = ly.cell(design).dbbox()
    h = max(200, int(width_px * box.height() / max(box.width(), 1e-9)))
    view.save_image(str(png), width_px, h)
    return png
