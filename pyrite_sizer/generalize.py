"""The sizing model against ngspice on candidates drawn from the search's grid with a fixed seed.

Each candidate's schematic transmitter runs the pulse bench's short run at three VCTRL points at
five corners, and the model predicts the same points from the schematic tables. The errors of fc,
vpp, psd_gps and the pulse's length, by figure and corner, go into a generated section of
runs/model.md, and every point's figures into build/generalization/points.csv, which the search
can seed its residual model with. A point whose pulse the spectrum's window cuts, in ngspice or in
the model, is counted apart and judges nothing; a point where the model gives no value at all is
listed as a miss of its own. A rerun takes the ngspice results of a deck it has run before with the
same cells, unless told to run them again.
"""

import argparse
import csv
import hashlib
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bench, model, ngspice, search, spectrum, tables

CORNERS = ("tt_1v20_27", "ss_1v10_80", "ss_1v10_m40", "ff_1v30_m40", "ff_1v30_80")
CANDIDATES = 12
SEED = 16
OUT = "build/generalization"
REPORT = "runs/model.md"
# error limits: fc is the specification's acceptance, the others the model's targets
TARGETS = {"fc": 10.0, "vpp": 10.0, "psd_gps": 1.5, "pulse": 10.0}
UNITS = {"fc": "%", "vpp": "%", "psd_gps": "dB", "pulse": "%"}
ENERGY_SHARE = 0.99
GRID_TOLERANCE = 1e-9
BEGIN = "<!-- generalization table: begin -->"
END = "<!-- generalization table: end -->"
COLUMNS = ("candidate", "corner", "vctrl", "state", "fc_sim", "fc_model", "vpp_sim", "vpp_model", "psd_gps_sim",
           "psd_gps_model", "pulse_sim", "pulse_model")


class GeneralizeError(Exception):
    pass


# candidates

def grid_count(parameter):
    return int(round((parameter.high - parameter.low) / parameter.step))


def draw(count=CANDIDATES, seed=SEED, parameters=search.PARAMETERS):
    """count candidates, each parameter drawn evenly from its grid."""
    rng = np.random.default_rng(seed)
    candidates = []
    for _ in range(count):
        values = {}
        for parameter in parameters:
            value = parameter.low + parameter.step * int(rng.integers(0, grid_count(parameter) + 1))
            values[parameter.name] = int(value) if float(parameter.step).is_integer() and \
                float(parameter.low).is_integer() else round(value, 9)
        candidates.append(values)
    return candidates


def check_on_grid(values, parameters=search.PARAMETERS):
    """Every parameter present, within its bounds and on a step of its grid; anything else fails."""
    for parameter in parameters:
        if parameter.name not in values:
            raise GeneralizeError(f"candidate has no {parameter.name}")
        value = float(values[parameter.name])
        steps = (value - parameter.low) / parameter.step
        if not (parameter.low - GRID_TOLERANCE <= value <= parameter.high + GRID_TOLERANCE) or \
                abs(steps - round(steps)) > GRID_TOLERANCE * max(1.0, abs(steps)):
            raise GeneralizeError(f"{parameter.name} = {value:g} is off the search's grid "
                                  f"({parameter.low:g} to {parameter.high:g} in steps of {parameter.step:g})")
    extra = sorted(set(values) - {parameter.name for parameter in parameters})
    if extra:
        raise GeneralizeError(f"candidate has parameters that the search lacks: {', '.join(extra)}")


def vctrl_points(vdd):
    """0.2, 0.6 and 1.0 V, the top point no higher than VDD - 0.2 V."""
    return [0.2, 0.6, min(1.0, round(vdd - 0.2, 6))]


# figures of one point

def energy_span_ps(time, voltage, share=ENERGY_SHARE):
    """Length in ps of the stretch that holds the middle share of the pulse's energy (v squared)."""
    time = np.asarray(time, dtype=float)
    power = np.asarray(voltage, dtype=float) ** 2
    if time.size < 2 or not np.all(np.diff(time) > 0):
        raise GeneralizeError("a pulse's energy span needs at least two samples in rising time")
    cumulative = np.concatenate(([0.0], np.cumsum((power[1:] + power[:-1]) / 2 * np.diff(time))))
    total = cumulative[-1]
    if not total > 0:
        raise GeneralizeError("the pulse has no energy")
    low, high = np.interp([(1 - share) / 2 * total, (1 + share) / 2 * total], cumulative, time)
    return float(high - low) * 1e12


@dataclass
class Point:
    candidate: int
    corner: str
    vctrl: float
    state: str  # "both"; "cut: " and the sides whose pulse the window cut; or "no model value: " and why
    simulated: dict
    predicted: dict


