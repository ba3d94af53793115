"""Sizing search of the transmitter: an optuna study on the model, confirmed in ngspice at the corners.

Each trial sets the sizes, and the model predicts the line and the bridge's pulse at the seven corners:
a five-point VCTRL scan, from which the three trims are interpolated as the pulse bench does. The
constraints are the specification's rows with our margins, and the objective is the energy per pulse at
tt, then the device area. After each round the best feasible candidates run through the pulse and sweep
benches in ngspice. Their fc and vpp against the model's scale the model's figures in the next round;
the model error that is reported stays the uncorrected one.
"""

import copy
import functools
import json
import math
import re
import resource
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import bench, kit, model, netlist, ngspice, spectrum, tables

SCAN_POINTS = bench.SCAN_POINTS
TARGETS_GHZ = bench.TARGETS_GHZ

# our margins on the specification's rows
MARGINS = {
    "fc_low_ghz": 3.5,
    "fc_high_ghz": 4.3,
    "psd_gps_dbm": -80.0,
    "vpp_mv": 300.0,
    "sub_pulses": 8,
    "bias_ua": 6.0,
    "fc_step_ghz": 0.05,
}
ENERGY_CORNER = "tt_1v20_27"
BIAS_TARGET_GHZ = 4.2

# our own rows beside the specification's: eight sub-pulses in every run of both benches
OWN_ROWS = {
    "sub_pulses_sweep": ("sweep", "sub_pulses", min, 8.0, None),
    "sub_pulses_pulse": ("pulse", "sub_pulses", min, 8.0, None),
}
CONFIRMED_BENCHES = ("pulse", "sweep")


@functools.lru_cache(maxsize=8)
def specification_rows(limits=bench.LIMITS):
    """The rows that a confirmed candidate must meet, by name: (bench, figure, pick, limit, corners or None).

    They are the limits file's binding rows on the pulse and sweep benches (not stretch, not mismatch
    samples), so they follow the specification, and our own OWN_ROWS.
    """
    try:
        with open(limits, "rb") as handle:
            specs = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SearchError(f"{limits}: {error}") from None
    rows = {}
    for spec in specs:
        bench_name, _, figure = str(spec.get("figure", "")).partition(".")
        if spec.get("stretch") or spec.get("samples") or bench_name not in CONFIRMED_BENCHES:
            continue
        if ("min" in spec) == ("max" in spec):
            raise SearchError(f"{limits}: row {spec.get('name')} needs exactly one of min and max")
        pick, limit = (max, spec["max"]) if "max" in spec else (min, spec["min"])
        corners = tuple(spec["corners"]) if "corners" in spec else None
        rows[spec["name"]] = (bench_name, figure, pick, float(limit), corners)
    if not rows:
        raise SearchError(f"{limits}: no binding row on the pulse or sweep bench")
    return {**rows, **OWN_ROWS}


def pulse_rows(limits=bench.LIMITS):
    return {row: spec for row, spec in specification_rows(limits).items() if spec[0] == "pulse"}

# the constraint names, in the order optuna receives them
CONSTRAINTS = ("fc_low", "fc_high", "fc_step", "trims", "psd_gps", "vpp", "sub_pulses", "bias")

# a candidate the model cannot evaluate (its line stops, say) is this far outside every constraint
FAILED = 1e3

CONFIRMATION_FAILURES = (ngspice.SimulationError, bench.BenchError, model.ModelError, spectrum.SpectrumError,
                         ValueError, KeyError)


class SearchError(Exception):
    pass


# parameters

@dataclass(frozen=True)
class Parameter:
    name: str
    low: float
    high: float
    step: float
    about: str

    def suggest(self, trial):
        if float(self.step).is_integer() and float(self.low).is_integer():
            return trial.suggest_int(self.name, int(self.low), int(self.high), step=int(self.step))
        return trial.suggest_float(self.name, self.low, self.high, step=self.step)


# Lower bounds of the decoupling are the sizes the drift study (R10) and the supply study (R12) found;
# the model has no supply or bias-kick model, so it cannot trade them lower.
PARAMETERS = (
    Parameter("starver_p_fingers", 6, 18, 1, "MPS fingers of 3 um at 0.3 um"),
    Parameter("starver_n_fingers", 4, 12, 1, "MNS fingers of 3.75 um at 0.3 um"),
    Parameter("reference_fingers", 1, 4, 1, "MREFP fingers of 2 um at 2 um, as MCPY's; sets the mirror ratio"),
    Parameter("gain_segments", 2, 5, 1, "MNT segments of 5 um, the gain from VCTRL"),
    Parameter("follower_segments", 3, 6, 1, "MNB segments of 9 um"),
    Parameter("return_segments", 8, 16, 1, "MPI segments of 10 um, the low-end return"),
    Parameter("bias_decap_scale", 1.0, 2.0, 0.25, "MCN and MCP against their studied widths"),
    Parameter("supply_decap_width", 1900, 3000, 100, "MCDD width in um at 4 um"),
    Parameter("driver_final_scale", 0.5, 1.5, 0.125, "MPT, MNT, MPC and MNC against 64/32 um"),
    Parameter("driver_inner_scale", 0.5, 1.5, 0.125, "MP3, MN3, MPA2, MNA2, MPB1 and MNB1 against 16/8 um"),
    Parameter("unit_wp", 40.0, 120.0, 5.0, "PMOS stack width of the widest window, um"),
    Parameter("unit_wn", 20.0, 60.0, 2.5, "NMOS stack width of the widest window, um"),
    Parameter("weight_1", 0.2, 1.0, 0.05, "first window's weight before normalising"),
    Parameter("weight_2", 0.2, 1.0, 0.05, "second window's weight"),
    Parameter("weight_3", 0.2, 1.0, 0.05, "third window's weight"),
    Parameter("weight_4", 0.2, 1.0, 0.05, "fourth window's weight"),
)

