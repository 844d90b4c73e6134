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
