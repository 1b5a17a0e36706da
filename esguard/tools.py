import shutil
from pathlib import Path

from esguard.errors import InputError


SIGNOFF_OUT = Path("build/signoff")


def tool(name, why):
    path = shutil.which(name)
    if path is None:
        raise InputError(f"{name} is not on PATH, so {why} cannot be run")
    return path


def inside(path, folder):
    path, folder = Path(path).resolve(), Path(folder).resolve()
    return path == folder or folder in path.parents


def own_out(out):
    """An --out folder for a deck's own signoff run, which must lie outside signoff's reports of the project."""
    out = Path(out)
    if inside(out, SIGNOFF_OUT):
        raise InputError(f"--out {out} lies in {SIGNOFF_OUT}, which holds signoff's own reports")
    return out
