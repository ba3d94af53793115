"""Operating-point tables of the kit's 1.2 V devices, swept in ngspice at every corner of a limits file.

Each device and corner gets one table of id (A), gm and gds (S), cgg, cgd and cdd (F) per um of width
and vth (V) over a grid of VGS, VDS, VSB and L. The sweep runs one ngspice job per device, corner and VSB value, each a
DC sweep of VGS and VDS over one instance per length, and writes its data with wrdata. A lookup
interpolates a table in VGS, VDS, VSB and log L, on the logarithm of every positive quantity, and
refuses any point outside the grid.

Sign convention: PMOS tables hold magnitudes. Voltages are VGS = VS - VG, VDS = VS - VD and
VSB = VB - VS for the PMOS (VG - VS, VD - VS, VS - VB for the NMOS), so both devices conduct for
positive VGS and VDS and see reverse body bias for positive VSB. id is the drain current's
magnitude and vth the threshold's magnitude, both as the PSP model reports them.
"""

import hashlib
import math
import re
import sys
import tomllib
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from . import kit, ngspice

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
QUANTITIES = ("id", "gm", "gds", "cgg", "cgd", "cdd", "cjd", "vth")
POSITIVE = QUANTITIES[:7]
# close together where the NMOS threshold moves fastest with L, and around the design's lengths (0.13 and 0.3 um
# in the line and the bridge, 1 to 10 um in the control cell, whose chains run past 10 um)
LENGTHS = (0.13, 0.15, 0.175, 0.2, 0.3, 0.5, 1.0, 2.0, 3.0, 4.0, 5.5, 7.5, 10.0)
BODY_BIASES = (0.0, 0.2, 0.4, 0.6)
VGS_STEP = 0.025
VDS_STEP = 0.025
HEADROOM = 0.1
FORMAT = 3

# One 1 um finger keeps every length inside the model's validated range (W from 0.15 to 10 um), so
# the per-um values carry the junction perimeter and narrow-width effects of a 1 um finger. Narrow
# fingers differ by up to 30 % per um from that, so tables are swept at more finger widths, and a
# design's device takes the tables of its own finger width. The design's narrowest finger is 0.5 um
# (the tap driver's first NMOS), so the sweep starts at 0.3 um.
WIDTH = 1.0
WIDTHS = (0.3, 1.0, 4.0)

# The kit's pre_layout = 1 default widens the gate overlaps of a schematic device to stand for its
# layout; an extracted netlist sets pre_layout = 0 and carries the wiring itself. Tables are kept
# for both, so that a prediction on an extracted netlist uses the same device capacitances.
PRE_LAYOUT = 1

# operating-point quantities read from each PSP instance
PROBES = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "cgd", "cdd", "cjd", "vth", "vgs", "vds", "vsb")

# slack for voltages and lengths that equal a grid edge after arithmetic
SLACK = 1e-9


class TableError(Exception):
    pass


# corners

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def read_corners(path) -> list[Corner]:
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: limits file not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: not valid TOML ({error})") from None

    if "kit" not in data:
        raise TableError(f"{path}: no kit given")
    kit.check_name(data["kit"])

    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise TableError(f"{path}: no [[corner]] tables")
    corners = []
    for index, entry in enumerate(entries, 1):
        where = f"{path}: corner {index}"
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise TableError(f"{where} lacks " + ", ".join(missing))
        if not isinstance(entry["name"], str) or not entry["name"]:
            raise TableError(f"{where} has name {entry['name']!r}, not a word")
        if entry["process"] not in PROCESSES:
            raise TableError(
                f"{where} ({entry['name']}) has process {entry['process']!r}, not one of {', '.join(PROCESSES)}")
        for key in ("vdd", "temp"):
            if not isinstance(entry[key], (int, float)) or isinstance(entry[key], bool):
                raise TableError(f"{where} ({entry['name']}) has {key} = {entry[key]!r}, not a number")
        if entry["vdd"] <= 0:
            raise TableError(f"{where} ({entry['name']}) has a non-positive vdd {entry['vdd']}")
        corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))

    names = [corner.name for corner in corners]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise TableError(f"{path}: corners named twice: {', '.join(repeated)}")
    return corners


def device_name(device) -> str:
    name = kit.DEVICES.get(device, device)
    if name not in kit.DEVICES.values():
        raise TableError(f"unknown device {device!r}, tables exist for {', '.join(kit.DEVICES.values())}")
    return name


