import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from esguard.characterize.corner import osdi_files
from esguard.errors import InputError


POINT = re.compile(r"^esguard point (\d+) (\S+) (\S+)\s*$")
VALUE = re.compile(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)(?:\s|$)")
FAILED = re.compile(r"^\s*(?:Error: measure\s+(\w+)|meas\S*\s+\w+\s+(\w+)\s.*failed!)", re.I)
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
ERROR = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|could not find a valid modelname"
                   r"|unable to find definition|no such vector|unknown subckt|is not a valid .* line", re.I)


def run_deck(folder, deck):
    """Runs ngspice in batch mode with one thread in its own folder, and returns the log's text."""
    if shutil.which("ngspice") is None:
        raise InputError("ngspice is not on PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    init = ["set num_threads=1", "set ng_nomodcheck", *(f"osdi '{path}'" for path in osdi_files())]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder), SPICE_USERINIT_DIR=str(folder))
    with open(folder / "deck.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdin=subprocess.DEVNULL, stdout=log,
                              stderr=subprocess.STDOUT, env=environment)
    return checked(folder, done.returncode)


def checked(folder, returncode=0):
    """The log's text, once it shows no error and no failed measure."""
    text = (folder / "deck.log").read_text(errors="replace")
    failed = [match for match in map(FAILED.match, text.splitlines()) if match]
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line) and not FAILED.match(line)]
    if not re.search(r"(?m)^ngspice-\d+ done", text):
        errors.append("ngspice did not reach its end")
    if errors or returncode != 0:
        first = errors[0] if errors else f"exit code {returncode}"
        raise InputError(f"ngspice failed in {folder / 'deck.sp'}: {first[:160]} (see {folder / 'deck.log'})")
    if failed:
        name = failed[0][1] or failed[0][2]
        raise InputError(f"measure {name} never triggered in {folder / 'deck.sp'} (see {folder / 'deck.log'})")
    return text


def measures(text, names, where):
    """The named measures of an ngspice log, each printed once as a finite number."""
    found = {}
    for line in text.splitlines():
        name, equals, rest = line.partition("=")
        name = name.strip()
        if not equals or name not in names:
            continue
        value = rest.split()[0] if rest.split() else ""
        if not NUMBER.match(value) or not math.isfinite(float(value)):
            raise InputError(f"ngspice printed {name} = {value!r} in {where}, not a number")
        if name in found:
            raise InputError(f"ngspice printed {name} twice in {where}")
        found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise InputError(f"ngspice printed no {missing[0]} in {where}")
    return found


def reused(folder, deck):
    """The log of an earlier run of exactly this deck in this folder, or None."""
    folder = Path(folder)
    if not (folder / "deck.sp").is_file() or not (folder / "deck.log").is_file():
        return None
    if _without_include((folder / "deck.sp").read_text()) != _without_include(deck):
        return None
    return checked(folder)


def _without_include(deck):
    """The deck less its .include line, whose path changes with the project's folder; the netlist's sha256 is
    in the deck's second line."""
    return [line for line in deck.splitlines() if not line.startswith(".include ")]


def points(text, wanted):
    """[(route, slew text, load text, {measure: value})] in the order printed. Every point must hold every
    wanted measure exactly once."""
    found, current = [], None
    for line in text.splitlines():
        marker = POINT.match(line)
        if marker:
            current = {}
            found.append((int(marker[1]), marker[2], marker[3], current))
            continue
        value = VALUE.match(line)
        if value and current is not None and value[1] in wanted:
            if value[1] in current:
                raise InputError(f"ngspice printed {value[1]} twice for one point")
            current[value[1]] = float(value[2])
    for route, slew, load, values in found:
        missing = [name for name in wanted if name not in values]
        if missing:
            raise InputError(f"ngspice printed no {', '.join(missing)} for route {route} at slew {slew}, load {load}")
    return found
