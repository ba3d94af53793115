"""The IHP SG13G2 process kit as the tool uses it."""

import functools
import os
import re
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


@functools.lru_cache(maxsize=None)
def fringe(kind, path=None) -> float:
    """Outer gate fringe capacitance of a device in F per um of finger width, from the kit's model card.

    The card divides cfrw by the finger count, so a device of ng fingers carries the fringe of one
    finger's width on each side of its gate, and a one-finger device that of its whole width.
    """
    path = Path(path) if path else models() / "sg13g2_moslv_parm.lib"
    if kind not in DEVICES:
        raise KitError(f"unknown device kind {kind!r}")
    if not path.is_file():
        raise KitError(f"kit file {path} not found")
    text = path.read_text()
    start = text.find(f".model sg13g2_lv_{kind}_psp ")
    if start < 0:
        raise KitError(f"{path}: no model sg13g2_lv_{kind}_psp")
    end = text.find(".model", start + 1)
    match = re.search(r"cfrw\s*=\s*'\s*([0-9.eE+-]+)\s*/\s*ng\s*'", text[start:end if end > 0 else None])
    if not match:
        raise KitError(f"{path}: sg13g2_lv_{kind}_psp has no cfrw of the form 'value / ng'")
    return float(match.group(1))


def check_files() -> Path:
    if not folder().is_dir():
        raise KitError(f"kit folder {folder()} not found (PDK_ROOT must be the folder that holds {NAME})")
    missing = [str(path) for path in (spiceinit(), corner_lib(), osdi()) if not path.is_file()]
    if missing:
        raise KitError(f"kit {NAME} at {folder()} lacks " + ", ".join(missing))
    return folder()
