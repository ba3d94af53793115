#!/usr/bin/env python3
"""Candidate evaluations per second of the model on one core: the line's delay alone, and the search's
whole evaluation (line, bridge pulse and spectrum at the scan and trims of all seven corners)."""

import os
import sys
import time

os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np

from pyrite_sizer import model, search, tables
from pyrite_sizer.netlist import load_design

CANDIDATES = 10_000
SEARCH_CANDIDATES = 3
SEED = 1


def main():
    design = load_design("designs/uwb_tx.toml")
    corner = {c.name: c for c in tables.read_corners("signoff/uwb_tx.limits.toml")}["tt_1v20_27"]
    loaded = model.load_tables("build/tables", corner)
    rng = np.random.default_rng(SEED)
    widths = {"MPS": rng.uniform(24, 48, CANDIDATES), "MNS": rng.uniform(20, 40, CANDIDATES)}
    vctrl = rng.uniform(0.2, corner.vdd - 0.2, CANDIDATES)
    cells = design["cell"]

    for charge, what in ((False, "delay alone"), (True, "delay and supply charge")):
        start = time.perf_counter()
        bias = model.control_cell(loaded, cells["uwb_ctrl"], design.get("chain", {}), corner.vdd, vctrl)
        edge = model.stage_edge(loaded, cells["uwb_stage"], design["tap_load"], corner.vdd, bias.vbp, bias.vbn,
                                model.Loads(), True, widths, charge=charge)
        seconds = time.perf_counter() - start

        if not np.all(np.isfinite(edge.t_stage)) or (charge and not np.all(np.isfinite(edge.charge))):
            print("model gave a figure that is not finite", file=sys.stderr)
            return 1
        print(f"{CANDIDATES} candidates (control cell and one falling edge each, {what}, random starver widths "
              f"and VCTRL at tt_1v20_27) in {seconds:.2f} s: {CANDIDATES / seconds:.0f} evaluations per second "
              f"on one core")

    # the search's evaluation, one candidate at a time as optuna asks for them
    corners = tables.read_corners("signoff/uwb_tx.limits.toml")
    by_corner = {c.name: model.load_tables("build/tables", c) for c in corners}
    base = search.values_of(design.data)
    start = time.perf_counter()
    for k in range(SEARCH_CANDIDATES):
        values = dict(base, unit_wp=base["unit_wp"] + 5 * k)
        search.evaluate(search.apply(design.data, values), by_corner, corners)
    seconds = time.perf_counter() - start
    print(f"{SEARCH_CANDIDATES} search candidates (line, bridge pulse and spectrum at {search.SCAN_POINTS} scan points "
          f"and {len(search.TARGETS_GHZ)} trims at {len(corners)} corners, energy at tt) in {seconds:.1f} s: "
          f"{SEARCH_CANDIDATES / seconds:.3f} evaluations per second on one core")
    return 0


if __name__ == "__main__":
    sys.exit(main())
