# ----------------------------------------------------------------------------
# rhbd  radiation-hardened cells for IHP SG13G2
# ----------------------------------------------------------------------------
"""Cell generator and characterisation tools of the rhbd library."""

import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class RhbdError(Exception):
    """An input or build error that names what is wrong."""


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_dir():
    return pdk_root() / "ihp-sg13g2"
