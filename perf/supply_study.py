#!/usr/bin/env python3
"""fc at the top sweep points of the transmitter under variants of its VDD capacitor.

Reads the decks of a finished schematic sweep, `signoff sim signoff/uwb_tx.toml sweep --schematic`,
from build/signoff/uwb_tx.sim.sweep, changes the capacitor MCDD and its damping device MRDD (or
takes the bond wires out) in a copy of each corner's cells, and reruns the chosen sweep points with
the sweep's own control lines. Each variant runs in its own folder under build/supply_study, one
ngspice run at a time per worker, and prints fc, the pulse energy in the port and the sub-pulse count
at each point.

    python3 perf/supply_study.py base,ideal,c96r5 [--jobs 4]
"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from pyrite_sizer import bench, spectrum

SWEEP = Path("build/signoff/uwb_tx.sim.sweep/spec/sweep")
OUT = Path("build/supply_study")
# the points around the top of the range where fc fell at one step before the capacitor was damped
POINTS = {"tt_1v20_27": [5, 6, 7], "ss_1v10_m40": [7, 8, 9]}
DESIGNED = (r"^XMCDD nd VDD nd VSS sg13_lv_nmos w=\S+ l=\S+ ng=\S+", r"^XMRDD nd VDD VSS VSS sg13_lv_nmos w=\S+ l=\S+ ng=\S+")


def capacitor(width, fingers, damping_width, damping_fingers):
    """MCDD of width um at l = 2 um, about 12.7 fF/um2 at tt, and MRDD of damping_width um at l = 0.13 um."""
    return [(DESIGNED[0], f"XMCDD nd VDD nd VSS sg13_lv_nmos w={width}u l=2u ng={fingers}"),
            (DESIGNED[1], f"XMRDD nd VDD VSS VSS sg13_lv_nmos w={damping_width}u l=0.13u ng={damping_fingers}")]


IDEAL = [(r"^(L\S+ \S+ \S+) 1n$", r"\1 1f")]
VARIANTS = {
    "base": ((), ()),
    "ideal": ((), IDEAL),
    "nocap": (capacitor(400, 40, 0.15, 1), ()),
    "c10r25": (capacitor(400, 40, 25, 5), ()),
    "c10r5": (capacitor(400, 40, 125, 25), ()),
    "c40r6": (capacitor(1600, 160, 100, 20), ()),
    "c96r5": (capacitor(3800, 380, 125, 25), ()),
    "c192r3": (capacitor(7600, 760, 200, 40), ()),
}


def substitute(text, pairs, where):
    for pattern, replacement in pairs:
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        if not count:
            raise SystemExit(f"{where}: no line matches {pattern}")
    return text


def run(corner, variant, points):
    cells_pairs, deck_pairs = VARIANTS[variant]
    source = SWEEP / corner
    folder = (OUT / f"{corner}_{variant}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cells = substitute((source / "cells.spice").read_text(), cells_pairs, f"{corner} cells")
    (folder / "cells.spice").write_text(cells)
    deck = (source / "sweep" / "sweep.sp").read_text()
    deck = deck.replace(str((source / "cells.spice").resolve()), str(folder / "cells.spice"))
    deck = substitute(deck, deck_pairs, f"{corner} deck")
    head, rest = deck.split("save v(OUTP) v(OUTN)\n")
    blocks = re.findall(r"(alter VCTRL dc = [0-9.]+\n.*?destroy all\n)", rest, re.S)
    tail = rest[rest.rindex("destroy all\n") + len("destroy all\n"):]
    (folder / "study.sp").write_text(head + "save v(OUTP) v(OUTN)\n" + "".join(blocks[p - 1] for p in points) + tail)
    init = source / "sweep" / ".spiceinit"
    if init.is_file():
        (folder / ".spiceinit").write_text(init.read_text())
    done = subprocess.run(["ngspice", "-b", "study.sp"], cwd=folder, capture_output=True, text=True)
    found = []
    for point in points:
        path = folder / f"sweep_{point}.txt"
        if done.returncode or not path.is_file():
            found.append(f"{point}: failed")
            continue
        time, voltage = spectrum.read_waveform(path, "port")
        figures = spectrum.summary(time, voltage, bench.EDGE_MIDDLE)
        found.append(f"{point}: {figures['fc_ghz']:.3f} GHz {figures['energy_pj']:.3f} pJ "
                     f"{int(figures['sub_pulses'])}")
    return f"{corner} {variant}: " + ", ".join(found)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("variants", help="comma-separated: " + ",".join(VARIANTS))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    names = args.variants.split(",")
    unknown = [name for name in names if name not in VARIANTS]
    if unknown:
        raise SystemExit(f"unknown variants: {', '.join(unknown)}")
    if not SWEEP.is_dir():
        raise SystemExit(f"{SWEEP}: run `signoff sim signoff/uwb_tx.toml sweep --schematic` first")
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    os.environ["PDK"] = "ihp-sg13g2"  # the .spiceinit loads the kit's osdi models by $PDK
    with ThreadPoolExecutor(args.jobs) as pool:
        jobs = [pool.submit(run, corner, name, points) for corner, points in POINTS.items() for name in names]
        for job in jobs:
            print(job.result(), flush=True)


if __name__ == "__main__":
    sys.exit(main())