def simulated_point(path):
    """fc, vpp, psd_gps and the pulse's length of one short run, or None where the window cuts the pulse."""
    time, voltage = spectrum.read_waveform(path, "port", t_fall=bench.EDGE_MIDDLE)
    try:
        found = bench.pulse_figures(path)
    except spectrum.WindowCutError:
        return None
    start, stop = spectrum.window_bounds(bench.EDGE_MIDDLE)
    inside = (time >= start) & (time <= stop)
    return {"fc": found["fc_ghz"], "vpp": found["vpp_mv"], "psd_gps": found["psd_gps_dbm"],
            "pulse": energy_span_ps(time[inside], voltage[inside])}


def predicted_point(corner_tables, data, vdd, vctrl):
    """The model's fc, vpp, psd_gps and pulse length at one VCTRL, None where the window cuts its pulse,
    or the model's own error where it gives no value."""
    try:
        found = model.transmitter(corner_tables, data, vdd, [vctrl], energy=False).figures
    except spectrum.WindowCutError:
        return None
    except model.ModelError as problem:
        return problem
    return {"fc": float(found["fc_ghz"][0]), "vpp": float(found["vpp_mv"][0]),
            "psd_gps": float(found["psd_gps_dbm"][0]), "pulse": float(found["pulse_ps"][0])}


def point_state(simulated, predicted):
    if isinstance(predicted, model.ModelError):
        return f"no model value: {predicted}"
    sides = [name for name, found in (("ngspice", simulated), ("model", predicted)) if found is None]
    return "cut: " + " and ".join(sides) if sides else "both"


def fingerprint(*paths):
    digest = hashlib.sha256()
    for path in paths:
        digest.update(Path(path).read_bytes())
    return digest.hexdigest()


def run_corner(number, values, corner, corner_tables, folder, design, rerun=False):
    """One candidate at one corner: one ngspice deck of the three short runs, and the model at each point.

    The deck is run again unless the folder holds its results from a run of the same deck, cells and
    header (their digest in points.done).
    """
    data = search.apply(design, values)
    folder = Path(folder).resolve() / f"candidate_{number}" / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    cells = search.render_cells(data, folder, source=f"generalization candidate {number}")
    header = search.corner_header(folder, corner)
    points = vctrl_points(corner.vdd)
    names = [f"point_{k}.txt" for k in range(1, len(points) + 1)]
    blocks = "\n".join(bench.pulse_block(vctrl, name) for vctrl, name in zip(points, names))
    deck = bench.tx_deck(str(header), str(cells), corner.vdd, f"candidate {number} at {corner.name}",
                         "v(OUTP) v(OUTN)", blocks)
    (folder / "points.new").write_text(deck)
    done = folder / "points.done"
    digest = fingerprint(folder / "points.new", cells, header)
    if rerun or not done.is_file() or done.read_text().strip() != digest:
        done.unlink(missing_ok=True)
        bench.fresh_names(folder, "point", len(points))
        ngspice.run(deck, folder, "points.sp")
        done.write_text(digest + "\n")
    found = []
    for vctrl, name in zip(points, names):
        simulated = simulated_point(folder / name)
        predicted = predicted_point(corner_tables, data, corner.vdd, vctrl)
        state = point_state(simulated, predicted)
        found.append(Point(number, corner.name, vctrl, state, simulated or {},
                           predicted if state == "both" else {}))
    return found


# errors

def error(name, simulated, predicted):
    """The model's error of one figure: in percent of ngspice's value, or in dB for psd_gps."""
    if name == "psd_gps":
        return abs(predicted - simulated)
    if simulated == 0:
        raise GeneralizeError(f"{name} is 0 in ngspice, so it has no relative error")
    return abs(predicted - simulated) / abs(simulated) * 100


