import time
from pathlib import Path

from esguard.static import Circuit, flatten, judge_cell, read_cdl


CASE = Path(__file__).resolve().parents[1] / "cases" / "static" / "sdffrs.cdl"


def main():
    start = time.perf_counter()
    subcircuits = read_cdl(CASE)
    flat = flatten(CASE, subcircuits, subcircuits["sdffrs"])
    circuit = Circuit(flat, set())
    verdicts = judge_cell(circuit)
    elapsed = time.perf_counter() - start
    floating = [verdict.node for verdict in verdicts if not verdict.held]
    print(f"{CASE.name}: {len(flat.transistors)} devices, {len(circuit.inputs)} inputs, {len(verdicts)} candidates, "
          f"{verdicts[0].states} stable states, {len(floating)} floating, {elapsed:.3f} s wall")


if __name__ == "__main__":
    main()
