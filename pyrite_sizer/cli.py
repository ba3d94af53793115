"""The pyrite command."""

import argparse
import sys
from pathlib import Path

from . import __version__
from .kit import KitError
from .netlist import DesignError, SpiceError, load_design, render_design

DEFAULT_DESIGN = "designs/uwb_tx.toml"


class CommandError(Exception):
    pass


def netlist(args) -> None:
    design = load_design(args.design)
    for path in render_design(design, args.out, args.templates):
        print(f"wrote {path}")


def layout(args) -> None:
    try:
        from . import layout as generator
    except ImportError as error:
        raise CommandError(f"the layout generator cannot be loaded ({error})") from None

    design = Path(args.design)
    if not design.is_file():
        raise CommandError(f"{design}: design file not found")
    out_dir = Path(args.out)
    out_dir.mkdir(parents=True, exist_ok=True)
    generator.build(design, out_dir)


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(
        prog="pyrite",
        description="Sizing of IHP SG13G2 analog blocks, from design files to netlists and layouts.",
    )
    top.add_argument("--version", action="version", version=f"pyrite {__version__}")
    commands = top.add_subparsers(dest="command", metavar="COMMAND", required=True)

    command = commands.add_parser("netlist", help="render the schematic netlists of a design into cells/")
    command.add_argument("--design", default=DEFAULT_DESIGN, help=f"design file (default {DEFAULT_DESIGN})")
    command.add_argument("--out", default="cells", help="output folder (default cells)")
    command.add_argument("--templates", default="templates", help="template folder (default templates)")
    command.set_defaults(run=netlist)

    command = commands.add_parser("layout", help="draw the layouts of a design into build/gds/")
    command.add_argument("--design", default=DEFAULT_DESIGN, help=f"design file (default {DEFAULT_DESIGN})")
    command.add_argument("--out", default="build/gds", help="output folder (default build/gds)")
    command.set_defaults(run=layout)
    return top


def main(argv=None) -> int:
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except (CommandError, DesignError, KitError, SpiceError) as error:
        message = str(error)
    except OSError as error:
        message = f"{error.strerror or error}: {error.filename}" if error.filename else str(error)
    except Exception as error:
        # the layout generator raises its own errors, which still end as one line and exit 2
        message = f"{type(error).__name__}: {error}"
    else:
        return 0
    print(f"pyrite {args.command}: " + " ".join(message.split()), file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
