# ----------------------------------------------------------------------------
# layers.py  SG13G2 GDS layer numbers used by rhbd
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ":        (1, 0),
    "GatPoly":      (5, 0),
    "Cont":         (6, 0),
    "Metal1":       (8, 0),
    "Metal1.pin":   (8, 2),
    "Metal1.label": (8, 25),
    "Metal2":       (10, 0),
    "Metal2.pin":   (10, 2),
    "Metal2.label": (10, 25),
    "pSD":          (14, 0),
    "Via1":         (19, 0),
    "NWell":        (31, 0),
    "Recog.diode":  (99, 31),
    "prBoundary":   (189, 4),
}
