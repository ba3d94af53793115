#!/usr/bin/env python3
"""Run one stored trial of a sizing study through the pulse and sweep benches at every corner.

    python3 perf/confirm_trial.py --storage sqlite:///build/search/uwb_tx_ngspice.db --study uwb_tx_ngspice --trial 31
"""

import argparse
import os
import sys
from pathlib import Path

os.environ.setdefault("OMP_NUM_THREADS", "1")

from pyrite_sizer import search

FIGURES = (("sweep", "fc_low_ghz"), ("sweep", "fc_high_ghz"), ("sweep", "monotonic"), ("pulse", "psd_gps_dbm"),
           ("pulse", "vpp_mv"), ("pulse", "energy_pj"), ("pulse", "sub_pulses"))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--storage", required=True)
    parser.add_argument("--study", required=True)
    parser.add_argument("--trial", type=int, required=True)
    parser.add_argument("--design", default="designs/uwb_tx.toml")
    parser.add_argument("--runs", default="build/search/confirm")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()

    try:
        study = search.load_study(args.storage, args.study)
        trial = next((t for t in study.trials if t.number == args.trial), None)
        if trial is None:
            raise search.SearchError(f"study {args.study} has no trial {args.trial}")
        options = search.Options(design=args.design, study=f"{args.study}_{args.trial}", runs=args.runs, jobs=args.jobs,
                                 storage=f"sqlite:///{Path(args.runs).resolve() / 'unused.db'}")
        Path(args.runs).mkdir(parents=True, exist_ok=True)
        runner = search.Search(options)
        confirmed = runner.ngspice_confirmation(search.apply(runner.base, trial.params),
                                                Path(args.runs) / f"{args.study}_trial_{args.trial}")
    except search.SearchError as error:
        print(f"confirm_trial: {error}", file=sys.stderr)
        return 2

    print("| corner | " + " | ".join(name for _, name in FIGURES) + " |")
    print("|---|" + "---|" * len(FIGURES))
    for corner, benches in confirmed.items():
        if "failure" in benches:
            print(f"| {corner} | stopped: {benches['failure'].replace('|', '/')} |" + " |" * (len(FIGURES) - 1))
            continue
        cells = [benches.get(bench, {}).get(name) for bench, name in FIGURES]
        print(f"| {corner} | " + " | ".join("" if v is None else f"{v:.4g}" for v in cells) + " |")
    misses = search.row_misses(confirmed)
    print("\nrows missed: " + (", ".join(f"{row} ({where}, {value:.4g})" for row, (where, value) in misses.items()) or "none"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
