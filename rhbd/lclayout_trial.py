# ----------------------------------------------------------------------------
# lclayout_trial.py  lclayout trial on INV_X1 and NAND2_X1
# ----------------------------------------------------------------------------
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

from rhbd import RhbdError
from rhbd import lclayout_tech
from rhbd import rules as rule_table

NETLISTS = {
    "INV_X1": """\
* INV_X1 for the lclayout trial
.subckt INV_X1 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends INV_X1
""",
    "NAND2_X1": """\
* NAND2_X1 for the lclayout trial
.subckt NAND2_X1 A B Y VDD VSS
MN0 Y A mid VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 mid B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends NAND2_X1
""",
}

# lclayout has no seed option. The hash seed fixes the order of its sets,
# so that reruns take the same placement and routing.
HASH_SEED = "0"
TIMEOUT = 900
LAUNCH = "import sys; from lclayout.standalone import main; sys.exit(main())"


# ----------------------------------------------------------------------------
# Template checks
# ----------------------------------------------------------------------------

def template_faults(gds, rules):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    unit = 1 / layout.dbu

    def region(name):
        number, datatype = lclayout_tech.KIT_LAYERS[name]
        return db.Region(cell.begin_shapes_rec(layout.layer(number, datatype))).merged()

    def band(x0, y0, x1, y1):
        return db.Region(db.Box(*(round(value * unit) for value in (x0, y0, x1, y1))))

    faults = []
    width, site = region("prBoundary").bbox().width() / unit, rules["site"]
    if abs(width / site["width"] - round(width / site["width"])) > 1e-6:
        faults.append(f"cell width {width:.3f} is not a multiple of {site['width']}")

    # gate poly and pads
    rings, zones = rules["rings"], rules["zones"]
    poly = region("GatPoly")
    crossing = poly & band(-1, rings["p_upper_y"][0], width + 1, rings["n_lower_y"][1])
    if not crossing.is_empty():
        faults.append(f"GatPoly crosses the ring band y {rings['p_upper_y'][0]}..{rings['n_lower_y'][1]} "
                      f"({crossing.count()} shapes)")

    pads = band(-1, zones["nmos_pad_y"][0], width + 1, zones["nmos_pad_y"][1])
    pads += band(-1, zones["pmos_pad_y"][0], width + 1, zones["pmos_pad_y"][1])
    for contact in region("Cont").interacting(poly).not_inside(pads).each():
        faults.append(f"gate contact at y {contact.bbox().center().y / unit:.3f} is off the pad rows")

    activ = region("Activ")
    inset = rings["side_inset"]
    for key in ("p_lower_y", "p_upper_y", "n_lower_y", "n_upper_y"):
        low, high = rings[key]
        if not (band(inset, low, width - inset, high) - activ).is_empty():
            faults.append(f"no guard ring Activ at y {low}..{high}")

    # device Activ inside the zones
    devices = activ.interacting(poly)
    first, last = zones["first_activ_x"], width - zones["first_activ_x"]
    allowed = band(first, zones["nmos_y"][0], last, zones["nmos_y"][1])
    allowed += band(first, zones["pmos_y"][0], last, zones["pmos_y"][1])
    for piece in devices.not_inside(allowed).each():
        box = piece.bbox()
        faults.append(f"device Activ outside the zones at x {box.left / unit:.3f}..{box.right / unit:.3f} "
                      f"y {box.bottom / unit:.3f}..{box.top / unit:.3f}")

    # signal pins on the Metal2 tracks
    pins = rules["pins"]
    rails = band(-1, rules["rails"]["vss_y"][0], width + 1, rules["rails"]["vss_y"][1])
    rails += band(-1, rules["rails"]["vdd_y"][0], width + 1, rules["rails"]["vdd_y"][1])
    for pin in (region("Metal1.pin") - rails).each():
        box = pin.bbox()
        centre = box.center().x / unit
        track = (centre - site["metal2_offset"]) / site["metal2_pitch"]
        if abs(track - round(track)) > 1e-6:
            faults.append(f"pin at x {centre:.3f} is off the Metal2 tracks")
        if min(box.width(), box.height()) / unit < pins["min_width"] - 1e-9:
            faults.append(f"pin at x {centre:.3f} is {min(box.width(), box.height()) / unit:.3f} wide")
        if max(box.width(), box.height()) / unit < pins["min_length"] - 1e-9:
            faults.append(f"pin at x {centre:.3f} is {max(box.width(), box.height()) / unit:.3f} long")

    # gate pitch and spacing
    contacts = region("Cont") & activ
    for low, high in (zones["nmos_y"], zones["pmos_y"]):
        gates = sorted((shape.bbox() for shape in (poly & band(0, low, width, high)).each()),
                       key=lambda box: box.left)
        for left, right in zip(gates, gates[1:]):
            if (contacts & band(left.right / unit, low, right.left / unit, high)).is_empty():
                name, measured = "gate_space_stacked", (right.left - left.right) / unit
            else:
                name, measured = "gate_pitch_contacted", (right.center().x - left.center().x) / unit
            if measured < rules.hard[name] - 1e-9:
                faults.append(f"gates at x {left.center().x / unit:.3f} and {right.center().x / unit:.3f} "
                              f"break {name} ({measured:.3f} < {rules.hard[name]})")
    return faults


# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------

def last_error(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "no message"


def run_cell(name, folder, tech, rules):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{name}.sp"
    netlist.write_text(NETLISTS[name])
    command = [sys.executable, "-c", LAUNCH, "--cell", name, "--netlist", str(netlist),
               "--tech", str(tech), "--output-dir", str(folder), "--debug-output-dir", str(folder)]
    environment = dict(os.environ, PYTHONHASHSEED=HASH_SEED)

    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=folder,
                                env=environment, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        return f"lclayout did not finish within {TIMEOUT} s"
    (folder / "lclayout.log").write_text(result.stdout + result.stderr)

    if result.returncode != 0:
        return f"exit {result.returncode}: {last_error(result.stderr or result.stdout)}"
    gds = folder / f"{name}.gds"
    if not gds.exists():
        return f"exit 0 but no {gds.name} written"
    faults = template_faults(gds, rules)
    return "; ".join(faults) if faults else None


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m rhbd.lclayout_trial OUTDIR", file=sys.stderr)
        return 2
    if importlib.util.find_spec("lclayout") is None:
        print("lclayout_trial: lclayout is not installed for this Python", file=sys.stderr)
        return 2

    outdir = Path(argv[0]).resolve()
    try:
        rules = rule_table.load()
        outdir.mkdir(parents=True, exist_ok=True)
        tech = lclayout_tech.write(outdir / "sg13g2_rhbd_tech.py", rules)
    except (RhbdError, OSError) as error:
        print(f"lclayout_trial: {error}", file=sys.stderr)
        return 2

    for name in NETLISTS:
        reason = run_cell(name, outdir / name, tech, rules)
        print(f"{name}: served" if reason is None else f"{name}: not served: {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
