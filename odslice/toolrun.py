"""Every external tool run of the package (ngspice, the kit's DRC and LVS runners, Magic, netgen, lclayout,
OpenROAD, ORFS, OpenSTA, yosys, klayout's PCell run, the tool probe) goes through run() here.

No wall-clock limit: how long a run takes depends on the machine and its load, so a limit in seconds would make a
result or a verdict depend on them (CI went red when one nice-19 ngspice run on two busy cores passed 900 s). A
tool ends by its own iteration and step limits. What stays is a last-resort hang guard per tool: the CPU time of
each of its processes (the kernel's CPU-time limit, set by `prlimit --cpu` before the tool starts and inherited by
its children), which a loaded machine does not stretch. Each guard sits at least 10x above the worst CPU time
measured for that tool (in GUARDS, beside it); when one fires the run ends with an error that names the guard,
never with a result.

Each finished run appends its own CPU time (the child and every descendant it waited for, from wait4) to
BUILD/logs/tool_cpu.tsv, which is where the measured worst cases come from."""
import os
import shutil
import signal
import subprocess
import tempfile
from pathlib import Path

from .errors import OdsliceError
from .parallel import in_worker
from .paths import LOGS

# tool: (guard, CPU-s per process; measured worst case, CPU-s of one whole run; where). Measured Dec 2026 from
# BUILD/logs/tool_cpu.tsv over `pytest tests` on 6 cores, `odslice char` of two corners beside a CPU-bound
# competitor, and `.ci/run` on 2 cores (the DRC batch: fewer, larger kit runs on 2 cores). A run's CPU time counts
# all its processes, so it bounds the CPU of each; every guard is at least 10x the worst case.
GUARDS = {
    'ngspice':  (1200, 59.4, 'DFFR_X1 clock-to-Q bench, tt_27'),
    'kit-drc':  (3600, 87.2, 'kit run_drc.py on a batch of context rows (6 batches)'),
    'kit-lvs':  (600, 7.4, 'kit run_lvs.py --run_mode=deep on the demo block'),
    'magic':    (120, 0.51, 'Magic RC extraction of CMLDRV'),
    'netgen':   (60, 0.04, 'netgen LVS of LSUP_X4'),
    'lclayout': (1200, 60.6, 'DFFR_X1 (CI, 2 cores)'),
    'openroad': (1800, 16.4, 'place and route of the demo block (4 threads)'),
    'orfs':     (1800, 52.0, 'make gds of gate_row (make and every tool it starts)'),
    'sta':      (300, 0.37, 'OpenSTA on the demo block'),
    'yosys':    (600, 0.24, 'synthesis of a test RTL design'),
    'klayout':  (300, 3.3, 'the kit rppd PCell run for the driver blocks'),
    'probe':    (10, 0.01, 'setarch -R true (0.00 measured)'),
}
GUARD_ENV = 'ODSLICE_GUARD_'  # ODSLICE_GUARD_<TOOL>=N sets one guard (the tests plant a small one)


class HangGuard(OdsliceError):
    """A tool process used more CPU time than its hang guard allows."""


def guard_s(tool):
    """The CPU-seconds guard of a tool (GUARDS, or ODSLICE_GUARD_<TOOL>)."""
    if tool not in GUARDS:
        raise OdsliceError(f'no hang guard for tool {tool!r}; add it to odslice.toolrun.GUARDS')
    env = os.environ.get(GUARD_ENV + tool.upper().replace('-', '_'))
    if env:
        try:
            n = int(env)
        except ValueError:
            n = 0
        if n < 1:
            raise OdsliceError(f'{GUARD_ENV}{tool.upper()}={env}: give a whole number of CPU seconds >= 1')
        return n
    return GUARDS[tool][0]


