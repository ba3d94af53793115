#!/usr/bin/env python3
"""The model's figures for a design file at every corner, as the search judges a candidate."""

import argparse
import os
import sys

os.environ.setdefault("OMP_NUM_THREADS", "1")

from pyrite_sizer import model, search, tables
from pyrite_sizer.netlist import load_design

FIGURES = ("fc_low_ghz", "fc_high_ghz", "psd_gps_dbm", "vpp_mv", "sub_pulses", "bias_ua", "energy_pj")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--design", default="designs/uwb_tx.toml")
    parser.add_argument("--tables", default="build/tables")
    args = parser.parse_args()

    data = load_design(args.design).data
    corners = tables.read_corners("signoff/uwb_tx.limits.toml")
    by_corner = {c.name: model.load_tables(args.tables, c) for c in corners}
    found = search.evaluate(data, by_corner, corners)
    print("| corner | " + " | ".join(FIGURES) + " |")
    print("|---|" + "---|" * len(FIGURES))
    for name, figures in found["corners"].items():
        print(f"| {name} | " + " | ".join(f"{figures[k]:.4g}" if k in figures else "" for k in FIGURES) + " |")
    print("\nconstraints: " + ", ".join(f"{k} {v:+.3g}" for k, v in found["constraints"].items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
