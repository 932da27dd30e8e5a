# ----------------------------------------------------------------------------
# write.py  GDS and device record output
# ----------------------------------------------------------------------------
import json
import os
from pathlib import Path

import klayout.db as db

from rhbd.layers import LAYERS


def gds(drawing, path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(drawing.cell)
    for name in sorted(drawing.boxes):
        layer = layout.layer(*LAYERS[name])
        for box in sorted(drawing.boxes[name]):
            top.shapes(layer).insert(db.Box(*box))

    pin = layout.layer(*LAYERS["Metal1.pin"])
    text = layout.layer(*LAYERS["Metal1.label"])
    labelled = set()
    for shape in drawing.metal:
        if shape.role not in ("pin", "rail") or shape.net in labelled:
            continue
        labelled.add(shape.net)
        top.shapes(pin).insert(db.Box(*shape.box))
        x = (shape.box[0] + shape.box[2]) // 2
        y = (shape.box[1] + shape.box[3]) // 2
        top.shapes(text).insert(db.Text(shape.net, db.Trans(x, y)))

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".gds.part")
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(partial), options)
    os.replace(partial, path)


def record(drawing, placement, subckt, recipe, engine, reach, spacing, path):
    devices = {device.name: device for device in subckt.devices}
    entries = []
    for island in placement.islands:
        for finger in island.fingers:
            device = devices[finger.device]
            entries.append({
                "name": device.name, "model": device.model, "kind": device.kind,
                "w_um": device.width, "l_um": device.length,
                "gate": device.gate, "source": device.source, "drain": device.drain,
                "body": device.body,
                "gate_um": [finger.x0 / 1000, island.y0 / 1000, finger.x1 / 1000, island.y1 / 1000],
                "activ_um": [island.x0 / 1000, island.y0 / 1000, island.x1 / 1000, island.y1 / 1000],
                "left_net": finger.left, "right_net": finger.right,
            })
    data = {
        "cell": drawing.cell,
        "engine": engine,
        "width_um": drawing.width / 1000,
        "height_um": drawing.height / 1000,
        "class": recipe.cell_class,
        "function": recipe.function,
        "drive": recipe.drive,
        "kit_match": recipe.kit_match,
        "ports": subckt.ports,
        "pins": recipe.pins,
        "sensitive_pairs": recipe.sensitive_pairs,
        "sensitive_latches": recipe.sensitive_latches,
        "spacing": spacing,
        "islands": len(placement.islands),
        "cross_segments_um": {kind: [x / 1000 for x in xs] for kind, xs in sorted(drawing.crosses.items())},
        "tie_reach_um": reach,
        "route_layers": sorted({shape.layer for shape in drawing.metal if shape.role != "via"}),
        "devices": entries,
        "nets": sorted(subckt.nets()),
    }
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")