def _prlimit(seconds):
    exe = shutil.which('prlimit')
    if not exe:
        raise OdsliceError('prlimit not found on PATH: install util-linux (apt-get install util-linux)')
    return [exe, f'--cpu={seconds}:{seconds + 5}', '--']  # SIGXCPU at the soft limit, SIGKILL at the hard one


def run(cmd, tool, *, cwd=None, env=None, input=None, label=''):
    """Run cmd (a list) to its end under the tool's CPU hang guard; returns a CompletedProcess with text stdout
    and stderr. Raises HangGuard when the guard may have stopped it, OdsliceError when the tool cannot start.

    Stopping: in a pool worker the tool stays in the worker's process group, which the parent kills as one on
    Ctrl-C (tool, its children and the worker; a worker never gets to run cleanup code). Elsewhere the tool leads
    a process group of its own, killed as one on Ctrl-C (or any exception here). Neither starts a new session:
    that would be a new scheduler autogroup, with an equal CPU share whatever the caller's nice value."""
    limit = guard_s(tool)
    if not shutil.which(str(cmd[0])):  # prlimit would start and fail instead: say which tool is missing
        raise OdsliceError(f'{cmd[0]} not found on PATH ({tool}); install it or put it on PATH')
    own_group = not in_worker()
    full = _prlimit(limit) + [str(c) for c in cmd]
    with tempfile.TemporaryFile('w+') as out, tempfile.TemporaryFile('w+') as err:
        try:
            proc = subprocess.Popen(full, cwd=cwd, env=env, stdout=out, stderr=err, text=True,
                                    process_group=0 if own_group else None,
                                    stdin=subprocess.PIPE if input is not None else subprocess.DEVNULL)
        except OSError as e:
            raise OdsliceError(f'{tool}: cannot start {cmd[0]}: {e}') from None
        try:
            if input is not None:
                try:
                    proc.stdin.write(input)
                    proc.stdin.close()
                except BrokenPipeError:
                    pass
            _, status, usage = os.wait4(proc.pid, 0)
        except BaseException:  # Ctrl-C or the pool shutting down: no orphaned tool
            _kill(proc, own_group)
            raise
        proc.returncode = os.waitstatus_to_exitcode(status)
        cpu = usage.ru_utime + usage.ru_stime
        out.seek(0)
        err.seek(0)
        res = subprocess.CompletedProcess(cmd, proc.returncode, out.read(), err.read())
    _record(tool, cpu, label or Path(str(cmd[0])).name, res.returncode)
    if res.returncode == -signal.SIGXCPU or (res.returncode != 0 and cpu >= limit):
        raise HangGuard(f'{tool} hang guard: a process passed {limit} CPU-s (guard {tool} in odslice/toolrun.py, '
                        f'10x its measured worst case) on {label or cmd[0]}; the tool loops or the input is far '
                        f'larger than any measured')
    return res


def _kill(proc, group=True):
    """Kill a child (with its process group when it leads one; best effort) and reap it."""
    try:
        if group:
            os.killpg(proc.pid, signal.SIGKILL)
        else:
            proc.kill()
    except (ProcessLookupError, PermissionError):
        pass
    try:
        proc.wait()
    except ChildProcessError:
        pass


def _record(tool, cpu, label, rc):
    try:
        LOGS.mkdir(parents=True, exist_ok=True)
        with open(LOGS / 'tool_cpu.tsv', 'a') as fh:  # one short line per write: O_APPEND keeps lines whole
            fh.write(f'{tool}\t{cpu:.2f}\t{rc}\t{label}\n')
    except OSError:
        pass


def worst_cases(path=None):
    """{tool: (max CPU-s, label)} from a tool_cpu.tsv (the measured worst cases behind GUARDS)."""
    worst = {}
    for line in Path(path or LOGS / 'tool_cpu.tsv').read_text().splitlines():
        tool, cpu, _, label = line.split('\t', 3)
        if tool not in worst or float(cpu) > worst[tool][0]:
            worst[tool] = (float(cpu), label)
    return worst
