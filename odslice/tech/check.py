"""`odslice tech check`: our tech-file rule values against the kit's own rule JSON, by rule name."""
import json

from ..errors import OdsliceError
from .kit import RULE_JSON as KIT_JSON, kit_file
from .rowtemplate import TECH_FILE, load_tech, template


def kit_rules():
    """{kit key: value} from the PCell and DRC-deck JSON; where both have a rule, the stricter reading
    is kept per kind later, so both values are returned as a tuple."""
    out = {}
    for rel in KIT_JSON:
        try:
            rules = json.loads(kit_file(rel).read_text())['drc_rules']
        except (ValueError, KeyError) as e:
            raise OdsliceError(f'cannot read drc_rules from the kit file {rel}: {e}') from None
        for k, v in rules.items():
            if isinstance(v, (int, float)):
                out.setdefault(k, []).append(float(v))
    return out


def compare(tech):
    """Rows (rule, kit value, ours, kind, ok, why) for every rule in the tech file's RULES."""
    kit = kit_rules()
    rows = []
    for name, (ours, kind) in tech.RULES.items():
        key = name.replace('.', '_')
        if key not in kit:
            rows.append((name, None, ours, kind, False, 'the kit has no rule of this name'))
            continue
        vals = kit[key]
        ref = max(vals) if kind == 'min' else min(vals)
        if kind == 'min':
            ok, why = ours >= ref - 1e-9, f'less than the kit minimum {ref}'
        elif kind == 'max':
            ok, why = ours <= ref + 1e-9, f'more than the kit maximum {ref}'
        else:
            ok, why = all(abs(ours - v) < 1e-9 for v in vals), f'differs from the kit value {ref}'
        rows.append((name, ref, ours, kind, ok, '' if ok else why))
    return rows


def main(tech_path=None):
    tech = load_tech(tech_path or TECH_FILE)
    rows = compare(tech)
    print(f"{'rule':8s} {'kit':>8s} {'ours':>8s} {'kind':6s} ok")
    for name, kit, ours, kind, ok, why in rows:
        kit_s = f'{kit:g}' if kit is not None else '-'
        print(f'{name:8s} {kit_s:>8s} {ours:>8g} {kind:6s} {"ok" if ok else "NO: " + why}')
    for name, (ours, kind) in getattr(tech, 'MANUAL_RULES', {}).items():
        print(f'{name:8s} {"manual":>8s} {ours:>8g} {kind:6s} rule manual only (not in the kit JSON)')
    bad = [r for r in rows if not r[4]]
    if tech_path is None:
        t = template()
        print(f"pad pitch {t['pad_pitch']} um (kit IO LEF) = {t['sites_per_pad']} sites of {t['site_width']} um; "
              f"row height {t['row_height']} um; tap pitch {t['tap_pitch']} um")
    if bad:
        print('tech check FAILED: ' + '; '.join(f'{r[0]} ({r[5]})' for r in bad))
        return 1
    print(f'tech check passed: {len(rows)} rules at least as strict as the kit')
    return 0
