"""SG13G2 simulation set-up"""

import os
import shutil
from pathlib import Path

KIT = "ihp-sg13g2"
DEFAULT_ROOT = "/opt/pdk"
# Same as sign-off's [spice] options: without them the transient stalled now and then on IBIAS and VMEM
OPTIONS = "method=gear reltol=1e-4 rshunt=1e13"


class PdkError(Exception):
    pass


def check_kit(name):
    if name != KIT:
        raise PdkError(f"kit {name!r} is not set up in kokif; the only kit is {KIT}")


def kit_folder(name=KIT):
    check_kit(name)
    folder = Path(os.environ.get("PDK_ROOT", DEFAULT_ROOT)) / name
    if not (folder / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise PdkError(f"{folder} has no libs.tech/ngspice/.spiceinit; set PDK_ROOT to the folder that holds {name}")
    return folder


def model_folder(name=KIT):
    return kit_folder(name) / "libs.tech" / "ngspice" / "models"


def environment(name=KIT):
    """Environment for ngspice, so that the kit's .spiceinit loads this kit's OSDI models."""
    folder = kit_folder(name)
    return dict(os.environ, PDK_ROOT=str(folder.parent), PDK=name, OMP_NUM_THREADS="1")


def prepare(folder, name=KIT):
    """Copy the kit's .spiceinit into a run folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit_folder(name) / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    return folder


def header(corner, name=KIT, mismatch=False, seed=0):
    """Model and condition lines of one corner; a seed draws one mismatch sample."""
    models = model_folder(name)
    suffix = "_mismatch" if mismatch or seed else ""
    return "\n".join([
        f"* corner {corner.name}",
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}{suffix}",
        f".lib {models / 'cornerRES.lib'} res_{corner.res}{suffix}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner.cap}{suffix}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        f".option {OPTIONS}",
        *([f".option seed={seed}"] if seed else []),
    ]) + "\n"
