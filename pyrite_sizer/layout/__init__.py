"""Layouts drawn with klayout.db from the SG13G2 layout rules."""

from pathlib import Path

from .vcdl import write


def build(design="designs/uwb_tx.toml", out_dir="build/gds"):
    """Write out_dir/uwb_vcdl.gds from the sizes in design and return its path."""
    path, _ = write(Path(design), Path(out_dir))
    return path
