# ----------------------------------------------------------------------------
# antennacheck.py  antenna rules of the routed block
# ----------------------------------------------------------------------------
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from rhbd import ROOT, RhbdError

DATABASE = ROOT / "build" / "block" / "6_final.odb"
FOLDER   = ROOT / "build" / "antenna"
THREADS  = 2

RESULT = re.compile(r"^\[INFO ANT-(0001|0002)\] Found (\d+) (pin|net) violations\.$")
NET    = re.compile(r"^Net: (\S+)$")

SCRIPT = """read_db {database}
check_antennas -report_file {report}
"""


# ----------------------------------------------------------------------------
# Log and report
# ----------------------------------------------------------------------------

def counts(text, where):
    """{'net': count, 'pin': count} from check_antennas' two result lines, each exactly once."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if "ANT-" not in line:
            if line.startswith("[ERROR"):
                raise RhbdError(f"{where}: {line}")
            continue
        match = RESULT.match(line)
        if not match:
            raise RhbdError(f"{where}: cannot read the line '{line}'")
        code, number, kind = match.groups()
        if (code == "0002") != (kind == "net"):
            raise RhbdError(f"{where}: ANT-{code} does not count {kind} violations: '{line}'")
        if kind in found:
            raise RhbdError(f"{where}: the {kind} violations are counted twice")
        found[kind] = int(number)
    missing = [kind for kind in ("net", "pin") if kind not in found]
    if missing:
        raise RhbdError(f"{where}: no result line of check_antennas for {' or '.join(missing)} violations")
    return found


def violating_nets(text):
    return [match[1] for match in map(NET.match, text.splitlines()) if match]


def judge(log_text, report_text, where):
    found = counts(log_text, where)
    if found["net"] or found["pin"]:
        nets = violating_nets(report_text)
        listed = f": {', '.join(nets)}" if nets else ""
        raise RhbdError(f"{where}: {found['net']} net and {found['pin']} pin violations{listed}")
    return found


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def run(database, folder):
    database, folder = Path(database), Path(folder)
    if not database.is_file():
        raise RhbdError(f"routed block {database} not found; build the block first")
    if not shutil.which("openroad"):
        raise RhbdError("openroad is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    report, log = folder / "antennas.rpt", folder / "antennas.log"
    for path in (report, log):
        path.unlink(missing_ok=True)
    script = folder / "antennas.tcl"
    script.write_text(SCRIPT.format(database=database.resolve(), report=report.resolve()))

    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit", str(script.resolve())],
                          cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          errors="replace", env=dict(os.environ, TMPDIR="/tmp"))
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise RhbdError(f"openroad exit code {done.returncode} (see {log})")
    report_text = report.read_text() if report.is_file() else ""
    return judge(done.stdout, report_text, str(log))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rhbd.antennacheck")
    parser.add_argument("--odb", default=str(DATABASE), help="routed block database")
    parser.add_argument("--out", default=str(FOLDER), help="folder of the script, log and report")
    args = parser.parse_args(argv)
    try:
        run(args.odb, args.out)
    except RhbdError as error:
        print(f"rhbd.antennacheck: {error}", file=sys.stderr)
        return 1
    print(f"rhbd.antennacheck: {args.odb}: no net or pin violates the antenna rules")
    return 0


if __name__ == "__main__":
    sys.exit(main())