def kit_version() -> str:
    """A hash of the files that decide the 1.2 V devices' behaviour, as the kit carries no version text."""
    digest = hashlib.sha256()
    models = kit.models()
    for path in (kit.corner_lib(), models / "sg13g2_moslv_mod.lib", models / "sg13g2_moslv_parm.lib", kit.osdi()):
        if not path.is_file():
            raise TableError(f"kit file {path} not found")
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    return "sha256:" + digest.hexdigest()[:16]


# grid

def steps(start, stop, step) -> np.ndarray:
    count = int(math.floor((stop - start) / step + 1e-6)) + 1
    return np.round(start + step * np.arange(count), 9)


@dataclass(frozen=True, eq=False)
class Grid:
    """Axes of a table, voltages in V and lengths in um. VGS and VDS must have even steps."""
    vgs: np.ndarray
    vds: np.ndarray
    vsb: np.ndarray
    l: np.ndarray

    def __post_init__(self):
        for axis in ("vgs", "vds", "vsb", "l"):
            values = np.asarray(getattr(self, axis), dtype=float)
            object.__setattr__(self, axis, values)
            if values.ndim != 1 or values.size < 2:
                raise TableError(f"grid axis {axis} needs at least two points")
            if not np.all(np.isfinite(values)) or not np.all(np.diff(values) > 0):
                raise TableError(f"grid axis {axis} must rise strictly: {values.tolist()}")
        for axis in ("vgs", "vds"):
            values = getattr(self, axis)
            if np.ptp(np.diff(values)) > 1e-6:
                raise TableError(f"grid axis {axis} needs even steps for the ngspice DC sweep")
        if self.vgs[0] < -SLACK or self.vds[0] < -SLACK or self.vsb[0] < -SLACK:
            raise TableError("grid voltages must not be negative (PMOS tables hold magnitudes)")
        if self.l[0] < kit.MIN_LENGTH - SLACK:
            raise TableError(f"grid length {self.l[0]} um is under the {kit.MIN_LENGTH} um minimum")

    @classmethod
    def default(cls, vdd):
        top = vdd + HEADROOM
        return cls(steps(0, top, VGS_STEP), steps(0, top, VDS_STEP), np.array(BODY_BIASES), np.array(LENGTHS))

    @property
    def shape(self):
        return (self.vgs.size, self.vds.size, self.vsb.size, self.l.size)

    @property
    def points(self):
        return int(np.prod(self.shape))

    def axes(self):
        return {"vgs": self.vgs, "vds": self.vds, "vsb": self.vsb, "l": self.l}

    def __eq__(self, other):
        if not isinstance(other, Grid):
            return NotImplemented
        return all(
            mine.shape == theirs.shape and np.allclose(mine, theirs, rtol=0, atol=SLACK)
            for mine, theirs in zip(self.axes().values(), other.axes().values()))

    def describe(self):
        return ", ".join(
            f"{name} {values[0]:g}..{values[-1]:g} ({values.size})" for name, values in self.axes().items())


# ngspice decks

def probe_names(device, count):
    return [f"@n.xm{index}.n{device}[{probe}]" for index in range(count) for probe in PROBES]


def header(title, device, corner) -> str:
    return f"""* operating-point {title} of {device} at {corner.name}
.lib {kit.corner_lib()} mos_{corner.process}
.temp {corner.temp:g}
"""


def sweep_deck(device, corner, grid, vsb, data_name="sweep.txt", width=WIDTH, pre_layout=PRE_LAYOUT) -> str:
    """One DC sweep of VGS (inner) and VDS (outer) at one VSB, over one instance per length."""
    sign = -1 if device == kit.PMOS else 1
    instances = "\n".join(
        f"XM{index} d g 0 b {device} w={width:g}u l={length:g}u ng=1 m=1 pre_layout={pre_layout}"
        for index, length in enumerate(grid.l))
    probes = " ".join(probe_names(device, grid.l.size))
    vgs_step = (grid.vgs[-1] - grid.vgs[0]) / (grid.vgs.size - 1)
    vds_step = (grid.vds[-1] - grid.vds[0]) / (grid.vds.size - 1)
    vgs_sweep = f"{sign * grid.vgs[0]:.9g} {sign * grid.vgs[-1]:.9g} {sign * vgs_step:.9g}"
    vds_sweep = f"{sign * grid.vds[0]:.9g} {sign * grid.vds[-1]:.9g} {sign * vds_step:.9g}"
    return f"""{header("sweep", device, corner)}
VG g 0 0
VD d 0 0
VB b 0 {-sign * vsb:.9g}
{instances}

.control
set num_threads=1
set rndseed=1
set numdgt=12
set wr_singlescale
set wr_vecnames
save {probes}
dc VG {vgs_sweep} VD {vds_sweep}
wrdata {data_name} {probes}
let rows = length({probe_names(device, 1)[0]})
echo "RESULT rows = $&rows"
.endc
.end
"""


