import argparse
import sys
from pathlib import Path

from esguard.errors import InputError


def _template(args):
    from esguard.template import load_template
    return load_template(args.template)


def cmd_build(args):
    from esguard.layout.run import build_cell, merge_library
    template = _template(args)
    names = []
    for folder in args.cells:
        builder = build_cell(folder, template, args.out)
        area = builder.width * builder.height
        print(f"{builder.name:12s} {builder.sites:3d} sites  {builder.width:.2f} x {builder.height:.2f} um"
              f"  {area:.2f} um2")
        names.append(builder.name)
    if args.merge:
        merge_library(names, template, args.out)
        print(f"merged {len(names)} cells into {Path(args.out) / 'gds' / 'esguard.gds'}")
    return 0


def cmd_template_doc(args):
    from esguard.templatedoc import render
    template = _template(args)
    Path(args.output).write_text(render(template))
    return 0


def cmd_characterize(args):
    from esguard.characterize.run import characterize
    characterize(args.cells, args.corner or ["tt", "ss"], args.limits, args.extracted, args.lef, args.out, args.jobs,
                 reuse=args.reuse)
    return 0


def cmd_verilog(args):
    from esguard.characterize.verilog import write_verilog
    write_verilog(args.cells, args.liberty, args.output, args.untimed)
    return 0


def cmd_datasheet(args):
    from esguard.characterize.datasheet import write_datasheet
    write_datasheet(args.output)
    return 0


def cmd_rings(args):
    from esguard.rings import run
    return run(args.gds, args.spec, args.template, args.pending)


def cmd_pairs(args):
    from esguard.pairs import run
    return run(args.cells, args.gds, args.spec, args.template, args.pending)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="esguard")
    parser.add_argument("--template", default="cells/template.yaml")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("build", help="build cells into GDS and LEF")
    build.add_argument("cells", nargs="+")
    build.add_argument("--out", default="build")
    build.add_argument("--merge", action="store_true", help="also write esguard.gds and esguard.lef")
    build.add_argument("--template", default=argparse.SUPPRESS)
    build.set_defaults(run=cmd_build)
    doc = commands.add_parser("template-doc", help="render the template's reference page")
    doc.add_argument("--output", default="doc/template.rst")
    doc.add_argument("--template", default=argparse.SUPPRESS)
    doc.set_defaults(run=cmd_template_doc)
    char = commands.add_parser("characterize", help="characterise cells into Liberty with ngspice")
    char.add_argument("cells", nargs="+", help="cell folders, each with its char.yaml")
    char.add_argument("--corner", action="append", help="corner of the limits file (default: tt and ss)")
    char.add_argument("--limits", default="signoff/esguard.limits.toml")
    char.add_argument("--extracted", default="build/extracted", help="folder of the netlists from signoff extract")
    char.add_argument("--lef", default="build/lef", help="folder of the cells' LEF, for their areas")
    char.add_argument("--out", default="build")
    char.add_argument("-j", "--jobs", type=int, default=None, help="ngspice runs at a time (default: every core)")
    char.add_argument("--reuse", action="store_true",
                      help="read a table from its run folder where the deck there is the same and its log complete")
    char.set_defaults(run=cmd_characterize)
    verilog = commands.add_parser("verilog", help="write the library's Verilog models with specify delays")
    verilog.add_argument("cells", nargs="+", help="cell folders, each with its NAME.v")
    verilog.add_argument("--liberty", default="build/lib/esguard_typ_1p20V_25C.lib")
    verilog.add_argument("--untimed", nargs="*", default=[], help="cell folders not characterised yet")
    verilog.add_argument("--output", default="build/verilog/esguard.v")
    verilog.set_defaults(run=cmd_verilog)
    sheet = commands.add_parser("datasheet", help="tabulate the committed Liberty beside the kit's")
    sheet.add_argument("--output", default="doc/datasheet.inc")
    sheet.set_defaults(run=cmd_datasheet)
    rings = commands.add_parser("rings", help="guard-ring closure, tap distance and well ties of each top cell")
    rings.add_argument("gds")
    rings.add_argument("--spec", default="spec/rings.yaml")
    rings.add_argument("--pending", help="pending list whose decks:rings rows mark misses as open")
    rings.add_argument("--template", default=argparse.SUPPRESS)
    rings.set_defaults(run=cmd_rings)
    pairs = commands.add_parser("pairs", help="spacing of the critical pairs of storage nodes of cells")
    pairs.add_argument("cells", nargs="+")
    pairs.add_argument("--gds", default="build/gds/esguard.gds", help="GDS that holds the cells as top cells")
    pairs.add_argument("--spec", default="spec/pairs.yaml")
    pairs.add_argument("--pending", help="pending list whose decks:pairs rows mark misses as open")
    pairs.add_argument("--template", default=argparse.SUPPRESS)
    pairs.set_defaults(run=cmd_pairs)
    from esguard import charge, drc, holdload, match, static
    charge.add_parser(commands)
    holdload.add_parser(commands)
    drc.add_parser(commands)
    static.add_parser(commands)
    match.add_parser(commands)
    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except InputError as err:
        print(f"esguard: {err}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