STUDIED = {"MCN": 160.0, "MCP": 160.0}
DRIVER_FINAL = {"MPT": 64.0, "MNT": 32.0, "MPC": 64.0, "MNC": 32.0}
DRIVER_INNER = {"MP3": 16.0, "MN3": 8.0, "MPA2": 16.0, "MNA2": 8.0, "MPB1": 16.0, "MNB1": 8.0}


def _fingered(size, width, finger):
    return dict(size, w=round(float(width), 3), ng=max(1, int(round(width / finger))))


def apply(design, values):
    """A copy of the design's data with the parameter values in place."""
    data = copy.deepcopy(design)
    cells = data["cell"]
    stage, ctrl, decap, driver = cells["uwb_stage"], cells["uwb_ctrl"], cells["uwb_decap"], cells["uwb_tapdrv"]

    stage["MPS"] = dict(stage["MPS"], w=3.0 * values["starver_p_fingers"], ng=int(values["starver_p_fingers"]))
    stage["MNS"] = dict(stage["MNS"], w=3.75 * values["starver_n_fingers"], ng=int(values["starver_n_fingers"]))
    ctrl["MREFP"] = dict(ctrl["MREFP"], w=2.0 * values["reference_fingers"], ng=int(values["reference_fingers"]))
    chains = data.setdefault("chain", {})
    chains["MNT"] = int(values["gain_segments"])
    chains["MNB"] = int(values["follower_segments"])
    chains["MPI"] = int(values["return_segments"])

    for name, width in STUDIED.items():
        finger = decap[name]["w"] / decap[name]["ng"]
        decap[name] = _fingered(decap[name], width * values["bias_decap_scale"], finger)
    top = cells["uwb_tx"]
    top["MCDD"] = _fingered(top["MCDD"], values["supply_decap_width"], top["MCDD"]["w"] / top["MCDD"]["ng"])

    for table, scale in ((DRIVER_FINAL, values["driver_final_scale"]), (DRIVER_INNER, values["driver_inner_scale"])):
        for name, width in table.items():
            finger = driver[name]["w"] / driver[name]["ng"]
            driver[name] = _fingered(driver[name], width * scale, finger)

    weights = [float(values[f"weight_{k}"]) for k in range(1, 5)]
    widest = max(weights)
    bridge = data["bridge"]
    bridge["unit_wp"] = float(values["unit_wp"])
    bridge["unit_wn"] = float(values["unit_wn"])
    bridge["weights"] = [round(w / widest, 3) for w in weights]
    return data


def values_of(design):
    """The parameter values that give back the design's own sizes, where it lies on the grid."""
    cells = design["cell"]
    driver = cells["uwb_tapdrv"]
    weights = list(design["bridge"]["weights"])
    return {
        "starver_p_fingers": int(round(cells["uwb_stage"]["MPS"]["w"] / 3.0)),
        "starver_n_fingers": int(round(cells["uwb_stage"]["MNS"]["w"] / 3.75)),
        "reference_fingers": int(cells["uwb_ctrl"]["MREFP"]["ng"]),
        "gain_segments": int(design["chain"]["MNT"]),
        "follower_segments": int(design["chain"]["MNB"]),
        "return_segments": int(design["chain"]["MPI"]),
        "bias_decap_scale": cells["uwb_decap"]["MCN"]["w"] / STUDIED["MCN"],
        "supply_decap_width": float(cells["uwb_tx"]["MCDD"]["w"]),
        "driver_final_scale": driver["MPT"]["w"] / DRIVER_FINAL["MPT"],
        "driver_inner_scale": driver["MP3"]["w"] / DRIVER_INNER["MP3"],
        "unit_wp": float(design["bridge"]["unit_wp"]),
        "unit_wn": float(design["bridge"]["unit_wn"]),
        **{f"weight_{k}": float(w) for k, w in enumerate(weights, 1)},
    }


def device_area(design):
    """Gate area plus a 0.6 um strip of diffusion along each finger, in um2: a proxy of the layout's area."""
    chains = design.get("chain", {})
    total = 0.0
    for devices in design["cell"].values():
        for name, size in devices.items():
            total += size["w"] * (size["l"] + 0.6) * int(chains.get(name, 1))
    bridge = design["bridge"]
    weights = sum(bridge["weights"]) * 2
    total += 2 * (bridge["unit_wp"] + bridge["unit_wn"]) * weights * (bridge["l"] + 0.6)
    return total


# model figures

@dataclass
class Correction:
    """Factors on the model's fc and vpp and an offset in dB on its psd_gps at each corner, from the confirmed
    candidates (1 and 0 where none ran)."""
    fc: dict = field(default_factory=dict)
    vpp: dict = field(default_factory=dict)
    psd_gps: dict = field(default_factory=dict)

    def of(self, kind, corner):
        return float(getattr(self, kind).get(corner, 0.0 if kind == "psd_gps" else 1.0))


