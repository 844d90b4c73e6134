"""One process pool for every stage (layout, verification, extraction, simulation): sized from the CPUs this
process may use (the affinity mask, not os.cpu_count()), with 'k of n, elapsed' progress and a clean stop on
Ctrl-C (queued work cancelled, running children killed with their process groups)."""
import concurrent.futures as cf
import os
import signal
import time

from .errors import OdsliceError


def cpus():
    """CPUs this process may run on (taskset / cgroup affinity)."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:  # not Linux
        return os.cpu_count() or 1


def jobs(n=0):
    """Worker count: n when given (>= 1), else one per usable CPU; a negative n is a usage error."""
    if n is None or n == 0:
        return cpus()
    if not isinstance(n, int) or n < 0:
        raise OdsliceError(f'--jobs {n}: give a positive number of parallel processes (0 or none: one per CPU, '
                           f'{cpus()} here)')
    return n


def _kill_children():
    """Kill the process groups of our children's subprocesses (ngspice, klayout, magic) on Ctrl-C."""
    try:
        import multiprocessing
        for p in multiprocessing.active_children():
            try:
                os.killpg(p.pid, signal.SIGKILL)
            except (ProcessLookupError, PermissionError):
                pass
            p.kill()
    except Exception:  # noqa: BLE001 - best effort while stopping
        pass


_IN_WORKER = False


def in_worker():
    """True in a pool worker: a process group leader whose group (it and every tool it runs) the parent kills on
    Ctrl-C."""
    return _IN_WORKER


def _worker_init():
    global _IN_WORKER
    _IN_WORKER = True
    os.setpgrp()  # each worker leads a process group, so its subprocesses can be killed with it
    signal.signal(signal.SIGINT, signal.SIG_IGN)  # the parent decides how to stop
    signal.pthread_sigmask(signal.SIG_UNBLOCK, {signal.SIGINT})  # forked while run() blocked it: undo


def say(msg):
    print(msg, flush=True)


def run(fn, items, n_jobs=0, label='', log=say, show=None, progress=None):
    """fn(item) for every item in worker processes. Yields (item, result, error) in the order of items, whatever
    order they finish in (so nothing downstream depends on speed or load), and logs '[k/n elapsed] label item:
    show(result)' as each finishes; progress(item, result, error), when given, is also called as each finishes.
    error is an OdsliceError raised by fn (result None then); any other exception propagates. Ctrl-C cancels the
    rest and kills the children."""
    items = list(items)
    n_jobs = min(jobs(n_jobs), max(1, len(items)))
    t0 = time.time()
    ex = cf.ProcessPoolExecutor(max_workers=n_jobs, initializer=_worker_init)
    try:
        # the executor's threads and workers start inside submit(): with SIGINT blocked there, they inherit the
        # block, so a Ctrl-C always reaches this thread and interrupts its wait (delivered to an executor thread,
        # it left this thread asleep until a job finished)
        blocked = signal.pthread_sigmask(signal.SIG_BLOCK, {signal.SIGINT})
        try:
            futs = {ex.submit(fn, it): (n, it) for n, it in enumerate(items)}
        finally:
            signal.pthread_sigmask(signal.SIG_SETMASK, blocked)
        pending, k, ready, nxt = set(futs), 0, {}, 0
        while pending:
            done, pending = cf.wait(pending, return_when=cf.FIRST_COMPLETED)
            for f in sorted(done, key=lambda f: futs[f][0]):
                k, (n, it) = k + 1, futs[f]
                try:
                    res, err = f.result(), None
                except OdsliceError as e:
                    res, err = None, e
                if log:
                    what = f'error: {err}' if err else (show(res) if show else 'done')
                    log(f'[{k}/{len(items)} {time.time() - t0:6.1f}s] {label}{_name(it)}: {what}')
                if progress:
                    progress(it, res, err)
                ready[n] = (it, res, err)
            while nxt in ready:
                yield ready.pop(nxt)
                nxt += 1
    except BaseException:
        # kill the workers (and their simulators) first and cancel nothing: the pool then breaks by itself and
        # fails its pending futures. Cancelled ones made Python 3.11's executor thread print a traceback
        # (InvalidStateError: CANCELLED in terminate_broken) after Ctrl-C.
        # Then wait for the executor's manager thread: it sees the dead workers, fails the futures and closes its
        # wakeup pipe. Left running (shutdown(wait=False)), it could close that pipe while Python's exit hook for
        # the executors wrote to it: 'OSError: [Errno 9] Bad file descriptor' printed after Ctrl-C.
        _kill_children()
        ex.shutdown(wait=True)
        raise
    ex.shutdown()


def _name(item):
    if isinstance(item, (tuple, list)):
        return ' '.join(_name(x) for x in item)
    return str(item)
