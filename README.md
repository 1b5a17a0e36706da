# esguard

esguard is a set of QA decks and a small cell library for radiation-tolerant storage cells on the IHP SG13G2 kit.
The decks check what such cells need and the kit does not ship: spacing between critical storage nodes, closed
guard rings and tap distance, a static hold path on every storage node, and balance between the two legs of a
double-edge flip-flop. The cells are drawn on a 13-track template (5.46 um high) with guard rings of their own,
and they are signed off like any library.

## Set-up on a fresh machine

```sh
make all
make test
```

`make all` runs the main job. It makes the venv, builds the cells, places and routes the block `rowtest` with
OpenROAD (`make block`) and runs the sign-off. `make test` runs the
tests with pytest, and they must pass. In CI, `.ci/run` runs `make all` and `make test` and prints
`signoff/pending`.

## Sign-off

The project needs `signoff`, the machine's sign-off command (`/usr/local/bin/signoff`). `make all` runs it as

```sh
signoff run signoff/esguard.toml
```

Only a last line of `SIGNOFF PASS` means that the library is signed off. `SIGNOFF OPEN` means that every failure
is on the pending list `signoff/pending`, which also holds a row for each cell, bench, deck and fault that is not
built yet.

## Requirements

- Python 3.11
- Magic 8.3, netgen, ngspice and OpenROAD
- the KLayout Python module (`klayout`, installed into the venv by `make setup`)
- the IHP SG13G2 kit at `$PDK_ROOT/ihp-sg13g2`
- `signoff`

## Repository

| folder | holds |
|---|---|
| `esguard/` | the Python package: the command line, the template, and `layout/` (Magic and klayout.db) |
| `cells/` | each cell's sources in `cells/NAME/` (`NAME.cdl`, `NAME.v`, `layout.py`), and the row template `cells/template.yaml` |
| `benches/` | the ngspice benches that `signoff` runs on the extracted cells at every corner |
| `flow/` | the block `rowtest`: its netlist, the OpenROAD script, and the KLayout scripts that stream it and render its picture |
| `signoff/` | `esguard.toml`, the locked `esguard.limits.toml`, and the pending list `pending` |
| `lef/` | the committed LEF views `esguard.lef` and `esg_site.lef` |
| `doc/` | the reference manual in reStructuredText |
| `tests/` | pytest, with `cases/` for inputs that the project writes, `fixtures/` for files taken from elsewhere and `faults/` for patches |

## Cells of this release

| cell | sites | size (um) | area (um2) | function |
|---|---|---|---|---|
| `inv_x1` | 4 | 1.92 x 5.46 | 10.48 | inverter |
| `tap_x1` | 2 | 0.96 x 5.46 | 5.24 | well and substrate tie |
| `fill_x1` | 1 | 0.48 x 5.46 | 2.62 | fill that carries the wells, implants and ring stripes across placement gaps |
| `cel2_x1` | 15 | 7.20 x 5.46 | 39.31 | improved static C-element of Anti-Interference Low-Power Double-Edge Triggered Flip-Flop Based on C-Elements, Section 3.1 |
| `detff_c_x1` | 37 | 17.76 x 5.46 | 96.97 | double-edge flip-flop of the same paper, Sections 3.1 to 3.3, with C-element latches LA and LB and a C-element output stage |
| `dicelat_x1` | 25 | 12.00 x 5.46 | 65.52 | DICE latch, transparent while G is high, with its four storage nodes X1 to X4 written in pairs through transmission gates |

Each cell, with the derivation of its schematic, is described on the Cells page of the reference manual.
