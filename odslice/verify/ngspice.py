"""One ngspice runner for every bench (characterization, function check, crowbar, drivers, sweep): a deck
rendered from a jinja2 template in char/benches, run in batch mode in its own folder with the kit's OSDI models,
one thread per run, killed with its process group on Ctrl-C. No wall-clock limit: a run ends by ngspice's own
iteration and step limits (a transient whose step falls below its minimum aborts), under the CPU-time hang guard of
odslice/toolrun.py. Output is kept only when the run finished, so a resumed run (ODSLICE_REUSE=1) never reuses a
partial one."""
import os
import shutil
from pathlib import Path

import jinja2

from .. import toolrun
from ..errors import OdsliceError
from ..paths import BENCHES
from ..tech import kit_file, tool_env
from ..tech.kit import DIODES, MOS_HV, MOS_LV, OSDI_PSP, OSDI_R3

DONE = '* odslice: run complete'  # last line of a finished run's .out


def kit_models():
    """The kit's HV MOS corner library (cornerMOShv.lib)."""
    return kit_file(MOS_HV)


def kit_diodes():
    """The kit's diode models (diodes.lib: dantenna, dpantenna as subcircuits)."""
    return kit_file(DIODES)


def kit_models_lv():
    """The kit's thin-oxide MOS corner library (cornerMOSlv.lib), same section names as the HV one."""
    return kit_file(MOS_LV)


def kit_osdi():
    return kit_file(OSDI_PSP)


def _env():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(BENCHES)), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def render(template, **kw):
    """A bench deck from char/benches/TEMPLATE."""
    return _env().get_template(template).render(**kw)


REUSE_ENV = 'ODSLICE_REUSE'  # =1: reuse a run whose deck is unchanged (resume an interrupted characterization)


def run(deck, workdir, name='bench', reuse=False):
    """Run one deck in batch mode in workdir; returns (stdout, ran). ran is False when reuse is allowed (the
    characterization benches, whose every result is in stdout), ODSLICE_REUSE=1 and workdir holds this deck's
    finished run (a run that did not finish is never reused)."""
    workdir = Path(workdir)
    sp, out = workdir / f'{name}.sp', workdir / f'{name}.out'
    if reuse and os.environ.get(REUSE_ENV) == '1' and out.is_file() and sp.is_file() and sp.read_text() == deck:
        text = out.read_text()
        if text.endswith(DONE + '\n'):
            return text[:-len(DONE) - 1], False
    if not shutil.which('ngspice'):
        raise OdsliceError('ngspice not found on PATH: install ngspice (>= 42, with OSDI support)')
    workdir.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    # num_threads=1: ngspice's OpenMP device loop spin-waits; with one ngspice per core (our pool) the extra
    # threads oversubscribe the machine and a 5 s bench took over 8 minutes (measured, 8 runs on 8 cores)
    r3 = kit_file(OSDI_R3)  # the kit's poly resistor model (rppd, rhigh), driver benches
    (workdir / '.spiceinit').write_text(f"set num_threads=1\nosdi '{kit_osdi()}'\nosdi '{r3}'\n")
    sp.write_text(deck)
    # ngspice links libgomp: with the default (active) wait policy two runs side by side slowed each other ~10x
    # (measured 1.7 s alone -> 12-20 s in pairs); one thread and passive waiting keep each run at its own pace
    env = dict(tool_env(), OMP_NUM_THREADS='1', OMP_WAIT_POLICY='passive')
    # stopped with its worker's process group on Ctrl-C (odslice/toolrun.py); never a session of its own
    proc = toolrun.run(['ngspice', '-b', sp.name], 'ngspice', cwd=workdir, env=env, label=str(sp))
    stdout, stderr = proc.stdout, proc.stderr
    (workdir / f'{name}.log').write_text(stdout + stderr)
    if proc.returncode != 0:
        raise OdsliceError(f'ngspice failed (exit {proc.returncode}) on {sp}; see {name}.log there')
    tmp = out.with_name(out.name + '.tmp')
    tmp.write_text(stdout + DONE + '\n')
    tmp.replace(out)
    return stdout, True


def run_ngspice(deck, workdir, name='bench'):
    """Run one deck; return its stdout."""
    return run(deck, workdir, name)[0]


def records(stdout, tag, workdir):
    """{index: [floats]} from the bench's 'TAG index v1 v2 ...' echo lines."""
    rows = {}
    for line in stdout.splitlines():
        tok = line.split()
        if tok and tok[0] == tag:
            try:
                rows[int(tok[1])] = [float(x) for x in tok[2:]]
            except ValueError:
                raise OdsliceError(f'unreadable {tag} line "{line}" in {workdir}/bench.log') from None
    return rows