def point_deck(device, corner, vgs, vds, vsb, length, width=WIDTH, pre_layout=PRE_LAYOUT) -> str:
    """A single .op of one device, printing the quantities the tables hold."""
    sign = -1 if device == kit.PMOS else 1
    name = f"@n.xm0.n{device}"
    lets = "\n".join(f"let {probe} = {name}[{probe}]" for probe in PROBES)
    echoes = "\n".join(f'echo "RESULT {probe} = $&{probe}"' for probe in PROBES)
    return f"""{header("check", device, corner)}
VG g 0 {sign * vgs:.9g}
VD d 0 {sign * vds:.9g}
VB b 0 {-sign * vsb:.9g}
XM0 d g 0 b {device} w={width:g}u l={length:g}u ng=1 m=1 pre_layout={pre_layout}

.control
set num_threads=1
set rndseed=1
set numdgt=12
op
{lets}
{echoes}
.endc
.end
"""


# ngspice output

KNOWN_LINES = [
    r"",
    r"Note: No compatibility mode selected!",
    r"Note: Simulation executed from \.control section",
    r"Circuit: \* operating-point (sweep|check) of \S+ at \S+",
    r"Using (SPARSE 1\.3|KLU) as Direct Linear Solver",
    r"No\. of Data Rows : \d+",
    r"Doing analysis at TEMP = \S+ and TNOM = \S+",
    r"(Reference value :\s+\S+\s*)+",
    r"RESULT .*",
]
KNOWN = [re.compile(pattern) for pattern in KNOWN_LINES]


def check_log(output, source="ngspice output", temp=None):
    """Every line ngspice printed must be one we expect; the progress lines arrive joined by returns."""
    for number, line in enumerate(output.splitlines(), 1):
        for part in line.split("\r"):
            text = part.strip()
            if not any(pattern.fullmatch(text) for pattern in KNOWN):
                raise TableError(f"{source} line {number}: unexpected ngspice output: {text[:120]}")
            if temp is not None and text.startswith("Doing analysis at TEMP = "):
                reported = float(text.split()[5])
                if abs(reported - temp) > 1e-6:
                    raise TableError(f"{source} line {number}: ngspice ran at {reported} C, not {temp:g} C")


def parse_data(text, names, rows, source="wrdata output"):
    """Parse wrdata's columns strictly: the header names, then exactly `rows` lines of numbers."""
    lines = text.splitlines()
    if not lines:
        raise TableError(f"{source}: empty")
    expected = ["v-sweep"] + list(names)
    header_names = lines[0].split()
    if header_names != expected:
        shown = " ".join(header_names[:4])
        raise TableError(f"{source} line 1: header does not name the {len(expected)} expected columns: {shown} ...")

    data = np.empty((rows, len(names)))
    count = 0
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            raise TableError(f"{source} line {number}: empty line inside the data")
        if count == rows:
            raise TableError(f"{source} line {number}: more than the expected {rows} rows: {line.strip()[:80]}")
        if len(fields) != len(expected):
            raise TableError(
                f"{source} line {number}: {len(fields)} values, expected {len(expected)}: {line.strip()[:80]}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{source} line {number}: not a number in: {line.strip()[:80]}") from None
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{source} line {number}: value not finite in: {line.strip()[:80]}")
        data[count] = values[1:]
        count += 1
    if count != rows:
        raise TableError(f"{source}: ends at line {len(lines)} after {count} rows, expected {rows} (truncated)")
    return data


