"""Where the kit and the EDA tools are, and how Vukka runs them."""
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(os.environ.get("VUKKA_ROOT", Path(__file__).resolve().parent.parent))
CELLS = ROOT / "cells"
BUILD = Path(os.environ.get("VUKKA_BUILD", ROOT / "build"))


class VukkaError(Exception):
    """An error reported to the user as one line."""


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


def run(cmd, cwd=None, timeout=600, env=None, stdin=None, split_stderr=False):
    """Run a tool; its verdict is read from its reports, never from its exit code.
    OpenMP threads (ngspice) sleep when idle: busy-waiting ones slow parallel runs on
    two cores several-fold. With split_stderr the tool's notes on stderr cannot land
    in the middle of its printed values."""
    e = dict(os.environ)
    e.setdefault("OMP_WAIT_POLICY", "PASSIVE")
    if env:
        e.update(env)
    return subprocess.run(cmd, cwd=cwd, timeout=timeout, env=e, text=True, input=stdin,
                          stdout=subprocess.PIPE,
                          stderr=subprocess.PIPE if split_stderr else subprocess.STDOUT)


def atomic_write(path, data):
    """Write a file so that it is either whole or absent: temp file, then rename."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix="." + path.name + ".")
    try:
        with os.fdopen(fd, "wb" if isinstance(data, bytes) else "w") as f:
            f.write(data)
        os.chmod(tmp, 0o644)            # mkstemp makes it owner-only
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise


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
