# ----------------------------------------------------------------------------
# __main__.py  command line of the cell generator
# ----------------------------------------------------------------------------
import argparse
import sys

from rhbd import RhbdError, lef, rules as rule_table
from rhbd.layout import generate


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rhbd.layout")
    parser.add_argument("cells", nargs="*", help="cell names")
    parser.add_argument("--site", metavar="LEF", help="also write the site LEF")
    parser.add_argument("--source", metavar="DIR", help="folder of cell folders (default: cells)")
    parser.add_argument("--build", metavar="DIR", help="output folder (default: build)")
    args = parser.parse_args(argv)
    try:
        rules = rule_table.load()
        if args.site:
            lef.site(rules, args.site)
        for cell in args.cells:
            paths = generate(cell, rules=rules, source=args.source, build=args.build)
            print(f"{cell}: {paths['gds']}")
    except RhbdError as error:
        print(f"rhbd.layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
