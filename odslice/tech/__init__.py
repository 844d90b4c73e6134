"""tech: the tech file, the kit's paths and the template arithmetic (pad pitch, site, rows, tap pitch)."""
from .kit import kit_file, kit_root, runner_python, tool_env
from .rowtemplate import PDN_STRAPS, SITE_NAME, TECH_FILE, load_tech, pad_pitch, template, vdd_stripe_offsets

__all__ = ['PDN_STRAPS', 'SITE_NAME', 'TECH_FILE', 'kit_file', 'kit_root', 'load_tech', 'pad_pitch', 'runner_python',
           'template', 'tool_env', 'vdd_stripe_offsets']
