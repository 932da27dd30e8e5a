# ----------------------------------------------------------------------------
# __main__.py  command line of the characteriser
# ----------------------------------------------------------------------------
import argparse
import sys
import time

from rhbd import ROOT, RhbdError
from rhbd.characterise import characterise, corners, project_cell


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rhbd.characterise")
    parser.add_argument("cells", nargs="+", metavar="CELL", help="cell names")
    parser.add_argument("--corner", action="append", metavar="NAME",
                        help="a corner of the locked limits file (default: every corner)")
    parser.add_argument("--build", metavar="DIR", help="build folder (default: build)")
    args = parser.parse_args(argv)

    start = time.monotonic()
    build = args.build or ROOT / "build"
    try:
        known = corners()
        chosen = known
        if args.corner:
            names = {corner.name: corner for corner in known}
            unknown = [name for name in args.corner if name not in names]
            if unknown:
                raise RhbdError(f"corner {unknown[0]} is not in the locked limits file "
                                f"(corners: {', '.join(names)})")
            chosen = [names[name] for name in dict.fromkeys(args.corner)]
        cells = [project_cell(name, build) for name in dict.fromkeys(args.cells)]
        characterise(cells, chosen, build, echo=print)
    except RhbdError as error:
        print(f"rhbd.characterise: {error}", file=sys.stderr)
        return 1
    print(f"wall time {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
