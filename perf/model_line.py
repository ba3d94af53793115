#!/usr/bin/env python3
"""The model's t_stage against ngspice on the line, at nine VCTRL points at every corner.

Each corner runs the deck of the bench vcdl with nine points instead of two, in a folder of its own
under --runs, and the model predicts both edges at the same points. The tables of both are printed
as the model's error in percent. The line is the schematic, or with --netlist an extracted netlist,
from which the model then takes the stages' wiring and drawn junctions and the extracted tables.
"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np

from pyrite_sizer import bench, kit, model, ngspice, tables
from pyrite_sizer.netlist import load_design

POINTS = 9
EDGES = {"fall": "falling", "rise": "rising"}
CELLS = "cells/uwb_vcdl.spice"


def simulate(corner, design, runs, netlist):
    folder = Path(runs) / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* {corner.name}\n.lib {kit.corner_lib()} mos_{corner.process}\n.temp {corner.temp:g}\n")
    deck = bench.vcdl_deck(str(header), str(Path(netlist).resolve()), corner.vdd, design, POINTS)
    output = ngspice.run(deck, folder, "vcdl.sp", tolerate=bench.klu_warnings(deck))
    names = [f"t_stage_{edge}_{k}" for edge in ("fall", "rise") for k in range(1, POINTS + 1)]
    found = ngspice.results(output, names)
    return {edge: np.array([found[f"t_stage_{edge}_{k}"] for k in range(1, POINTS + 1)]) for edge in ("fall", "rise")}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", required=True, help="folder for the ngspice runs, one folder per corner")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--netlist", default=CELLS, help="the line's netlist (default the schematic)")
    args = parser.parse_args()

    extracted = bench.is_extracted(args.netlist)
    loads = model.Loads()
    if extracted:
        loads = model.stage_loads(model.net_capacitance(args.netlist), junctions=model.net_junctions(args.netlist),
                                  couplings=model.net_couplings(args.netlist))

    design = load_design("designs/uwb_tx.toml")
    corners = tables.read_corners("signoff/uwb_tx.limits.toml")
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        simulated = list(pool.map(lambda corner: simulate(corner, design, args.runs, args.netlist), corners))

    predicted = []
    for corner in corners:
        found = model.line(model.load_tables(args.tables, corner, extracted=extracted), design, corner.vdd,
                           bench.sweep_points(corner.vdd, POINTS), loads)
        predicted.append({"fall": found.t_stage_ps, "rise": found.t_stage_rise_ps})

    for edge in EDGES:
        print(f"\n{EDGES[edge]} edge, model error in % at VCTRL from 0.2 V to VDD - 0.2 V\n")
        print("| corner | " + " | ".join(f"p{k}" for k in range(1, POINTS + 1)) + " |")
        print("|---|" + "---|" * POINTS)
        worst = 0.0
        for corner, sim, pred in zip(corners, simulated, predicted):
            error = (pred[edge] - sim[edge]) / sim[edge] * 100
            worst = max(worst, float(np.max(np.abs(error))))
            print(f"| {corner.name} | " + " | ".join(f"{e:+.1f}" for e in error) + " |")
        print(f"\nlargest error {worst:.1f} %")
        for corner, sim, pred in zip(corners, simulated, predicted):
            print(f"{corner.name} ngspice " + " ".join(f"{v:.1f}" for v in sim[edge])
                  + " | model " + " ".join(f"{v:.1f}" for v in pred[edge]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
