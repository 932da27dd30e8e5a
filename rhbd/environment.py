# ----------------------------------------------------------------------------
# environment.py  check of build/venv against the tree it serves
# ----------------------------------------------------------------------------
import importlib.metadata
import importlib.util
import json
import sys
from pathlib import Path

from rhbd import ROOT

MODULES = ("klayout.db", "numpy")


def problems(root=ROOT, modules=MODULES):
    """What keeps this Python from running the rhbd package of root, one sentence each."""
    found = []
    root = Path(root).resolve()
    if ROOT.resolve() != root:
        found.append(f"rhbd is imported from {ROOT}, not from {root}")

    # An installed rhbd (an old editable install above all) points at the tree
    # it was made in, so a copy of the project would run the original's code.
    # A record in the tree itself (rhbd.egg-info from such an install) redirects nothing.
    records = [record for record in importlib.metadata.distributions(name="rhbd")
               if Path(record.locate_file("")).resolve() != root]
    for record in records[:1]:
        origin = json.loads(record.read_text("direct_url.json") or "{}").get("url", "a wheel")
        found.append(f"{sys.prefix} holds an installed rhbd package (from {origin}), "
                     f"which may stand in for the tree's own")

    for module in modules:
        try:
            present = importlib.util.find_spec(module) is not None
        except ModuleNotFoundError:
            present = False
        if not present:
            found.append(f"{sys.prefix} has no {module}")
    return found


def main():
    listed = problems(Path.cwd())
    if listed:
        for text in listed:
            print(f"rhbd.environment: {text}", file=sys.stderr)
        print("rhbd.environment: the virtual environment is broken; remove build/venv and run make venv "
              "from the project root", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
