"""The tech file's layer map and rule values by kit name, the database unit, and the GDS writer every drawing uses."""
from pathlib import Path

import klayout.db as kdb

from .rowtemplate import load_tech

DBU = 0.001  # um per database unit

_tech = load_tech()
RULES = {k: v[0] for k, v in {**_tech.RULES, **getattr(_tech, 'MANUAL_RULES', {})}.items()}  # rule name -> um
LAYERS = _tech.LAYERS  # kit layer name -> (layer, datatype)


def nm(um):
    """um -> database units."""
    return int(round(um / DBU))


def write_gds(ly, path):
    """GDS without timestamps: the same layout gives the same bytes (the verification cache keys on them)."""
    opt = kdb.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + '.tmp')
    ly.write(str(tmp), opt)
    tmp.replace(path)
    return path
