"""One ngspice runner for every bench (characterization, function check, crowbar, drivers, sweep): a deck
rendered from a jinja2 template in char/benches, run in batch mode in its own folder with the kit's OSDI models,
one thread per run, killed with its process group on Ctrl-C. No wall-clock limit: a run ends by ngspice's own
iteration and step limits (a transient whose step falls below its minimum aborts), under the CPU-time hang guard of
odslice/toolrun.py. Output is kept only when the run finished, so a resumed run (ODSLICE_REUSE=1) never reuses a
partial one."""
import os
import re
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


def run_wrdata(deck, workdir, data, name='bench'):
    """Run one deck that writes the file DATA (wrdata) in workdir; returns its path. ngspice exits 0 without writing
    it when the analysis fails, so the file an earlier run left is removed first and a missing one is an error, never
    the earlier run's result read as this one's."""
    path = Path(workdir) / data
    path.unlink(missing_ok=True)
    run_ngspice(deck, workdir, name)
    if not path.is_file():
        raise OdsliceError(f'ngspice wrote no {data} in {workdir} (its analysis failed); see {name}.log there')
    return path


def records(stdout, tag, workdir):
    """{index: [floats]} from the bench's 'TAG index v1 v2 ...' echo lines. The bench echoes each index once: an
    index printed twice is an error, never one of the two."""
    rows = {}
    for line in stdout.splitlines():
        tok = line.split()
        if tok and tok[0] == tag:
            try:
                k, vals = int(tok[1]), [float(x) for x in tok[2:]]
            except (ValueError, IndexError):
                raise OdsliceError(f'unreadable {tag} line "{line}" in {workdir}/bench.log') from None
            if k in rows:
                raise OdsliceError(f'{tag} {k} printed twice in the ngspice output in {workdir}: one result per index')
            rows[k] = vals
    return rows


def echo(stdout, tag, workdir):
    """[floats] of the bench's one 'TAG v1 v2 ...' echo line; none, several or an unreadable one is an error."""
    lines = [line for line in stdout.splitlines() if line.split()[:1] == [tag]]
    if len(lines) != 1:
        raise OdsliceError(f'{len(lines)} {tag} lines in the ngspice output in {workdir} (the bench prints one)')
    try:
        return [float(x) for x in lines[0].split()[1:]]
    except ValueError:
        raise OdsliceError(f'unreadable {tag} line "{lines[0]}" in the ngspice output in {workdir}') from None


def meas(stdout, workdir):
    """{name: value} of ngspice's measurement lines ('name = value ...'; a failed one prints none). The bench
    measures each name once: a name printed twice is an error, never one of the two."""
    out = {}
    for m in re.finditer(r'^(\w+)\s*=\s*([-+0-9.eE]+)', stdout, re.M):
        if m.group(1) in out:
            raise OdsliceError(f'measurement {m.group(1)} printed twice in the ngspice output in {workdir}')
        out[m.group(1)] = float(m.group(2))
    return out
