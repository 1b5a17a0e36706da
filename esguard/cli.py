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
    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except InputError as err:
        print(f"esguard: {err}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
