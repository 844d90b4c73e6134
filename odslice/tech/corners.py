"""Operating corners: the kit's model section, the supplies (VDDIO, core VDD) and the temperature."""
from ..errors import OdsliceError

# name: model section, VDDIO (V), VDD core (V), temperature (C); informative corners are not signed off
CORNERS = {
    'tt_27': dict(section='mos_tt', vddio=3.3, vdd=1.2, temp=27, informative=False),
    'ss_125': dict(section='mos_ss', vddio=3.0, vdd=1.08, temp=125, informative=False),
    'ff_m40': dict(section='mos_ff', vddio=3.6, vdd=1.32, temp=-40, informative=False),
    'ss_150': dict(section='mos_ss', vddio=3.0, vdd=1.08, temp=150, informative=True),
}


def corner(name):
    if name not in CORNERS:
        raise OdsliceError(f"unknown corner '{name}': use one of {', '.join(CORNERS)}")
    return dict(CORNERS[name], name=name)


# Level shifters (issue 14): the corners where cross-coupled shifters fail, beside the four above: the skewed
# process sections (mos_sf: slow NFET pull-downs against fast PFETs; mos_fs) and the supply skews VDD 1.08 V with
# VDDIO 3.6 V (weakest pull-down gate drive against the strongest latch) and VDD 1.32 V with VDDIO 3.0 V.
# Used by char.levelshift (reports/levelshifters.md) only; Liberty is written at the four corners above.
LS_SUPPLY_SKEWS = ((1.08, 3.6), (1.32, 3.0))
_LS_PROCESS = {
    'sf_27': dict(section='mos_sf', vddio=3.3, vdd=1.2, temp=27, informative=True),
    'fs_27': dict(section='mos_fs', vddio=3.3, vdd=1.2, temp=27, informative=True),
    'sf_125': dict(section='mos_sf', vddio=3.0, vdd=1.08, temp=125, informative=True),
    'fs_m40': dict(section='mos_fs', vddio=3.6, vdd=1.32, temp=-40, informative=True),
}
_LS_SKEWED = ('tt_27', 'ss_125', 'ff_m40', 'sf_125', 'fs_m40')


def skew_name(base, vdd, vddio):
    return f'{base}_v{vdd:g}_io{vddio:g}'


def ls_corners():
    """{name: corner dict} of the level-shifter report, in report order: the four library corners, the skewed
    process sections, then the supply skews at tt_27, ss_125, ff_m40, sf_125 and fs_m40."""
    out = {n: dict(c, name=n) for n, c in CORNERS.items()}
    out.update({n: dict(c, name=n) for n, c in _LS_PROCESS.items()})
    for base in _LS_SKEWED:
        for vdd, vddio in LS_SUPPLY_SKEWS:
            n = skew_name(base, vdd, vddio)
            out[n] = dict(out[base], vdd=vdd, vddio=vddio, name=n, informative=True)
    return out
