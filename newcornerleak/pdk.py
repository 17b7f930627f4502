# ======================================================================
# pdk.py  locations of the kit's cell views and models
# ======================================================================

import os
from dataclasses import dataclass
from pathlib import Path

from . import errors

KIT_NAME = "ihp-sg13g2"
STDCELL  = "sg13g2_stdcell"


class KitError(errors.Error):
    pass


@dataclass(frozen=True)
class Kit:
    name:       str
    pdk_root:   Path
    root:       Path
    spice:      Path
    lef:        Path
    liberty:    Path
    models:     Path
    osdi:       Path
    spiceinit:  Path

    def shipped_lib(self, filename):
        path = self.liberty / filename
        if not path.is_file():
            raise KitError(f"shipped Liberty file {path} is missing")
        return path


# ---- lookup ----------------------------------------------------------

def locate(name=KIT_NAME, pdk_root=None):
    if name != KIT_NAME:
        raise KitError(f"kit '{name}' is not supported; only {KIT_NAME} is")
    root_text = pdk_root or os.environ.get("PDK_ROOT")
    if not root_text:
        raise KitError("PDK_ROOT is not set, so the kit cannot be found")
    pdk_root = Path(root_text)
    root     = pdk_root / name
    cells    = root / "libs.ref" / STDCELL
    ngspice  = root / "libs.tech" / "ngspice"
    kit = Kit(name      = name,
              pdk_root  = pdk_root,
              root      = root,
              spice     = cells / "spice" / f"{STDCELL}.spice",
              lef       = cells / "lef" / f"{STDCELL}.lef",
              liberty   = cells / "lib",
              models    = ngspice / "models",
              osdi      = ngspice / "osdi",
              spiceinit = ngspice / ".spiceinit")
    for path in (kit.spice, kit.lef, kit.spiceinit):
        if not path.is_file():
            raise KitError(f"kit file {path} is missing")
    for path in (kit.liberty, kit.models, kit.osdi):
        if not path.is_dir():
            raise KitError(f"kit folder {path} is missing")
    return kit