def quantities(probe, width=WIDTH):
    """Table quantities from the PSP operating-point values, by name, in per-um units.

    PSP reports intrinsic charge derivatives, with the overlap and junction capacitances apart, so
    cgg adds both gate overlaps, cgd the drain overlap, and cdd the drain overlap and junction.
    The junction alone is kept too (cjd), so that a caller can put in a drawn drain's own.
    An AC run reproduces these sums at the gate, and at the drain to within the gm Rg Cgd term of
    the gate resistance, which a charge-based delay does not see.
    """
    return {
        "id": probe["ids"] / width,
        "gm": probe["gm"] / width,
        "gds": probe["gds"] / width,
        "cgg": (probe["cgg"] + probe["cgsol"] + probe["cgdol"]) / width,
        "cgd": (probe["cgd"] + probe["cgdol"]) / width,
        "cdd": (probe["cdd"] + probe["cgdol"] + probe["cjd"]) / width,
        "cjd": probe["cjd"] / width,
        "vth": probe["vth"],
    }


def check_bias(where, reported, requested, tolerance=1e-6):
    worst = np.max(np.abs(reported - requested))
    if worst > tolerance:
        raise TableError(
            f"{where}: ngspice reports a bias {worst:g} V away from the requested one (sweep order or sign)")


# sweep

@dataclass(frozen=True)
class Job:
    device: str
    corner: Corner
    grid: Grid
    index: int
    width: float = WIDTH
    pre_layout: int = PRE_LAYOUT

    @property
    def name(self):
        return f"{self.device}_{self.corner.name}_w{self.width:g}_pre{self.pre_layout}_vsb{self.index}"


def run_job(job, runs) -> dict:
    """One device, corner and VSB value: arrays shaped (vgs, vds, l) by quantity."""
    folder = Path(runs) / job.name
    grid = job.grid
    vsb = float(grid.vsb[job.index])
    rows = grid.vgs.size * grid.vds.size
    names = probe_names(job.device, grid.l.size)

    try:
        deck = sweep_deck(job.device, job.corner, grid, vsb, width=job.width, pre_layout=job.pre_layout)
        output = ngspice.run(deck, folder, "sweep.sp")
        found = ngspice.results(output, ["rows"])
    except ngspice.SimulationError as error:
        raise TableError(f"{job.name}: {error}") from None
    check_log(output, f"{folder / 'sweep.out'}", job.corner.temp)
    if found["rows"] != rows:
        raise TableError(f"{job.name}: ngspice swept {found['rows']:g} points, expected {rows}")

    data_path = folder / "sweep.txt"
    if not data_path.is_file():
        raise TableError(f"{job.name}: ngspice wrote no {data_path}")
    data = parse_data(data_path.read_text(), names, rows, str(data_path))
    data_path.unlink()

    # rows run VGS fastest, then VDS; columns run the probes fastest, then the instances
    cube = data.reshape(grid.vds.size, grid.vgs.size, grid.l.size, len(PROBES)).transpose(1, 0, 2, 3)
    probe_values = {probe: cube[..., k] for k, probe in enumerate(PROBES)}
    check_bias(job.name, probe_values["vgs"], grid.vgs[:, None, None])
    check_bias(job.name, probe_values["vds"], grid.vds[None, :, None])
    check_bias(job.name, probe_values["vsb"], vsb)
    return quantities(probe_values, job.width)


def operating_point(device, corner, vgs, vds, vsb, length, folder, width=WIDTH) -> dict:
    """The table quantities of one device from a direct ngspice .op, per um of width."""
    device = device_name(device)
    folder = Path(folder)
    try:
        output = ngspice.run(point_deck(device, corner, vgs, vds, vsb, length, width), folder, "point.sp")
        found = ngspice.results(output, PROBES)
    except ngspice.SimulationError as error:
        raise TableError(f"{device} at {corner.name}: {error}") from None
    check_log(output, str(folder / "point.out"), corner.temp)

    # echo prints six digits
    for axis, requested in (("vgs", vgs), ("vds", vds), ("vsb", vsb)):
        check_bias(f"{device} at {corner.name}", np.array(found[axis]), requested, 1e-5)
    return {name: float(value) for name, value in quantities(found, width).items()}


