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


def views(args) -> None:
    try:
        from .views import PORTS, ViewError, write_lef
    except ImportError as error:
        raise CommandError(f"the view writer cannot be loaded ({error})") from None

    if args.cell not in PORTS:
        raise CommandError(f"{args.cell}: no port table (cells: {' '.join(sorted(PORTS))})")
    gds = args.gds or f"build/gds/{args.cell}.gds"
    try:
        path = write_lef(gds, args.cell, PORTS[args.cell], args.out)
    except ViewError as error:
        raise CommandError(str(error)) from None
    print(f"wrote {path}")


LAYOUTS = {"1": (1,), "0": (0,), "both": (1, 0)}


def tables(args) -> None:
    import time

    from . import ngspice
    from . import tables as sweep

    try:
        corners = sweep.read_corners(args.limits)
        if args.compare:
            loaded = [sweep.load_table(args.out, device, corner) for device in sweep.kit.DEVICES.values()
                      for corner in corners]
            print(sweep.compare_report(loaded, args.compare, Path(args.runs) / "compare", args.jobs))
            return
        start = time.perf_counter()
        paths = sweep.build_tables(corners, args.out, args.runs, args.jobs, widths=args.widths or sweep.WIDTHS,
                                   pre_layouts=LAYOUTS[args.pre_layout])
        seconds = time.perf_counter() - start
    except (sweep.TableError, ngspice.SimulationError) as error:
        raise CommandError(str(error)) from None

    widths = args.widths or sweep.WIDTHS
    points = len(LAYOUTS[args.pre_layout]) * len(sweep.kit.DEVICES) * len(widths) * sum(sweep.Grid.default(corner.vdd).points for corner in corners)
    for path in paths:
        print(f"wrote {path}")
    print(f"{len(paths)} tables, {points} points, {sweep.table_bytes(paths)} bytes, "
          f"{seconds:.1f} s with {args.jobs} jobs")


def model(args) -> None:
    import numpy as np

    from . import tables as sweep
    from .model import (ModelError, compare_with_bench, comparison_markdown, line, load_tables, net_capacitance,
                        net_couplings, net_junctions, stage_loads)
    from .netlist import DesignError, load_design

    try:
        design = load_design(args.design)
        corners = sweep.read_corners(args.limits)
        chosen = [c for c in corners if args.corner in (None, c.name)]
        if not chosen:
            raise CommandError(f"no corner {args.corner} in {args.limits}")
        loaded = {c.name: load_tables(args.tables, c, extracted=bool(args.against or args.wiring)) for c in chosen}
        if args.against:
            results = compare_with_bench(loaded, design, chosen, args.against)
            print(comparison_markdown(results, "python3 -m pyrite_sizer.cli model --against " + args.against))
            return
        for corner in chosen:
            vctrl = np.linspace(0.2, corner.vdd - 0.2, 9)
            loads = (stage_loads(net_capacitance(args.wiring), junctions=net_junctions(args.wiring),
                                 couplings=net_couplings(args.wiring)) if args.wiring else None)
            found = line(loaded[corner.name], design, corner.vdd, vctrl, loads)
            print(f"{corner.name}: VCTRL " + " ".join(f"{v:.3f}" for v in vctrl))
            print("  t_stage falling (ps) " + " ".join(f"{t:.1f}" for t in found.t_stage_ps))
            print("  t_stage rising (ps)  " + " ".join(f"{t:.1f}" for t in found.t_stage_rise_ps))
            print("  bias (uA)            " + " ".join(f"{i * 1e6:.2f}" for i in found.bias.i_supply))
            print("  switched (pC)        " + " ".join(f"{q * 1e12:.3f}" for q in found.switched_charge))
            print("  charge per 1 us (pC) " + " ".join(f"{q * 1e12:.3f}" for q in found.charge_per_period))
    except (sweep.TableError, ModelError, DesignError) as error:
        raise CommandError(str(error)) from None


