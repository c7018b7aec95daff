"""Where the kit and the EDA tools are, and how Vukka runs them."""
import os
import shutil
import signal
import subprocess
import sys
import tempfile
import threading
from concurrent.futures import ThreadPoolExecutor, wait
from pathlib import Path

ROOT = Path(os.environ.get("VUKKA_ROOT", Path(__file__).resolve().parent.parent))
CELLS = ROOT / "cells"
BUILD = Path(os.environ.get("VUKKA_BUILD", ROOT / "build"))


class VukkaError(Exception):
    """An error reported to the user as one line."""


class HangGuard(VukkaError):
    """A tool ran past its hang guard and was stopped. A hang guard is not a pass mark:
    it only stops a tool that has stopped making progress; every verdict comes from the
    tool's reports."""


class Interrupted(VukkaError):
    """The run was interrupted (Ctrl-C): no tool is started any more, and a tool that was
    running was stopped, so its output is not read."""


# Ctrl-C: set by interrupt(); run() starts no tool while it is set and reads no output of
# a tool that was stopped by it
STOP = threading.Event()
_live = set()
_live_lock = threading.Lock()


def pdk():
    root = os.environ.get("PDK_ROOT")
    name = os.environ.get("PDK", "sky130A")
    if not root:
        raise VukkaError("PDK_ROOT is not set (it must point at the folder holding sky130A)")
    p = Path(root) / name
    if not (p / "libs.tech").is_dir():
        raise VukkaError(f"PDK_ROOT/PDK = {p} has no libs.tech: not a sky130A kit")
    return p


def tech(*parts):
    return pdk().joinpath("libs.tech", *parts)


def tool(name):
    path = shutil.which(name)
    if not path:
        raise VukkaError(f"tool '{name}' is not on PATH")
    return path


def run(cmd, cwd=None, hang_guard=600, env=None, stdin=None, split_stderr=False):
    """Run a tool; its verdict is read from its reports, never from its exit code.
    hang_guard: seconds after which the tool is taken to hang: it is stopped and
    HangGuard ("hang guard: <tool> stopped after N s") is raised. It is never a pass
    mark (no verdict depends on wall time); set it far above the tool's longest normal
    run.
    OpenMP threads (ngspice) sleep when idle: busy-waiting ones slow parallel runs on
    two cores several-fold. With split_stderr the tool's notes on stderr cannot land
    in the middle of its printed values."""
    name = Path(str(cmd[0])).name
    if STOP.is_set():
        raise Interrupted(f"interrupted: {name} not started")
    e = dict(os.environ)
    e.setdefault("OMP_WAIT_POLICY", "PASSIVE")
    if env:
        e.update(env)
    p = subprocess.Popen(cmd, cwd=cwd, env=e, text=True,
                         stdin=subprocess.PIPE if stdin is not None else None,
                         stdout=subprocess.PIPE,
                         stderr=subprocess.PIPE if split_stderr else subprocess.STDOUT)
    with _live_lock:
        _live.add(p)
    try:
        out, err = p.communicate(stdin, timeout=hang_guard)
    except subprocess.TimeoutExpired:
        p.kill()
        p.communicate()
        raise HangGuard(f"hang guard: {name} stopped after {hang_guard:g} s"
                        + (f" (in {cwd})" if cwd else "")) from None
    except BaseException:
        p.kill()
        p.wait()
        raise
    finally:
        with _live_lock:
            _live.discard(p)
    if STOP.is_set():
        raise Interrupted(f"interrupted: {name} stopped")
    return subprocess.CompletedProcess(cmd, p.returncode, out, err)


def interrupt():
    """Ctrl-C: start no more tools and stop the ones running (their threads then raise
    Interrupted instead of reading a half-made output)."""
    STOP.set()
    with _live_lock:
        procs = list(_live)
    for p in procs:
        try:
            p.kill()
        except OSError:
            pass


def pmap(fn, items, jobs):
    """[fn(x) for x in items] on `jobs` threads, in order. If the waiting thread is
    interrupted (Ctrl-C), the running tools are stopped (interrupt()), the items not
    started are dropped, and the started ones are waited for before the interrupt goes
    on: no thread is left writing after the command has ended. An error of one item is
    raised after the items started with it have ended; the rest are not started."""
    items = list(items)
    if not items:
        return []
    ex = ThreadPoolExecutor(max_workers=max(1, min(jobs, len(items))))
    top = not STOP.is_set()
    try:
        futs = [ex.submit(fn, x) for x in items]
        return [_result(f) for f in futs]
    except KeyboardInterrupt:
        interrupt()
        raise
    finally:
        ex.shutdown(wait=True, cancel_futures=True)
        if top and threading.current_thread() is threading.main_thread():
            STOP.clear()     # every thread of this pool has ended: the process may run tools again