def worst_corner(values, pick):
    """(corner, value) of the worst corner: pick is max where high is bad and min where low is bad."""
    if not values:
        raise SearchError("no corner to pick a worst from")
    if pick not in (max, min):
        raise SearchError(f"{pick!r} picks no worst")
    for corner, value in values.items():
        if not math.isfinite(float(value)):
            raise SearchError(f"{corner}: {value!r} is not a finite figure")
    corner = pick(values, key=lambda name: float(values[name]))
    return corner, float(values[corner])


def corner_figures(corner_tables, design, corner, correction=None, energy=False):
    """The model's figures at one corner: the scan's ends and steps, and the three trims' figures."""
    correction = correction or Correction()
    vdd = corner.vdd
    scan = np.linspace(bench.VCTRL_MARGIN, vdd - bench.VCTRL_MARGIN, SCAN_POINTS)
    at_scan = model.transmitter(corner_tables, design, vdd, scan, energy=False)
    fc_scan = at_scan["fc_ghz"] * correction.of("fc", corner.name)

    trims, shortfall = [], 0.0
    for target in TARGETS_GHZ:
        vctrl, reached = bench.interpolate_vctrl(scan, fc_scan, target)
        if not reached:
            shortfall = max(shortfall, min(abs(fc_scan - target)))
        trims.append(vctrl)
    at_trims = model.transmitter(corner_tables, design, vdd, np.array(trims), energy=energy)
    vpp = at_trims["vpp_mv"] * correction.of("vpp", corner.name)
    figures = {
        "fc_low_ghz": float(fc_scan[0]),
        "fc_high_ghz": float(fc_scan[-1]),
        "fc_step_ghz": float(np.min(np.diff(fc_scan))),
        "trim_shortfall_ghz": float(shortfall),
        "psd_gps_dbm": float(np.max(at_trims["psd_gps_dbm"])) + correction.of("psd_gps", corner.name),
        "trim_psd_gps_model_dbm": [float(v) for v in at_trims["psd_gps_dbm"]],
        "psd_uwb_dbm": float(np.max(at_trims["psd_uwb_dbm"])),
        "bw3_mhz": float(np.min(at_trims["bw3_mhz"])),
        "vpp_mv": float(np.min(vpp)),
        "sub_pulses": float(min(np.min(at_scan["sub_pulses"]), np.min(at_trims["sub_pulses"]))),
        "bias_ua": float(at_trims["i_bias_ua"][TARGETS_GHZ.index(BIAS_TARGET_GHZ)]),
        "trim_vctrl": [float(v) for v in trims],
        "scan_fc_model_ghz": [float(v) for v in at_scan["fc_ghz"]],
        "scan_t_stage_ps": [float(v) for v in at_scan["t_stage_ps"]],
        "trim_vpp_model_mv": [float(v) for v in at_trims["vpp_mv"]],
    }
    if energy:
        figures["energy_pj"] = float(np.max(at_trims["energy_pj"]))
    return figures


def constraints(by_corner):
    """Constraint values of a candidate, each at most 0 when met, from its figures at every corner."""
    def of(name):
        return {corner: figures[name] for corner, figures in by_corner.items()}

    _, fc_low = worst_corner(of("fc_low_ghz"), max)
    _, fc_high = worst_corner(of("fc_high_ghz"), min)
    _, step = worst_corner(of("fc_step_ghz"), min)
    _, shortfall = worst_corner(of("trim_shortfall_ghz"), max)
    _, psd_gps = worst_corner(of("psd_gps_dbm"), max)
    _, sub_pulses = worst_corner(of("sub_pulses"), min)
    _, vpp = worst_corner(of("vpp_mv"), min)
    if ENERGY_CORNER not in by_corner:
        raise SearchError(f"the constraints need the corner {ENERGY_CORNER}")
    return {
        "fc_low": fc_low - MARGINS["fc_low_ghz"],
        "fc_high": MARGINS["fc_high_ghz"] - fc_high,
        "fc_step": MARGINS["fc_step_ghz"] - step,
        "trims": shortfall,
        "psd_gps": psd_gps - MARGINS["psd_gps_dbm"],
        "vpp": (MARGINS["vpp_mv"] - vpp) / 100,
        "sub_pulses": MARGINS["sub_pulses"] - sub_pulses,
        "bias": by_corner[ENERGY_CORNER]["bias_ua"] - MARGINS["bias_ua"],
    }


def evaluate(design, tables_by_corner, corners, correction=None):
    """Figures at every corner, the constraints and the objective (energy at tt in pJ, then area)."""
    by_corner = {}
    for corner in corners:
        by_corner[corner.name] = corner_figures(tables_by_corner[corner.name], design, corner, correction,
                                                energy=corner.name == ENERGY_CORNER)
    found = constraints(by_corner)
    area = device_area(design)
    energy = by_corner[ENERGY_CORNER]["energy_pj"]
    return {"corners": by_corner, "constraints": found, "energy_pj": energy, "area_um2": area,
            "objective": energy + area * 1e-6}


# confirmation in ngspice

def corner_header(folder, corner):
    path = Path(folder) / "header.spice"
    path.write_text(f"* {corner.name}\n.lib {kit.corner_lib()} mos_{corner.process}\n.temp {corner.temp:g}\n")
    return path


