"""The IHP SG13G2 process kit as the tool uses it."""

import os
from pathlib import Path

NAME = "ihp-sg13g2"
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
DEVICES = {"nmos": NMOS, "pmos": PMOS}

# drawing limits of the 1.2 V devices, in um
MIN_FINGER_WIDTH = 0.15
MIN_LENGTH = 0.13


class KitError(Exception):
    pass


def check_name(name) -> str:
    if name != NAME:
        raise KitError(f"unknown kit {name!r}, pyrite-sizer supports only {NAME!r}")
    return name


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk")


def folder() -> Path:
    return pdk_root() / NAME


def ngspice_folder() -> Path:
    return folder() / "libs.tech" / "ngspice"


def models() -> Path:
    return ngspice_folder() / "models"


def spiceinit() -> Path:
    return ngspice_folder() / ".spiceinit"


def corner_lib() -> Path:
    return models() / "cornerMOSlv.lib"


def osdi() -> Path:
    return ngspice_folder() / "osdi" / "psp103.osdi"


def check_files() -> Path:
    if not folder().is_dir():
        raise KitError(f"kit folder {folder()} not found (PDK_ROOT must be the folder that holds {NAME})")
    missing = [str(path) for path in (spiceinit(), corner_lib(), osdi()) if not path.is_file()]
    if missing:
        raise KitError(f"kit {NAME} at {folder()} lacks " + ", ".join(missing))
    return folder()