# How often a thread waiting on others looks up: a kernel may hand Ctrl-C to any thread of
# the process, and Python acts on it only when the main thread runs; a wait that never
# wakes would let the work run to its end (and write its views) before the interrupt
WAKE = 0.2


def _result(f):
    """f.result(), waking every WAKE s so that a pending Ctrl-C is acted on."""
    while not wait([f], timeout=WAKE).done:
        pass
    return f.result()


def atomic_write(path, data):
    """Write a file so that it is either whole or absent: temp file, then rename."""
    atomic_write_all({path: data})


class _held_signals:
    """Ctrl-C (SIGINT) and SIGTERM held back while files are swapped (when called in the
    main thread, where Python handles signals): one that arrives is acted on when the
    swap is over, so it lands before or after the swap, never in the middle."""
    SIGS = (signal.SIGINT, signal.SIGTERM)

    def __enter__(self):
        self.old, self.got = {}, []
        if threading.current_thread() is threading.main_thread():
            for n in self.SIGS:
                self.old[n] = signal.signal(n, lambda num, frame: self.got.append(num))
        return self

    def __exit__(self, *exc):
        for n, h in self.old.items():
            signal.signal(n, h)
        for n in dict.fromkeys(self.got):
            h = self.old[n]
            if callable(h):
                h(n, None)                 # SIGINT: KeyboardInterrupt, now
            elif h == signal.SIG_DFL:
                signal.raise_signal(n)


def atomic_write_all(texts, mode=0o644):
    """Write several files as one generation ({path: text or bytes}): each to a temp
    file beside it, then all renamed into place. If a write or a rename fails (or is
    interrupted), the files already renamed get their old contents back (or are removed
    if they did not exist), so the targets are all old or all new, and no temp file is
    left. Ctrl-C is held back while this runs (in the main thread)."""
    items = [(Path(p), t) for p, t in texts.items()]
    if STOP.is_set():                # interrupted: a thread that ran on writes nothing
        raise Interrupted(f"interrupted: none of the {len(items)} file(s) was written")
    tmps, backups, done, cur = {}, {}, [], None
    with _held_signals():
        try:
            for p, t in items:
                cur = p
                p.parent.mkdir(parents=True, exist_ok=True)
                fd, tmp = tempfile.mkstemp(dir=p.parent, prefix="." + p.name + ".", suffix=".tmp")
                tmps[p] = tmp
                with os.fdopen(fd, "wb" if isinstance(t, bytes) else "w") as f:
                    f.write(t)
                os.chmod(tmp, mode)          # mkstemp makes it owner-only
            try:
                for p, _ in items:
                    cur = p
                    if os.path.lexists(p):
                        bak = tmps[p] + ".old"
                        os.link(p, bak)      # the old file, kept until every rename is done
                        backups[p] = bak
                    os.replace(tmps[p], p)
                    done.append(p)
            except BaseException:
                for p in reversed(done):
                    if p in backups:
                        os.replace(backups.pop(p), p)
                    else:
                        os.unlink(p)
                raise
        except OSError as e:
            raise VukkaError(f"could not write {cur}: {e.strerror}; "
                             f"none of the {len(items)} file(s) was changed") from None
        finally:
            for f in list(tmps.values()) + list(backups.values()):
                if os.path.lexists(f):
                    os.unlink(f)


def workdir(*parts):
    d = BUILD.joinpath(*parts)
    d.mkdir(parents=True, exist_ok=True)
    return d


def progress(msg):
    print(msg, file=sys.stderr, flush=True)


def cpus():
    """The CPUs this process may use (its affinity, e.g. a CI run pinned to two cores)."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 2


def instances(verilog):
    """(master, instance) of every cell instance of a structural Verilog netlist (ours or
    OpenROAD's, whose instance names may be escaped: \\a.b[0] )."""
    import re
    return [(m, i) for m, i in re.findall(r"^\s*(\w+)\s+\\?([\w\[\].$]+)\s*\(", verilog, re.M)
            if m != "module"]


def masters(verilog):
    """The cells a structural Verilog netlist instantiates, sorted."""
    return sorted({m for m, _ in instances(verilog)})