def render_cells(data, folder, source="search candidate"):
    """Both cells' netlists of a candidate in one file, as signoff hands them to a bench."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    design = netlist.Design(path=folder / "design.toml", label=source, kit=data["kit"], cells=data["cell"], data=data)
    written = netlist.render_design(design, folder / "cells")
    text = "\n".join(path.read_text() for path in sorted(written, key=lambda p: p.name != "uwb_vcdl.spice"))
    cells = folder / "cells.spice"
    cells.write_text(text)
    return cells


def confirm_corner(data, corner, folder, tables_folder=bench.TABLES, benches=("pulse", "sweep")):
    """The pulse and sweep benches of one candidate at one corner, on its schematic."""
    folder = Path(folder).resolve() / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    cells = render_cells(data, folder)
    env = {"SIGNOFF_VDD": f"{corner.vdd:g}", "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(corner_header(folder, corner)),
           "SIGNOFF_NETLIST": str(cells), "SIGNOFF_CORNER": corner.name}
    found = {}
    if "pulse" in benches:
        found["pulse"] = bench.pulse_bench(env)
    if "sweep" in benches:
        found["sweep"] = bench.run_sweep(env, data, tables_folder)
    return found


def row_misses(confirmed, corners=None, limits=bench.LIMITS):
    """The rows a confirmed candidate misses, each with its worst figure and corner.

    corners are the study's corners (by default those that came back). A corner whose benches stopped
    misses every row, and so does one that never came back, both with no figure; a row whose bench
    ran but gave no figure at a corner misses with no figure too.
    """
    wanted = list(confirmed) if corners is None else list(corners)
    misses = {}
    if not wanted:
        misses["nothing_confirmed"] = ("", math.nan)
    for corner in wanted:
        if corner not in confirmed:
            misses["corner_missing"] = (corner, math.nan)
        elif "failure" in confirmed[corner]:
            misses["bench_stopped"] = (corner, math.nan)
    for row, (bench_name, figure, pick, limit, judged) in specification_rows(limits).items():
        values, lacking = {}, None
        for corner in wanted:
            benches = confirmed.get(corner)
            if benches is None or "failure" in benches:
                continue
            if judged is not None and corner not in judged:
                continue
            found = benches.get(bench_name, {})
            if figure in found:
                values[corner] = found[figure]
            elif lacking is None:
                lacking = corner
        if lacking is not None:
            misses[row] = (lacking, math.nan)
            continue
        if not values:
            continue
        where, value = worst_corner(values, pick)
        if (pick is max and value > limit) or (pick is min and value < limit):
            misses[row] = (where, value)
    return misses


def corrections(records, corners):
    """Model factors for fc and vpp from the confirmed candidates, the mean ratio of simulated to predicted,
    and for psd_gps the mean difference in dB.

    fc takes every sweep point against the model's fc at the same VCTRL (the sweep bench's own
    fc_model_k figures are the uncorrected model); vpp and psd_gps take the worst trim of the pulse bench.
    """
    fc, vpp, psd = {}, {}, {}
    for corner in corners:
        fc_ratios, vpp_ratios, psd_offsets = [], [], []
        for record in records:
            benches = record["confirmed"].get(corner.name) or {}
            predicted = record["predicted"].get(corner.name) or {}
            sweep = benches.get("sweep", {})
            for k in range(1, bench.VCTRL_POINTS + 1):
                if f"fc_{k}_ghz" in sweep and sweep.get(f"fc_model_{k}_ghz"):
                    fc_ratios.append(sweep[f"fc_{k}_ghz"] / sweep[f"fc_model_{k}_ghz"])
            pulse = benches.get("pulse", {})
            if "vpp_mv" in pulse and predicted.get("trim_vpp_model_mv"):
                vpp_ratios.append(pulse["vpp_mv"] / min(predicted["trim_vpp_model_mv"]))
            if "psd_gps_dbm" in pulse and predicted.get("trim_psd_gps_model_dbm"):
                psd_offsets.append(pulse["psd_gps_dbm"] - max(predicted["trim_psd_gps_model_dbm"]))
        if fc_ratios:
            fc[corner.name] = float(np.mean(fc_ratios))
        if vpp_ratios:
            vpp[corner.name] = float(np.mean(vpp_ratios))
        if psd_offsets:
            psd[corner.name] = float(np.mean(psd_offsets))
    return Correction(fc=fc, vpp=vpp, psd_gps=psd)


# the study

def open_storage(url):
    """optuna's storage at url; a missing folder, a file that is not a study database or a bad URL fails."""
    import optuna

    if url.startswith("sqlite:///"):
        path = Path(url[len("sqlite:///"):])
        if not path.parent.is_dir():
            raise SearchError(f"study storage {url}: folder {path.parent} does not exist")
        if path.exists():
            head = path.read_bytes()[:16]
            if head and not head.startswith(b"SQLite format 3"):
                raise SearchError(f"study storage {url}: {path} is not an SQLite database")
    try:
        return optuna.storages.RDBStorage(url)
    except Exception as error:
        raise SearchError(f"study storage {url} cannot be opened: {type(error).__name__}: "
                          f"{' '.join(str(error).split())[:300]}") from None


