"""Layouts drawn with klayout.db from the SG13G2 layout rules."""

from pathlib import Path

from . import tx, vcdl


def build(design="designs/uwb_tx.toml", out_dir="build/gds"):
    """Write out_dir/uwb_vcdl.gds and out_dir/uwb_tx.gds from the sizes in design; return the line's path."""
    path, _ = vcdl.write(Path(design), Path(out_dir))
    tx.write(Path(design), Path(out_dir))
    return path