def median_and_largest(values):
    """The median and the largest of some errors; none fails."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise GeneralizeError(f"errors {values} give no median and largest")
    return float(np.median(values)), max(values)


@dataclass
class Row:
    figure: str
    corner: str
    points: int
    median: float
    largest: float
    over: int


def summarize(points, corners=CORNERS, figures=tuple(TARGETS)):
    """For each figure, one row a corner and one over all corners, from the points that both sides judged."""
    rows = []
    for figure in figures:
        for corner in (*corners, "all"):
            judged = [point for point in points if point.state == "both" and corner in ("all", point.corner)]
            if not judged:
                continue
            errors = [error(figure, point.simulated[figure], point.predicted[figure]) for point in judged]
            median, largest = median_and_largest(errors)
            rows.append(Row(figure, corner, len(errors), median, largest,
                            sum(1 for value in errors if value > TARGETS[figure])))
    return rows


def markdown(rows, points, command, candidates, seed):
    cut = [point for point in points if point.state.startswith("cut: ")]
    failed = [point for point in points if point.state.startswith("no model value: ")]
    lines = [
        BEGIN,
        f"<!-- generated by `{command}`; edit pyrite_sizer/generalize.py, not this table -->",
        "",
        f"{candidates} candidates drawn from the search's grid with seed {seed}, each at "
        f"{', '.join(CORNERS)} and VCTRL = 0.2, 0.6 and 1.0 V (0.9 V at 1.1 V), on the schematic. "
        f"Limits: fc {TARGETS['fc']:g} % (the specification's acceptance), vpp {TARGETS['vpp']:g} %, "
        f"psd_gps {TARGETS['psd_gps']:g} dB and the pulse's length {TARGETS['pulse']:g} % (the time that holds "
        f"{ENERGY_SHARE:.0%} of ngspice's pulse energy, against the model's eight stages and driver ramp).",
        "",
        "| figure | corner | points | median error | largest error | points over the limit |",
        "|---|---|---|---|---|---|",
    ]
    for row in rows:
        unit = UNITS[row.figure]
        lines.append(f"| {row.figure} | {row.corner} | {row.points} | {row.median:.1f} {unit} | "
                     f"{row.largest:.1f} {unit} | {row.over} |")
    lines += ["", f"{len(cut)} of {len(points)} points had a pulse that the window cut"
              + (": " + "; ".join(f"candidate {point.candidate} at {point.corner}, {point.vctrl:g} V "
                                  f"({point.state[5:]})" for point in cut) if cut else "") + ".",
              "", f"At {len(failed)} of {len(points)} points the model gave no value, a miss of every figure"
              + (": " + "; ".join(f"candidate {point.candidate} at {point.corner}, {point.vctrl:g} V "
                                  f"({point.state[16:]})" for point in failed) if failed else "") + ".", END]
    return "\n".join(lines) + "\n"


def write_section(path, text):
    """Put the table between its markers in the report, or at its end where it has none yet."""
    path = Path(path)
    old = path.read_text()
    if (BEGIN in old) != (END in old) or old.count(BEGIN) > 1:
        raise GeneralizeError(f"{path}: the generalization table's markers are broken")
    if BEGIN in old:
        head, rest = old.split(BEGIN, 1)
        new = head + text.rstrip("\n") + rest.split(END, 1)[1]
    else:
        new = old.rstrip("\n") + "\n\n" + text
    path.write_text(new)


def write_points(points, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for point in points:
            row = [point.candidate, point.corner, f"{point.vctrl:g}", point.state]
            for name in ("fc", "vpp", "psd_gps", "pulse"):
                row += [repr(point.simulated.get(name, "")), repr(point.predicted.get(name, ""))]
            writer.writerow(row)


def run(candidates, corners, tables_folder, out, jobs, design, rerun=False):
    """Every candidate at every corner; a missing table, a failed run or a garbled result stops it all."""
    corner_tables = {corner.name: model.load_tables(tables_folder, corner) for corner in corners}
    work = [(number, values, corner) for number, values in enumerate(candidates, 1) for corner in corners]
    for _, values, _ in work:
        check_on_grid(values)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_corner, number, values, corner, corner_tables[corner.name], out, design, rerun)
                   for number, values, corner in work]
        return [point for future in futures for point in future.result()]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pyrite_sizer.generalize", description=__doc__.splitlines()[0])
    parser.add_argument("--candidates", type=int, default=CANDIDATES)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at a time, one core each")
    parser.add_argument("--tables", default=bench.TABLES)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--report", default=REPORT)
    parser.add_argument("--design", default=bench.DESIGN)
    parser.add_argument("--rerun", action="store_true", help="run every deck again, even where its results stand")
    args = parser.parse_args(argv)
    command = "python3 -m pyrite_sizer.generalize" + "".join(f" {arg}" for arg in (argv or sys.argv[1:]))
    try:
        if args.candidates < 1:
            raise GeneralizeError("--candidates must be at least 1")
        by_name = {corner.name: corner for corner in tables.read_corners(bench.LIMITS)}
        corners = [by_name[name] for name in CORNERS]
        design = bench.read_design(args.design)
        points = run(draw(args.candidates, args.seed), corners, args.tables, Path(args.out), args.jobs, design,
                     args.rerun)
        rows = summarize(points)
        write_points(points, Path(args.out) / "points.csv")
        write_section(args.report, markdown(rows, points, command, args.candidates, args.seed))
    except (GeneralizeError, tables.TableError, model.ModelError, ngspice.SimulationError, spectrum.SpectrumError,
            bench.BenchError, OSError, KeyError) as problem:
        print(f"generalize: {problem}", file=sys.stderr)
        return 1
    print(f"generalize: {len(points)} points, table in {args.report}, figures in {Path(args.out) / 'points.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