@dataclass
class Options:
    design: str = "designs/uwb_tx.toml"
    limits: str = bench.LIMITS
    tables: str = bench.TABLES
    storage: str = ""
    study: str = "uwb_tx"
    seed: int = 1
    trials: int = 200
    rounds: int = 2
    confirm: int = 2
    jobs: int = 4
    out: str = ""
    runs: str = "build/search"
    corners: tuple = ()


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


class Search:
    """One study: model trials in rounds, each round closed by the ngspice confirmation of its best."""

    def __init__(self, options, evaluator=None, confirmer=None, stream=None):
        import optuna

        self.options = options
        self.stream = stream
        self.base = netlist.load_design(options.design).data
        kit.check_name(self.base.get("kit"))
        corners = tables.read_corners(options.limits)
        if options.corners:
            unknown = sorted(set(options.corners) - {corner.name for corner in corners})
            if unknown:
                raise SearchError(f"corners not in {options.limits}: {', '.join(unknown)}")
            corners = [corner for corner in corners if corner.name in options.corners]
        self.corners = corners
        self.evaluator = evaluator or self.model_evaluation
        self.confirmer = confirmer or self.ngspice_confirmation
        self.tables_by_corner = None
        self.correction = Correction()
        self.records = []
        self.ngspice_runs = 0
        storage = options.storage or f"sqlite:///{Path(options.runs) / (options.study + '.db')}"
        if not options.storage:
            Path(options.runs).mkdir(parents=True, exist_ok=True)
        self.storage_url = storage
        optuna.logging.set_verbosity(optuna.logging.WARNING)
        sampler = optuna.samplers.TPESampler(seed=options.seed)
        self.study = optuna.create_study(study_name=options.study, storage=open_storage(storage), sampler=sampler,
                                         direction="minimize", load_if_exists=True)

    def say(self, text):
        if self.stream is not None:
            print(text, file=self.stream, flush=True)

    @staticmethod
    def constrain(trial, values):
        for name, value in values.items():
            trial.set_constraint(name, float(value))
        trial.set_user_attr("constraints", {name: float(value) for name, value in values.items()})

    def model_evaluation(self, data):
        if self.tables_by_corner is None:
            self.tables_by_corner = {corner.name: model.load_tables(self.options.tables, corner)
                                     for corner in self.corners}
        return evaluate(data, self.tables_by_corner, self.corners, self.correction)

    def objective(self, trial):
        values = {parameter.name: parameter.suggest(trial) for parameter in PARAMETERS}
        data = apply(self.base, values)
        try:
            found = self.evaluator(data)
        except (model.ModelError, spectrum.SpectrumError, bench.BenchError, ValueError) as error:
            trial.set_user_attr("failure", " ".join(str(error).split())[:300])
            self.constrain(trial, {name: FAILED for name in CONSTRAINTS})
            return FAILED
        missing = [name for name in CONSTRAINTS if name not in found["constraints"]]
        if missing:
            raise SearchError(f"the evaluation gave no constraint {', '.join(missing)}")
        self.constrain(trial, {name: found["constraints"][name] for name in CONSTRAINTS})
        trial.set_user_attr("predicted", found["corners"])
        trial.set_user_attr("energy_pj", found["energy_pj"])
        trial.set_user_attr("area_um2", found["area_um2"])
        trial.set_user_attr("correction", {"fc": self.correction.fc, "vpp": self.correction.vpp,
                                           "psd_gps": self.correction.psd_gps})
        return found["objective"]

    def feasible(self):
        done = [t for t in self.study.trials if t.state.name == "COMPLETE" and "constraints" in t.user_attrs]
        return sorted((t for t in done if all(v <= 0 for v in t.user_attrs["constraints"].values())),
                      key=lambda t: t.value)

    def candidates(self, count, skip):
        """The best feasible trials by objective, then, where too few are feasible, the least violating."""
        done = [t for t in self.study.trials if t.state.name == "COMPLETE" and "constraints" in t.user_attrs
                and t.number not in skip and "failure" not in t.user_attrs]
        feasible = [t for t in self.feasible() if t.number not in skip]
        rest = sorted((t for t in done if t not in feasible),
                      key=lambda t: (sum(max(v, 0) for v in t.user_attrs["constraints"].values()), t.value))
        return (feasible + rest)[:count]

    def binding_rows(self):
        """The constraints that bound the search: those that the least-violating trials still miss."""
        done = [t for t in self.study.trials if "constraints" in t.user_attrs]
        if not done:
            return ["no trial ran"]
        least = min(done, key=lambda t: sum(max(v, 0) for v in t.user_attrs["constraints"].values()))
        missed = [f"{name} by {value:.3g}" for name, value in least.user_attrs["constraints"].items() if value > 0]
        failures = sum(1 for t in done if "failure" in t.user_attrs)
        if failures:
            missed.append(f"{failures} of {len(done)} trials the model could not evaluate")
        return missed

    def ngspice_confirmation(self, data, folder):
        """Each corner's benches; a bench that stops at a corner leaves that corner's reason, not its figures."""
        runs = Path(folder)

        def one(corner):
            try:
                return corner.name, confirm_corner(data, corner, runs, self.options.tables)
            except CONFIRMATION_FAILURES as error:
                return corner.name, {"failure": " ".join(str(error).split())[:300]}

        with ThreadPoolExecutor(max_workers=max(1, self.options.jobs)) as pool:
            return dict(pool.map(one, self.corners))

    def run(self):
        start, runs = cpu_seconds(), ngspice.run_count()
        per_round = max(1, self.options.trials // max(1, self.options.rounds))
        confirmed_numbers = set()
        for round_number in range(1, self.options.rounds + 1):
            count = per_round if round_number < self.options.rounds else self.options.trials - per_round * (round_number - 1)
            for k in range(count):
                self.study.optimize(self.objective, n_trials=1)
                if (k + 1) % max(1, count // 10) == 0 or k + 1 == count:
                    self.say(f"size: round {round_number}, {k + 1}/{count} trials, "
                             f"{len(self.feasible())} feasible so far")
            chosen = self.candidates(self.options.confirm, confirmed_numbers)
            for trial in chosen:
                confirmed_numbers.add(trial.number)
                data = apply(self.base, trial.params)
                self.say(f"size: confirming trial {trial.number} in ngspice at {len(self.corners)} corners")
                before = cpu_seconds()
                confirmed = self.confirmer(data, Path(self.options.runs) / self.options.study / f"trial_{trial.number}")
                stopped = {corner: found["failure"] for corner, found in confirmed.items() if "failure" in found}
                failure = "; ".join(f"{corner}: {reason}" for corner, reason in stopped.items()) or None
                record = {"trial": trial.number, "round": round_number, "params": trial.params,
                          "predicted": trial.user_attrs["predicted"], "confirmed": confirmed,
                          "misses": {row: list(v) for row, v in
                                     row_misses(confirmed, [corner.name for corner in self.corners],
                                                self.options.limits).items()},
                          "tt_misses": {row: list(v) for row, v in
                                        row_misses(confirmed, [ENERGY_CORNER], self.options.limits).items()},
                          "failure": failure, "cpu_s": cpu_seconds() - before,
                          "cpu_total_s": cpu_seconds() - start, "ngspice_runs_total": ngspice.run_count() - runs,
                          "trials_done": len(self.study.trials), "energy_model_pj": trial.user_attrs["energy_pj"],
                          "correction": {"fc": self.correction.fc, "vpp": self.correction.vpp,
                                         "psd_gps": self.correction.psd_gps}}
                self.records.append(record)
                self.study.set_user_attr(f"confirmed_{trial.number}", json.loads(json.dumps(record, default=float)))
            if self.records:
                self.correction = corrections(self.records, self.corners)
        self.cpu_s = cpu_seconds() - start
        return self.result()

    def result(self):
        meeting = [r for r in self.records if r["confirmed"] and not r["misses"]]
        if not self.feasible():
            raise SearchError("no candidate met the constraints in the model; bound by: " + "; ".join(self.binding_rows()))
        if not meeting:
            missed = sorted({row for r in self.records for row in (r["misses"] or {})})
            failed = [r["failure"] for r in self.records if r["failure"]]
            raise SearchError(f"no confirmed candidate met every row in ngspice; missed: {', '.join(missed) or 'none'}"
                              + (f"; failed: {failed[0]}" if failed else ""))
        best = min(meeting, key=lambda r: (r["confirmed"][ENERGY_CORNER]["pulse"]["energy_pj"], r["trial"]))
        return best


# the design file

HEADINGS = {
    "uwb_inbuf": "unstarved input buffer, CLK to S0",
    "uwb_stage": "current-starved inverter and its buffer",
    "uwb_ctrl": "control cell: MNT on VCTRL and MNB on VCTRL lifted by MLS sink the reference MREFP's current",
    "uwb_decap": "MOS decoupling inside the line's guard ring: MCN (VBN), MCP (VBP), MCL (VDDL)",
    "uwb_tapdrv": "tap driver of the bridge",
    "uwb_tx": "VDD decoupling MCDD in series with its damping device MRDD",
    "uwb_bridge": "the bridge's own devices; its window stacks follow from [bridge]",
}


def _number(value):
    if isinstance(value, bool):
        raise SearchError(f"{value!r} is not a size")
    if isinstance(value, int):
        return str(value)
    text = f"{float(value):.6g}"
    return text if any(c in text for c in ".e") else text + ".0"


def design_text(data, first_line):
    """The design file's text; the search writes it, so it has no comment on sizes beyond the headings."""
    lines = [first_line, f'kit = "{data["kit"]}"', ""]
    for cell, devices in data["cell"].items():
        if cell in HEADINGS:
            lines.append(f"# {HEADINGS[cell]}")
        lines.append(f"[cell.{cell}]")
        for name, size in devices.items():
            lines.append(f'{name} = {{ type = "{size["type"]}", w = {_number(size["w"])}, l = {_number(size["l"])}, '
                         f'ng = {int(size["ng"])} }}')
        lines.append("")
    for table, heading in (("chain", "series segments of the long control-cell devices"),
                           ("tap_load", "estimated load of one tap: the first inverter of its tap driver"),
                           ("bridge", "window stacks: unit width times weight, weights symmetric over the eight windows"),
                           ("bench", "fixed control voltage of the spectrum bench, fc near 3.9 GHz at tt")):
        if table not in data:
            continue
        lines += [f"# {heading}", f"[{table}]"]
        for key, value in data[table].items():
            if isinstance(value, list):
                text = "[" + ", ".join(_number(v) for v in value) + "]"
            else:
                text = _number(value)
            lines.append(f"{key} = {text}")
        lines.append("")
    return "\n".join(lines)


def write_design(data, path, command, study, seed):
    first = f"# Generated by `{command}` (study {study}, seed {seed}); rerun it rather than edit this file."
    text = design_text(data, first)
    path = Path(path)
    path.write_text(text)
    netlist.load_design(path)
    return path


# the same study driven by ngspice alone

def pulse_constraints(figures, limits=bench.LIMITS):
    """Constraint values from the pulse bench's figures at tt, against the specification's rows."""
    found = {}
    for row, (_, figure, pick, limit, _) in pulse_rows(limits).items():
        value = float(figures[figure])
        found[row] = value - limit if pick is max else limit - value
    return found


class NgspiceSearch(Search):
    """Each trial runs the pulse bench at tt on the candidate's schematic; no model enters."""

    def __init__(self, options, stream=None):
        super().__init__(options, stream=stream)
        self.tt = [corner for corner in tables.read_corners(options.limits) if corner.name == ENERGY_CORNER]
        if not self.tt:
            raise SearchError(f"{options.limits} has no corner {ENERGY_CORNER}")

    def objective(self, trial):
        values = {parameter.name: parameter.suggest(trial) for parameter in PARAMETERS}
        data = apply(self.base, values)
        before, runs = cpu_seconds(), ngspice.run_count()
        folder = Path(self.options.runs) / self.options.study / f"trial_{trial.number}"
        try:
            figures = confirm_corner(data, self.tt[0], folder, self.options.tables, benches=("pulse",))["pulse"]
            found = pulse_constraints(figures, self.options.limits)
            trial.set_user_attr("figures", figures)
            value = float(figures["energy_pj"]) + device_area(data) * 1e-6
        except (ngspice.SimulationError, bench.BenchError, spectrum.SpectrumError, ValueError, KeyError) as error:
            trial.set_user_attr("failure", " ".join(str(error).split())[:300])
            found, value = {name: FAILED for name in pulse_rows(self.options.limits)}, FAILED
        self.constrain(trial, found)
        trial.set_user_attr("cpu_s", cpu_seconds() - before)
        trial.set_user_attr("ngspice_runs", ngspice.run_count() - runs)
        return value

    def run(self):
        for k in range(self.options.trials):
            self.study.optimize(self.objective, n_trials=1)
            self.say(f"size: {k + 1}/{self.options.trials} ngspice trials")
        return None


# the command

def size(options, command, ngspice_only=False, stream=None):
    """Run the study and write the design file; returns the chosen record."""
    if ngspice_only:
        NgspiceSearch(options, stream=stream).run()
        return None
    search = Search(options, stream=stream)
    best = search.run()
    data = apply(search.base, best["params"])
    tt = best["confirmed"][ENERGY_CORNER]["pulse"]
    data.setdefault("bench", {})["vctrl_fixed"] = round(float(tt["trim2_vctrl_v"]), 4)
    if options.out:
        write_design(data, options.out, command, options.study, options.seed)
    return best


# the report

def _records(study):
    found = [value for key, value in study.user_attrs.items() if key.startswith("confirmed_")]
    return sorted(found, key=lambda r: (r["round"], r["trial"]))


def load_study(storage, name):
    import optuna

    try:
        return optuna.load_study(study_name=name, storage=open_storage(storage))
    except KeyError:
        raise SearchError(f"study {name} is not in {storage}") from None


def _first_meeting(entries):
    """The first entry, in the order given, that meets every row at tt."""
    for entry in entries:
        if entry["meets"]:
            return entry
    return None


def pulse_misses(misses, limits=bench.LIMITS):
    """The misses among the rows that the pulse bench judges, a stopped bench included."""
    return {row: value for row, value in misses.items() if row in pulse_rows(limits) or row == "bench_stopped"}


def markdown(storage, study_name, baseline_storage, baseline_name, commands):
    study = load_study(storage, study_name)
    records = _records(study)
    trials = [t for t in study.trials if t.state.name == "COMPLETE"]
    feasible = [t for t in trials if "constraints" in t.user_attrs
                and all(v <= 0 for v in t.user_attrs["constraints"].values())]
    lines = [
        f"<!-- Generated by `{commands['report']}`; do not edit. -->",
        "# Sizing search",
        "",
        f"Made by `{commands['study']}` and, for the comparison, `{commands['baseline']}`; this page by "
        f"`{commands['report']}`. The study ran {len(trials)} trials on the model, of which {len(feasible)} met every "
        "constraint in the model, and confirmed the best of each round in ngspice at the seven corners on the "
        "schematic (the pulse and sweep benches' own code).",
        "",
        "## Confirmed candidates",
        "",
        "| trial | round | energy at tt, model (pJ) | energy at tt, ngspice (pJ) | rows missed in ngspice (worst corner, figure) |",
        "|---|---|---|---|---|",
    ]
    for r in records:
        tt = (r["confirmed"] or {}).get(ENERGY_CORNER, {}).get("pulse", {})
        energy = f"{tt['energy_pj']:.2f}" if "energy_pj" in tt else "not run"
        parts = [f"{row} ({where}, {value:.4g})" for row, (where, value) in r["misses"].items() if row != "bench_stopped"]
        if r["failure"]:
            # the run folders' absolute paths say nothing to a reader of the report
            reason = re.sub(r"(?:/[^/\s]+)+?/(build/)", r"\1", r["failure"])
            parts.append(f"benches stopped: {reason.replace('|', '/')}")
        missed = ", ".join(parts) or "none"
        lines.append(f"| {r['trial']} | {r['round']} | {r['energy_model_pj']:.2f} | {energy} | {missed} |")
    lines += [
        "",
        "The model's own figures against ngspice at each confirmed candidate, before any correction: fc at the "
        "ends of VCTRL, and vpp at the worst of the three trims.",
        "",
        "| trial | corner | fc at 0.2 V model / ngspice (GHz) | fc at VDD - 0.2 V model / ngspice (GHz) | vpp model / ngspice (mV) |",
        "|---|---|---|---|---|",
    ]
    for r in records:
        for corner, benches in (r["confirmed"] or {}).items():
            if "failure" in benches:
                lines.append(f"| {r['trial']} | {corner} | stopped | stopped | stopped |")
                continue
            predicted = r["predicted"].get(corner, {})
            sweep, pulse_found = benches.get("sweep", {}), benches.get("pulse", {})
            model_fc = predicted.get("scan_fc_model_ghz") or [math.nan]
            model_vpp = min(predicted.get("trim_vpp_model_mv") or [math.nan])
            lines.append(f"| {r['trial']} | {corner} | {model_fc[0]:.3f} / {sweep.get('fc_low_ghz', math.nan):.3f} | "
                         f"{model_fc[-1]:.3f} / {sweep.get('fc_high_ghz', math.nan):.3f} | "
                         f"{model_vpp:.0f} / {pulse_found.get('vpp_mv', math.nan):.0f} |")
    rounds = sorted({r["round"] for r in records})
    lines += ["", "Each round after the first scales the model's fc and vpp at each corner by the mean ratio of "
              "ngspice to model over the candidates confirmed so far (fc over the nine sweep points, vpp at the "
              "worst trim), and shifts its psd_gps by their mean difference at the worst trim. The corrections a "
              "round ran with:", "",
              "| round | corner | fc factor | vpp factor | psd_gps shift (dB) |", "|---|---|---|---|---|"]
    for number in rounds:
        first = next(r for r in records if r["round"] == number)
        correction = first.get("correction") or {}
        fc, vpp, psd = (correction.get(kind, {}) for kind in ("fc", "vpp", "psd_gps"))
        if not (fc or vpp or psd):
            lines.append(f"| {number} | every corner | 1 | 1 | 0 |")
            continue
        for corner in sorted(set(fc) | set(vpp) | set(psd)):
            lines.append(f"| {number} | {corner} | {fc.get(corner, 1.0):.3f} | {vpp.get(corner, 1.0):.3f} | "
                         f"{psd.get(corner, 0.0):+.1f} |")

    # against ngspice alone
    model_entries = [{"meets": bool(r["confirmed"]) and not pulse_misses(r["tt_misses"]), "runs": r["ngspice_runs_total"],
                      "cpu": r["cpu_total_s"], "trial": r["trial"],
                      "energy": (r["confirmed"] or {}).get(ENERGY_CORNER, {}).get("pulse", {}).get("energy_pj")}
                     for r in records]
    baseline = load_study(baseline_storage, baseline_name)
    done = sorted((t for t in baseline.trials if t.state.name == "COMPLETE"), key=lambda t: t.datetime_complete)
    runs = cpu = 0.0
    base_entries = []
    for t in done:
        runs += t.user_attrs.get("ngspice_runs", 0)
        cpu += t.user_attrs.get("cpu_s", 0.0)
        meets = "constraints" in t.user_attrs and all(v <= 0 for v in t.user_attrs["constraints"].values())
        base_entries.append({"meets": meets, "runs": runs, "cpu": cpu, "trial": t.number,
                             "energy": t.user_attrs.get("figures", {}).get("energy_pj")})

    def first_text(entries):
        found = _first_meeting(entries)
        if found is None:
            return "none met every row at tt", "none"
        return f"{int(found['runs'])} (trial {found['trial']})", f"{found['cpu'] / 60:.1f}"

    def best_energy(entries):
        met = [e["energy"] for e in entries if e["meets"] and e["energy"] is not None]
        return f"{min(met):.2f}" if met else "none met every row at tt"

    model_runs, model_cpu = first_text(model_entries)
    base_runs, base_cpu = first_text(base_entries)
    lines += [
        "",
        "## Against a study driven by ngspice alone",
        "",
        f"The same parameters and sampler, seeded as its command says, with the pulse bench at tt on the schematic "
        f"as each trial's evaluation ({len(done)} trials). A candidate counts when it meets every row that the pulse bench "
        "judges at tt (psd_uwb, psd_gps, bw3, vpp, energy, sub-pulses), in both studies. The model study's count "
        "includes its model trials and the whole confirmation at all seven corners of each candidate up to that "
        "one, and an ngspice run is one deck, which holds several transient runs.",
        "",
        "| | model, confirmed in ngspice | ngspice alone |",
        "|---|---|---|",
        f"| trials | {len(trials)} on the model, {len(records)} confirmed | {len(done)} |",
        f"| ngspice runs (decks) to the first candidate meeting every row at tt | {model_runs} | {base_runs} |",
        f"| CPU time to it (min) | {model_cpu} | {base_cpu} |",
        f"| least energy at tt of a candidate meeting every row at tt, ngspice (pJ) | {best_energy(model_entries)} | "
        f"{best_energy(base_entries)} |",
        "",
    ]
    return "\n".join(lines)