def size(args) -> None:
    from . import search

    options = search.Options(design=args.design, limits=args.limits, tables=args.tables, storage=args.storage or "",
                             study=args.study, seed=args.seed, trials=args.trials, rounds=args.rounds,
                             confirm=args.confirm, jobs=args.jobs, out=args.out, runs=args.runs,
                             corners=tuple(args.corner or ()))
    words = ["pyrite size", f"--trials {args.trials}", f"--rounds {args.rounds}", f"--confirm {args.confirm}",
             f"--seed {args.seed}", f"--study {args.study}"]
    try:
        best = search.size(options, " ".join(words), ngspice_only=args.ngspice_only, stream=sys.stdout)
    except search.SearchError as error:
        raise CommandError(str(error)) from None
    if best is not None:
        tt = best["confirmed"][search.ENERGY_CORNER]["pulse"]
        print(f"chosen: trial {best['trial']}, energy {tt['energy_pj']:.2f} pJ at tt in ngspice "
              f"({best['energy_model_pj']:.2f} pJ in the model)" + (f"; wrote {args.out}" if args.out else ""))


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

    command = commands.add_parser("views", help="write the LEF abstract of a drawn cell into build/views/")
    command.add_argument("--cell", default="uwb_tx", help="top cell, uwb_tx or uwb_vcdl (default uwb_tx)")
    command.add_argument("--gds", default=None, help="layout (default build/gds/CELL.gds)")
    command.add_argument("--out", default="build/views", help="output folder (default build/views)")
    command.set_defaults(run=views)

    command = commands.add_parser("tables", help="sweep the devices at every corner into operating-point tables")
    command.add_argument("--limits", default="signoff/uwb_tx.limits.toml",
                         help="limits file with the corners (default signoff/uwb_tx.limits.toml)")
    command.add_argument("--out", default="build/tables", help="table folder (default build/tables)")
    command.add_argument("--pre-layout", choices=sorted(LAYOUTS), default="both",
                         help="schematic devices (1), extracted ones (0) or both (default)")
    command.add_argument("--widths", type=float, nargs="+", default=None,
                         help="finger widths in um to sweep (default: all of 0.3 1 4)")
    command.add_argument("--runs", default="build/runs/tables", help="ngspice run folders (default build/runs/tables)")
    command.add_argument("--jobs", type=int, default=4, help="ngspice runs at a time (default 4)")
    command.add_argument("--compare", type=int, default=0, metavar="COUNT",
                         help="instead of sweeping, check the tables against COUNT direct .op points per table")
    command.set_defaults(run=tables)

    command = commands.add_parser("model", help="predict t_stage, bias and charge of the delay line from the tables")
    command.add_argument("--design", default="designs/uwb_tx.toml")
    command.add_argument("--limits", default="signoff/uwb_tx.limits.toml")
    command.add_argument("--tables", default="build/tables")
    command.add_argument("--corner", default=None, help="one corner of the limits file (default: all)")
    command.add_argument("--wiring", default=None, help="extracted netlist to take the stages' wiring from")
    command.add_argument("--against", default=None,
                         help="folder of vcdl bench runs, one per corner, to compare with (prints markdown)")
    command.set_defaults(run=model)

    command = commands.add_parser("size", help="search the transmitter's sizes on the model and confirm them in ngspice")
    command.add_argument("--design", default=DEFAULT_DESIGN, help="design file the search starts from")
    command.add_argument("--limits", default="signoff/uwb_tx.limits.toml")
    command.add_argument("--tables", default="build/tables")
    command.add_argument("--storage", default=None,
                         help="optuna storage URL (default sqlite:///build/search/STUDY.db); a PostgreSQL URL "
                              "shares one study between machines")
    command.add_argument("--study", default="uwb_tx", help="study name (default uwb_tx)")
    command.add_argument("--seed", type=int, default=1, help="TPE sampler seed (default 1)")
    command.add_argument("--trials", type=int, default=200, help="model trials in all (default 200)")
    command.add_argument("--rounds", type=int, default=2, help="rounds, each closed by a confirmation (default 2)")
    command.add_argument("--confirm", type=int, default=2, help="candidates confirmed in ngspice a round (default 2)")
    command.add_argument("--jobs", type=int, default=4, help="ngspice runs at a time (default 4)")
    command.add_argument("--corner", action="append", help="limit the study to these corners (default: all)")
    command.add_argument("--runs", default="build/search", help="folder of the study's runs (default build/search)")
    command.add_argument("--out", default="", help="design file to write with the chosen sizes (default: none)")
    command.add_argument("--ngspice-only", action="store_true",
                         help="drive the study by the pulse bench at tt alone, with no model, for comparison")
    command.set_defaults(run=size)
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
