"""The odslice 3.3 V template: numbers from the tech file, the pad pitch from the kit's IO LEF, and the
arithmetic that ties them together (sites per pad pitch, tracks, well edges, tap spacing)."""
import importlib.util
import re
from fractions import Fraction
from functools import lru_cache
from pathlib import Path

from ..errors import OdsliceError
from .kit import IO_LEF, kit_file

TECH_FILE = Path(__file__).resolve().parent / 'sg13g2_tech.py'
SITE_NAME = 'odslice_hvSite'
# The strip's power grid (the block flow and the ORFS platform): vertical Metal4 straps, one VSS, VDDIO, VDD
# triple per set, joining the rows' VSS / VDDIO rails (Metal1) and VDD stripes (Metal3).
PDN_STRAPS = dict(layer='Metal4', width=0.80, spacing=1.00, pitch=40.0, offset=9.0)


def load_tech(path=TECH_FILE):
    """Import a tech file (ours, or a copy under test) as a module."""
    path = Path(path)
    try:
        spec = importlib.util.spec_from_file_location(f'odslice_tech_{abs(hash(str(path)))}', path)
        mod = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(mod)
    except KeyError as e:
        raise OdsliceError(f'tech file {path} uses the rule {e} but does not define it; add it to RULES '
                           'or restore odslice/tech/sg13g2_tech.py') from None
    except (OSError, SyntaxError, NameError, ImportError, AttributeError, TypeError, ValueError) as e:
        raise OdsliceError(f'cannot read the tech file {path}: {type(e).__name__}: {e}; '
                           'fix the file or restore odslice/tech/sg13g2_tech.py') from None
    for need in ('RULES', 'LAYERS', 'TEMPLATE'):
        if not hasattr(mod, need):
            raise OdsliceError(f'tech file {path} has no {need} table; restore odslice/tech/sg13g2_tech.py')
    return mod


def pad_pitch(lef=None):
    """Width of the sg13g2_io pad cells (um), read from the kit LEF: every 180 um tall pad MACRO's SIZE."""
    text = Path(lef or kit_file(IO_LEF)).read_text()
    widths = set()
    for m in re.finditer(r'MACRO\s+(\S+)(.*?)END\s+\1', text, re.S):
        size = re.search(r'SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)', m.group(2))
        if size and 'Pad' in m.group(1) and 'Corner' not in m.group(1):
            widths.add(Fraction(size.group(1)))
    if len(widths) != 1:
        raise OdsliceError(f'expected one pad width in {lef or IO_LEF}, found {sorted(map(float, widths))}')
    return float(widths.pop())


@lru_cache(maxsize=None)
def template():
    """All template numbers (um) as one dict: the tech file's TEMPLATE plus what follows from it and the kit."""
    tech = load_tech()
    t = dict(tech.TEMPLATE)
    rule = lambda name: tech.RULES[name][0]  # noqa: E731
    t['pad_pitch'] = pad_pitch()
    sites = Fraction(str(t['pad_pitch'])) / Fraction(str(t['site_width']))
    if sites.denominator != 1:
        raise OdsliceError(f"SITE width {t['site_width']} does not divide the pad pitch {t['pad_pitch']}")
    t['sites_per_pad'] = int(sites)
    t['channel_y'] = [round(t['m1_offset'] + t['m1_pitch'] * k, 3) for k in range(28)
                      if t['nmos_y0'] + t['wn_x1'] + 0.22 <= t['m1_offset'] + t['m1_pitch'] * k
                      <= t['pmos_y1'] - t['wp_x1'] - 0.22][:t['channel_tracks']]
    t['nmos_y1'] = round(t['nmos_y0'] + t['wn_x1'], 3)
    t['pmos_y0'] = round(t['pmos_y1'] - t['wp_x1'], 3)
    t['nwell_top'] = t['row_height']  # mid VDDIO rail
    # Tap spacing (LU.a, LU.b): every diffusion must lie within 20 um of a tie. A TAP cell's ties span
    # tap_tie_x0..tap_tie_x1 inside the cell; a logic diffusion at distance d from the nearer TAP edge is
    # d + tap_tie_margin from a tie. With TAP cells every tap_pitch (left edge to left edge), the farthest
    # diffusion sits halfway: (tap_pitch - tap_width)/2 + tap_tie_margin <= LU.
    lu = min(rule('LU.a'), rule('LU.b'))
    t['lu_max'] = lu
    max_pitch = 2 * (lu - t['tap_tie_margin']) + t['tap_width']
    # round down to whole sites and leave one gate pitch of margin for the diffusion edge inside a cell
    t['tap_pitch_max'] = round(max_pitch, 3)
    t['tap_pitch'] = float(int((max_pitch - t['gate_pitch']) / t['site_width']) * Fraction(str(t['site_width'])))
    t['tap_distance'] = round(t['tap_pitch'] / 2, 3)  # OpenROAD tapcell -distance (rows alternate)
    return t


def vdd_stripe_offsets(rows=None):
    """Centre lines (um from the core bottom) of the Metal3 VDD stripes pdngen draws at a pitch of two rows: row 0
    is R0 (VDD at vdd_m3_y), row 1 is MX (row height - vdd_m3_y above its bottom). rows: keep only the offsets
    inside a core of that many rows."""
    t = template()
    h = t['row_height']
    offs = [t['vdd_m3_y'], round(h + (h - t['vdd_m3_y']), 3)]
    return [o for o in offs if rows is None or o < rows * h]
