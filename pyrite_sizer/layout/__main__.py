import argparse

from . import tx, vcdl

parser = argparse.ArgumentParser(prog="python3 -m pyrite_sizer.layout", description="Draw uwb_vcdl and uwb_tx into GDS files.")
parser.add_argument("--design", default="designs/uwb_tx.toml", help="design file (default designs/uwb_tx.toml)")
parser.add_argument("--out", default="build/gds", help="output folder (default build/gds)")
args = parser.parse_args()
for module in (vcdl, tx):
    path, summary = module.write(args.design, args.out)
    print(f"wrote {path}: {summary['width_um']:.2f} um x {summary['height_um']:.2f} um")
