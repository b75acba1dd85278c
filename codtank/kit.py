import os
import pathlib

KIT = "ihp-sg13g2"
CORNER_LIBRARY = "cornerMOSlv.lib"
MODEL_FILES = ["cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib"]
OSDI_FILES = ["psp103.osdi", "psp103_nqs.osdi"]


class KitError(Exception):
    pass


def kit_paths(kit=KIT):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    ngspice = pathlib.Path(pdk_root) / kit / "libs.tech" / "ngspice"
    if not (pathlib.Path(pdk_root) / kit).is_dir():
        raise KitError(f"kit {kit} is not under PDK_ROOT ({pdk_root})")
    spiceinit = ngspice / ".spiceinit"
    models = ngspice / "models"
    for path in [spiceinit, models / CORNER_LIBRARY]:
        if not path.is_file():
            raise KitError(f"kit {kit} has no {path.relative_to(pathlib.Path(pdk_root) / kit)}")
    return spiceinit, models, ngspice / "osdi"
