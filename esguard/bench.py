import os
import re
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from esguard.cdl import read_cdl
from esguard.errors import InputError


PARAMETER = re.compile(r"^\.param\s+vdd\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$", re.I | re.M)


@dataclass(frozen=True)
class Unit:
    name: str


def spec_cell(load, path, name):
    """The named cell of a bench's spec file, which load reads and validates."""
    cell = load(path).get(name)
    if cell is None:
        raise InputError(f"{path}: no cell {name}")
    return cell


# netlist

class Netlist:
    """The cell's subcircuit: its ports, and its nets in lower case."""

    def __init__(self, path, name):
        self.path = Path(path)
        subcircuit = read_cdl(self.path).get(name.lower())
        if subcircuit is None:
            raise InputError(f"{self.path}: no subcircuit {name}")
        self.ports = list(subcircuit.ports)
        self.nets = {port.lower() for port in self.ports}
        self.diffusion = set()
        for device in subcircuit.transistors:
            self.nets.update(net.lower() for net in (device.drain, device.gate, device.source, device.bulk))
            self.diffusion.update(net.lower() for net in (device.drain, device.source))
        for element in subcircuit.resistors + subcircuit.capacitors + subcircuit.diodes:
            self.nets.update((element.first.lower(), element.second.lower()))
        for _, nets, _, _ in subcircuit.instances:
            self.nets.update(net.lower() for net in nets)

    def reference(self, node):
        """The node's name in a deck that instantiates the cell as Xdut with its ports on nets of their names."""
        if node.lower() not in self.nets:
            raise InputError(f"{self.path}: no net {node}")
        if node.lower() in {port.lower() for port in self.ports}:
            return node.lower()
        return f"xdut.{node.lower()}"


def supply(header):
    header = Path(header)
    if not header.is_file():
        raise InputError(f"{header}: header not found")
    found = PARAMETER.findall(header.read_text(errors="replace"))
    if len(found) != 1:
        raise InputError(f"{header}: expected one '.param vdd=' line, found {len(found)}")
    return float(found[0])


# deck

def pwl(points):
    return "pwl(" + " ".join(f"{time:.9e} {value:.9e}" for time, value in points) + ")"


# runs

def parallel(jobs, calls, stopped):
    """The results of the calls in their order, at most jobs at a time. The first error sets stopped, which
    the calls still running read, and is raised."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(call) for call in calls]
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        failed = [future for future in futures if future in done and future.exception() is not None]
        if failed:
            stopped.set()
            for future in futures:
                future.cancel()
            raise failed[0].exception()
        return [future.result() for future in futures]


def environment(value, variable, option):
    if value:
        return value
    found = os.environ.get(variable)
    if not found:
        raise InputError(f"no {option} given and ${variable} is not set")
    return found