class Progress:
    """A count of finished runs on stderr: a bar redrawn in place on a terminal, else a line per 10 %.

    A log that is not a terminal gets one line whenever the runs done cross a 10 % step, labelled with
    the highest step crossed. Under ten runs each run crosses a step, so each run gets its own line.
    """

    def __init__(self, total, stream=None, width=30):
        if isinstance(total, bool) or not isinstance(total, int) or total < 1:
            raise ValueError(f"progress needs a positive whole count of runs, not {total!r}")
        self.total = total
        self.done = 0
        self.stream = stream or sys.stderr
        self.width = width
        isatty = getattr(self.stream, "isatty", None)
        self.terminal = bool(isatty and isatty())
        if self.terminal:
            self.draw()

    def percent(self, done):
        """The last 10 % step reached after done runs, in %."""
        return 10 * (10 * done // self.total)

    def draw(self):
        filled = self.width * self.done // self.total
        self.stream.write(f"\rtables [{'#' * filled}{'.' * (self.width - filled)}] {self.done}/{self.total} runs")
        if self.done == self.total:
            self.stream.write("\n")
        self.stream.flush()

    def step(self):
        self.done += 1
        if self.terminal:
            self.draw()
            return

        reached = self.percent(self.done)
        if reached > self.percent(self.done - 1):
            self.stream.write(f"tables: {self.done}/{self.total} runs ({reached} %)\n")
            self.stream.flush()

    def stop(self):
        """End an unfinished bar's line, so that what follows starts on its own."""
        if self.terminal and self.done < self.total:
            self.stream.write("\n")
            self.stream.flush()


def build_tables(corners, out, runs, jobs=4, devices=None, grids=None, stream=None, widths=(WIDTH,),
                 pre_layouts=(PRE_LAYOUT,)) -> list[Path]:
    """Sweep every device at every corner and write one table each; grids maps corner names to Grid."""
    if jobs < 1:
        raise TableError(f"jobs must be at least 1, not {jobs}")
    kit.check_files()
    version = kit_version()
    devices = [device_name(device) for device in (devices or kit.DEVICES.values())]
    grids = grids or {}
    plan = {(device, corner.name, width, layout): (corner, grids.get(corner.name) or Grid.default(corner.vdd))
            for device in devices for corner in corners for width in widths for layout in pre_layouts}
    work = [Job(device, corner, grid, index, width, layout)
            for (device, _, width, layout), (corner, grid) in plan.items() for index in range(grid.vsb.size)]

    if not work:
        raise TableError("nothing to sweep: no device, corner, width or layout given")

    progress = Progress(len(work), stream)
    parts = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        pending = {pool.submit(run_job, job, runs): job for job in work}
        while pending:
            done, _ = wait(pending, return_when=FIRST_EXCEPTION)
            for future in done:
                job = pending.pop(future)
                error = future.exception()
                if error is not None:
                    for other in pending:
                        other.cancel()
                    progress.stop()
                    raise error
                parts[(job.device, job.corner.name, job.width, job.pre_layout, job.index)] = future.result()
                progress.step()

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for (device, name, width, layout), (corner, grid) in plan.items():
        values = {
            quantity: np.stack([parts[(device, name, width, layout, index)][quantity]
                                for index in range(grid.vsb.size)], axis=2)
            for quantity in QUANTITIES}
        written.append(save_table(out, device, corner, grid, values, version, width, layout))
    return written


# storage

def table_path(out, device, corner_name, width=WIDTH, pre_layout=PRE_LAYOUT) -> Path:
    suffix = "" if width == WIDTH else f"_w{width:g}"
    suffix += "" if pre_layout == PRE_LAYOUT else "_extracted"
    return Path(out) / f"{device}_{corner_name}{suffix}.npz"


def save_table(out, device, corner, grid, values, version, width=WIDTH, pre_layout=PRE_LAYOUT) -> Path:
    path = table_path(out, device, corner.name, width, pre_layout)
    metadata = {
        "format": np.array(FORMAT), "kit": np.array(kit.NAME), "kit_version": np.array(version),
        "device": np.array(device), "corner": np.array(corner.name), "process": np.array(corner.process),
        "vdd": np.array(corner.vdd), "temp": np.array(corner.temp), "width": np.array(width),
        "pre_layout": np.array(pre_layout),
    }
    # seven digits are ample for a lookup and halve the files
    stored = {quantity: np.asarray(values[quantity], dtype=np.float32) for quantity in QUANTITIES}
    partial = path.with_suffix(".partial.npz")
    np.savez(partial, **metadata, **grid.axes(), **stored)
    partial.replace(path)
    return path


@dataclass(eq=False)
class Table:
    device: str
    corner: Corner
    grid: Grid
    values: dict
    kit_version: str
    path: Path | None = None

    def __post_init__(self):
        for quantity in QUANTITIES:
            if self.values[quantity].shape != self.grid.shape:
                raise TableError(
                    f"{self.label}: {quantity} has shape {self.values[quantity].shape}, grid {self.grid.shape}")
        stacked = np.stack([self.values[quantity] for quantity in QUANTITIES], axis=-1)
        axes = (self.grid.vgs, self.grid.vds, self.grid.vsb, np.log(self.grid.l))
        self._linear = RegularGridInterpolator(axes, stacked, method="linear", bounds_error=True)

        # Interpolating the logarithm follows the exponential subthreshold current and the power laws in L
        # exactly. A cell with a value that is not positive (id and gm at VDS = 0) is left to the linear one.
        positive = stacked[..., :len(POSITIVE)]
        logarithm = np.where(positive > 0, np.log(np.where(positive > 0, positive, 1.0)), np.nan)
        self._logarithmic = RegularGridInterpolator(axes, logarithm, method="linear", bounds_error=True)

    @property
    def label(self):
        return f"{self.device} at {self.corner.name}"

    def check_inside(self, points):
        for axis, values in points.items():
            edges = self.grid.axes()[axis]
            if not np.all(np.isfinite(values)):
                raise TableError(f"{self.label}: {axis} is not a finite number")
            slack = SLACK * max(1.0, abs(edges[-1]))
            low = values < edges[0] - slack
            high = values > edges[-1] + slack
            if np.any(low | high):
                worst = values[low][0] if np.any(low) else values[high][0]
                raise TableError(
                    f"{self.label}: {axis} = {worst:g} lies outside the table's {edges[0]:g} to {edges[-1]:g}")

    def lookup(self, vgs, vds, vsb, l) -> dict:
        """All quantities at the given operating points (arrays broadcast together), per um of width."""
        try:
            arrays = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vgs, vds, vsb, l)))
        except (TypeError, ValueError) as error:
            raise TableError(f"{self.label}: operating points do not form numeric arrays ({error})") from None
        points = dict(zip(("vgs", "vds", "vsb", "l"), arrays))
        self.check_inside(points)
        edges = self.grid.axes()
        for axis in ("vgs", "vds", "vsb", "l"):
            points[axis] = np.clip(points[axis], edges[axis][0], edges[axis][-1])
        shape = points["vgs"].shape
        columns = [points["vgs"], points["vds"], points["vsb"], np.log(points["l"])]
        stacked = np.stack([column.ravel() for column in columns], axis=-1)
        found = self._linear(stacked)
        logarithmic = np.exp(self._logarithmic(stacked))
        found[..., :len(POSITIVE)] = np.where(np.isnan(logarithmic), found[..., :len(POSITIVE)], logarithmic)
        return {quantity: found[:, k].reshape(shape) for k, quantity in enumerate(QUANTITIES)}

    def __call__(self, quantity, vgs, vds, vsb, l):
        if quantity not in QUANTITIES:
            raise TableError(f"unknown quantity {quantity!r}, tables hold {', '.join(QUANTITIES)}")
        return self.lookup(vgs, vds, vsb, l)[quantity]


