"""`make release`: a tag and an archive of lib/, docs/ and cells/, refused while the open
list (vukka status) holds a row."""
import re
import subprocess

from . import status
from .tools import ROOT, BUILD, VukkaError, progress


def version(root=ROOT):
    m = re.search(r'^version\s*=\s*"([^"]+)"', (root / "pyproject.toml").read_text(), re.M)
    if not m:
        raise VukkaError("pyproject.toml states no version")
    return m.group(1)


def make(opened, root=ROOT, out=None):
    """Refuse while `opened` (status.open_rows) holds a row; else tag v<version> and write
    build/release/vukka-<version>.tar.gz (git archive of lib, docs, cells). Returns the path."""
    if opened:
        first = ", ".join(it.id for it, _ in opened[:5])
        raise VukkaError(f"release refused: the open list holds {len(opened)} row(s) ({first}"
                         f"{', ...' if len(opened) > 5 else ''}; see `vukka status`)")
    v = version(root)
    git = ["git", "-C", str(root)]
    if subprocess.run(git + ["status", "--porcelain", "--", "lib", "docs", "cells"],
                      capture_output=True, text=True).stdout.strip():
        raise VukkaError("release refused: lib/, docs/ or cells/ has uncommitted changes")
    out = out or BUILD / "release"
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"vukka-{v}.tar.gz"
    p = subprocess.run(git + ["tag", f"v{v}"], capture_output=True, text=True)
    if p.returncode:
        raise VukkaError(f"release refused: git tag v{v}: {p.stderr.strip()}")
    subprocess.run(git + ["archive", "--format=tar.gz", f"--prefix=vukka-{v}/", "-o", str(path), f"v{v}",
                          "lib", "docs", "cells"], check=True)
    progress(f"release v{v}: {path}")
    return path


def run():
    tests, figures, _ = status.load()
    return make(status.open_rows(tests, figures))
