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


def printed_figures(text, bench, corner):
    """Every figure that signoff sim printed for one bench at one corner, as {name: text}."""
    head = f"{bench} {corner}: "
    lines = [line for line in text.splitlines() if line.startswith(head)]
    if len(lines) != 1:
        raise InputError(f"signoff sim printed {len(lines)} result lines of {bench} at {corner}, not one")
    printed = {}
    for part in lines[0][len(head):].split(", "):
        name, equals, number = part.partition("=")
        if not equals or not name.strip():
            raise InputError(f"signoff sim: cannot read {part!r} in {lines[0]!r}")
        if name.strip() in printed:
            raise InputError(f"signoff sim printed {name.strip()} twice for {bench} at {corner}")
        printed[name.strip()] = number.strip()
    return printed