def load_table(out, device, corner, grid=None, width=WIDTH, pre_layout=PRE_LAYOUT) -> Table:
    """Load the table of a device at a corner, refusing one made for another request or kit."""
    device = device_name(device)
    grid = grid or Grid.default(corner.vdd)
    path = table_path(out, device, corner.name, width, pre_layout)
    if not path.is_file():
        raise TableError(f"no table for {device} at {corner.name} and {width:g} um fingers: {path} not found "
                         "(make it with `pyrite tables`)")
    try:
        with np.load(path, allow_pickle=False) as stored:
            data = {key: stored[key] for key in stored.files}
    except (OSError, ValueError) as error:
        raise TableError(f"{path}: not a readable table ({error})") from None

    needed = {"format", "kit", "kit_version", "device", "corner", "process", "vdd", "temp", "width", "pre_layout",
              "vgs", "vds", "vsb", "l", *QUANTITIES}
    missing = sorted(needed - set(data))
    if missing:
        raise TableError(f"{path}: table lacks {', '.join(missing)}")

    expected = {
        "format": FORMAT, "kit": kit.NAME, "kit_version": kit_version(), "device": device,
        "corner": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp, "width": float(width),
        "pre_layout": int(pre_layout),
    }
    for key, wanted in expected.items():
        stored = data[key].item()
        same = math.isclose(stored, wanted, abs_tol=SLACK) if isinstance(wanted, float) else stored == wanted
        if not same:
            raise TableError(
                f"{path}: table has {key} {stored!r}, the request {wanted!r} (remake it with `pyrite tables`)")

    try:
        stored_grid = Grid(data["vgs"], data["vds"], data["vsb"], data["l"])
    except TableError as error:
        raise TableError(f"{path}: {error}") from None
    if stored_grid != grid:
        raise TableError(
            f"{path}: table grid {stored_grid.describe()} differs from the requested {grid.describe()}")

    values = {quantity: data[quantity].astype(float) for quantity in QUANTITIES}
    return Table(device, corner, stored_grid, values, expected["kit_version"], path)


def load_tables(out, device, corners, grids=None, width=WIDTH) -> dict:
    grids = grids or {}
    return {corner.name: load_table(out, device, corner, grids.get(corner.name), width) for corner in corners}


# corner ranking

def drain_currents(tables, vgs, vds, vsb, l) -> dict:
    tables = list(tables.values()) if isinstance(tables, dict) else list(tables)
    if not tables:
        raise TableError("no tables to rank")
    devices = {table.device for table in tables}
    if len(devices) > 1:
        raise TableError(f"corners ranked across devices: {', '.join(sorted(devices))}")
    currents = {}
    for table in tables:
        current = np.asarray(table("id", vgs, vds, vsb, l))
        if current.size != 1:
            raise TableError("corners are ranked at one operating point")
        currents[table.corner.name] = float(current)
    return currents


def slowest_corner(tables, vgs, vds, vsb, l) -> str:
    """The corner with the least drain current at the bias."""
    currents = drain_currents(tables, vgs, vds, vsb, l)
    return min(currents, key=currents.get)


def fastest_corner(tables, vgs, vds, vsb, l) -> str:
    """The corner with the greatest drain current at the bias."""
    currents = drain_currents(tables, vgs, vds, vsb, l)
    return max(currents, key=currents.get)


def table_bytes(paths) -> int:
    return sum(Path(path).stat().st_size for path in paths)


# second simulation

COMPARED = ("id", "gm", "gds", "cgg", "cgd", "cdd")


def random_points(table, count, seed=1) -> np.ndarray:
    """Operating points between the grid lines, as rows of VGS, VDS, VSB and L, from a fixed seed."""
    generator = np.random.default_rng(seed)
    grid = table.grid
    vgs = generator.uniform(max(grid.vgs[0], 0.2), min(grid.vgs[-1], table.corner.vdd), count)
    vds = generator.uniform(max(grid.vds[0], 0.05), min(grid.vds[-1], table.corner.vdd), count)
    vsb = generator.uniform(grid.vsb[0], grid.vsb[-1], count)
    l = np.exp(generator.uniform(np.log(grid.l[0]), np.log(grid.l[-1]), count))
    return np.stack([vgs, vds, vsb, l], axis=1)


def compare(table, points, folder, jobs=4) -> dict:
    """Lookup errors in % against a direct .op at each point, by quantity, one array over the points."""
    points = np.atleast_2d(np.asarray(points, dtype=float))
    folder = Path(folder)

    def simulate(index):
        vgs, vds, vsb, length = points[index]
        where = folder / f"{table.device}_{table.corner.name}_{index}"
        return operating_point(table.device, table.corner, vgs, vds, vsb, length, where)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        direct = list(pool.map(simulate, range(len(points))))
    found = table.lookup(points[:, 0], points[:, 1], points[:, 2], points[:, 3])
    errors = {}
    for quantity in COMPARED:
        reference = np.array([values[quantity] for values in direct])
        errors[quantity] = (found[quantity] - reference) / reference * 100
    return errors


def compare_report(tables, count, folder, jobs=4, seed=1) -> str:
    """A markdown table of the lookup errors at random points of every table."""
    lines = [
        "| device | corner | quantity | median error % | 90th percentile % | largest error % |",
        "|---|---|---|---|---|---|",
    ]
    for table in tables:
        errors = compare(table, random_points(table, count, seed), folder, jobs)
        for quantity, error in errors.items():
            size = np.abs(error)
            lines.append(
                f"| {table.device} | {table.corner.name} | {quantity} | {np.median(size):.2f} "
                f"| {np.percentile(size, 90):.2f} | {error[np.argmax(size)]:+.2f} |")
    return "\n".join(lines)
