"""Operating-point tables: parsing, storage, lookup, corner ranking, and the lookup against a direct .op."""

import io
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from pyrite_sizer import cli, kit, ngspice, tables
from pyrite_sizer.kit import corner_lib

CASES = Path(__file__).parent / "cases"
LIMITS = Path(__file__).parent.parent / "signoff" / "uwb_tx.limits.toml"
NMOS, PMOS = kit.NMOS, kit.PMOS

CORNERS = {corner.name: corner for corner in tables.read_corners(LIMITS)}
TT = CORNERS["tt_1v20_27"]
SS = CORNERS["ss_1v10_m40"]

SMALL = tables.Grid([0.5, 0.6, 0.7], [0.4, 0.6], [0.0, 0.3], [0.13, 1.0])


def synthetic(device=NMOS, corner=TT, grid=SMALL, scale=1.0):
    """A table of made-up values, exponential in the voltages and a power law in L."""
    vgs, vds, vsb, l = np.meshgrid(grid.vgs, grid.vds, grid.vsb, grid.l, indexing="ij")
    current = scale * 1e-6 * np.exp(10 * vgs + 2 * vds - vsb) / l
    values = {
        "id": current, "gm": 10 * current, "gds": 0.1 * current, "cgg": 1e-15 * l,
        "cgd": 3e-16 + 0 * l, "cdd": 5e-16 + 0 * l, "cjd": 2e-16 + 0 * l, "vth": 0.3 + 0.1 * vsb - 0.01 * l,
    }
    return tables.Table(device, corner, grid, values, "sha256:test")


# lookup

def test_lookup_on_grid_points_returns_the_stored_values():
    table = synthetic()
    found = table.lookup(0.6, 0.4, 0.3, 1.0)
    stored = table.values["id"][1, 0, 1, 1]
    assert found["id"] == pytest.approx(stored, rel=1e-12, abs=0)


def test_lookup_follows_an_exponential_and_a_power_law_between_points():
    table = synthetic()
    vgs, l = 0.55, 0.4
    found = table("id", vgs, 0.5, 0.1, l)
    assert found == pytest.approx(1e-6 * np.exp(10 * vgs + 2 * 0.5 - 0.1) / l, rel=1e-9, abs=0)


def test_lookup_is_vectorised():
    table = synthetic()
    vgs = np.linspace(0.5, 0.7, 5)
    found = table.lookup(vgs, 0.5, 0.0, 0.2)
    assert found["gm"].shape == (5,)
    assert np.all(np.diff(found["id"]) > 0)


EDGES = [
    ("vgs", 0, 0.5), ("vgs", 1, 0.7), ("vds", 0, 0.4), ("vds", 1, 0.6),
    ("vsb", 0, 0.0), ("vsb", 1, 0.3), ("l", 0, 0.13), ("l", 1, 1.0),
]


@pytest.mark.parametrize("axis, end, edge", EDGES)
def test_edge_of_the_grid_is_inside(axis, end, edge):
    point = {"vgs": 0.6, "vds": 0.5, "vsb": 0.1, "l": 0.5, axis: edge}
    assert np.isfinite(synthetic()("id", **point))


@pytest.mark.parametrize("axis, end, edge", EDGES)
def test_just_past_the_edge_of_the_grid_fails(axis, end, edge):
    past = edge - 1e-6 if end == 0 else edge + 1e-6
    point = {"vgs": 0.6, "vds": 0.5, "vsb": 0.1, "l": 0.5, axis: past}
    with pytest.raises(tables.TableError, match=f"{axis} = .* lies outside the table"):
        synthetic().lookup(**point)


def test_one_point_past_the_edge_among_many_fails():
    vds = np.array([0.4, 0.5, 0.6 + 1e-6])
    with pytest.raises(tables.TableError, match="vds = 0.600001 lies outside"):
        synthetic().lookup(0.6, vds, 0.1, 0.5)


@pytest.mark.parametrize("value", [np.nan, "low"])
def test_a_garbled_operating_point_fails(value):
    with pytest.raises(tables.TableError):
        synthetic().lookup(value, 0.5, 0.1, 0.5)


def test_unknown_quantity_fails():
    with pytest.raises(tables.TableError, match="unknown quantity 'ft'"):
        synthetic()("ft", 0.6, 0.5, 0.1, 0.5)


# grid

def test_default_grid_covers_the_supply_and_the_design_lengths():
    grid = tables.Grid.default(1.2)
    assert grid.vgs[0] == 0 and grid.vgs[-1] == pytest.approx(1.3)
    assert grid.vds[-1] == pytest.approx(1.3)
    assert np.all(np.diff(grid.vgs) <= 0.025 + 1e-9)
    assert grid.vsb[0] == 0 and grid.vsb[-1] == pytest.approx(0.6)
    for length in (0.13, 0.15, 0.2, 0.3, 0.5, 1, 2, 3, 4, 7.5, 10):
        assert np.any(np.isclose(grid.l, length))


def test_grid_length_just_under_the_minimum_fails():
    tables.Grid([0, 0.1], [0, 0.1], [0, 0.2], [0.13, 1.0])
    with pytest.raises(tables.TableError, match="under the 0.13 um minimum"):
        tables.Grid([0, 0.1], [0, 0.1], [0, 0.2], [0.1299, 1.0])


def test_grid_with_uneven_vgs_steps_fails():
    with pytest.raises(tables.TableError, match="even steps"):
        tables.Grid([0, 0.1, 0.25], [0, 0.1], [0, 0.2], [0.13, 1.0])


def test_grid_with_one_point_fails():
    with pytest.raises(tables.TableError, match="at least two points"):
        tables.Grid([0.5], [0, 0.1], [0, 0.2], [0.13, 1.0])


# corners

def test_corners_come_from_the_limits_file():
    names = [corner.name for corner in tables.read_corners(LIMITS)]
    assert names[0] == "tt_1v20_27"
    assert len(names) == 7
    assert SS.process == "ss" and SS.vdd == 1.1 and SS.temp == -40


def test_kit_nokit_fails():
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        tables.read_corners(CASES / "tables_nokit.limits.toml")


def test_command_with_kit_nokit_fails(capsys):
    assert cli.main(["tables", "--limits", str(CASES / "tables_nokit.limits.toml")]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(tables.TableError, match="limits file not found"):
        tables.read_corners(tmp_path / "none.limits.toml")


@pytest.mark.parametrize("line, message", [
    ('process = "typical"', "process 'typical'"),
    ("vdd = 0", "non-positive vdd"),
    ('vdd = "1.2"', "vdd = '1.2', not a number"),
])
def test_garbled_corner_fails(tmp_path, line, message):
    key = line.split()[0]
    entry = {"process": 'process = "tt"', "vdd": "vdd = 1.2"}
    entry[key] = line
    path = tmp_path / "bad.limits.toml"
    lines = ['kit = "ihp-sg13g2"', "[[corner]]", 'name = "tt_1v20_27"', entry["process"], entry["vdd"], "temp = 27"]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(tables.TableError, match=message):
        tables.read_corners(path)


def test_corner_without_temperature_fails(tmp_path):
    path = tmp_path / "bad.limits.toml"
    path.write_text('kit = "ihp-sg13g2"\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\n')
    with pytest.raises(tables.TableError, match="lacks temp"):
        tables.read_corners(path)


# ngspice output

def case_names():
    return tables.probe_names(NMOS, 2)


def test_sweep_output_parses():
    data = tables.parse_data((CASES / "tables_sweep.txt").read_text(), case_names(), 4)
    assert data.shape == (4, 26)
    assert data[1, 0] == pytest.approx(2.355717135638e-05, rel=1e-12, abs=0)


def test_garbled_output_fails_naming_the_line():
    text = (CASES / "tables_garbled.txt").read_text()
    with pytest.raises(tables.TableError, match=r"line 4: not a number in: .*1\.8637791O2529e-05"):
        tables.parse_data(text, case_names(), 4, "tables_garbled.txt")


def test_output_truncated_inside_a_line_fails_naming_the_line():
    text = (CASES / "tables_truncated.txt").read_text()
    with pytest.raises(tables.TableError, match="tables_truncated.txt line 5: 14 values, expected 27"):
        tables.parse_data(text, case_names(), 4, "tables_truncated.txt")


def test_output_short_of_rows_fails_naming_the_last_line():
    lines = (CASES / "tables_sweep.txt").read_text().splitlines()
    with pytest.raises(tables.TableError, match="ends at line 4 after 3 rows, expected 4"):
        tables.parse_data("\n".join(lines[:4]), case_names(), 4)


def test_output_with_an_extra_row_fails():
    lines = (CASES / "tables_sweep.txt").read_text().splitlines()
    with pytest.raises(tables.TableError, match="line 6: more than the expected 4 rows"):
        tables.parse_data("\n".join(lines + lines[-1:]), case_names(), 4)


def test_output_for_other_probes_fails():
    with pytest.raises(tables.TableError, match="line 1: header"):
        tables.parse_data((CASES / "tables_sweep.txt").read_text(), tables.probe_names(PMOS, 2), 4)


def test_empty_output_fails():
    with pytest.raises(tables.TableError, match="empty"):
        tables.parse_data("", case_names(), 4)


def test_known_log_passes():
    tables.check_log((CASES / "tables_sweep.out").read_text(), temp=27)


def test_unknown_log_line_fails_naming_it():
    lines = (CASES / "tables_sweep.out").read_text().splitlines()
    lines.insert(6, "Warning: singular matrix check skipped")
    with pytest.raises(tables.TableError, match="line 7: unexpected ngspice output: Warning: singular"):
        tables.check_log("\n".join(lines))


def test_log_at_another_temperature_fails():
    with pytest.raises(tables.TableError, match="ran at 27.0 C, not -40 C"):
        tables.check_log((CASES / "tables_sweep.out").read_text(), temp=-40)


# storage

@pytest.fixture
def stored(tmp_path):
    table = synthetic()
    tables.save_table(tmp_path, NMOS, TT, SMALL, table.values, tables.kit_version())
    return tmp_path


def test_stored_table_loads_back(stored):
    table = tables.load_table(stored, NMOS, TT, SMALL)
    assert table.corner == TT
    assert table("id", 0.6, 0.4, 0.3, 1.0) == pytest.approx(synthetic()("id", 0.6, 0.4, 0.3, 1.0), rel=1e-6, abs=0)


def test_missing_table_fails(tmp_path):
    with pytest.raises(tables.TableError, match=f"no table for {NMOS} at tt_1v20_27 and 1 um fingers: .* not found"):
        tables.load_table(tmp_path, NMOS, TT, SMALL)


def test_unreadable_table_fails(tmp_path):
    tables.table_path(tmp_path, NMOS, "tt_1v20_27").write_text("not a table\n")
    with pytest.raises(tables.TableError, match="not a readable table"):
        tables.load_table(tmp_path, NMOS, TT, SMALL)


def test_table_of_another_corner_fails(stored):
    moved = replace(TT, temp=80.0)
    with pytest.raises(tables.TableError, match="table has temp 27.0, the request 80.0"):
        tables.load_table(stored, NMOS, moved, SMALL)


def test_table_of_another_device_fails(stored):
    tables.table_path(stored, NMOS, "tt_1v20_27").rename(tables.table_path(stored, PMOS, "tt_1v20_27"))
    with pytest.raises(tables.TableError, match=f"table has device '{NMOS}', the request '{PMOS}'"):
        tables.load_table(stored, PMOS, TT, SMALL)


def test_table_of_another_kit_version_fails(tmp_path):
    tables.save_table(tmp_path, NMOS, TT, SMALL, synthetic().values, "sha256:0000000000000000")
    with pytest.raises(tables.TableError, match="table has kit_version 'sha256:0000000000000000'"):
        tables.load_table(tmp_path, NMOS, TT, SMALL)


def test_table_of_another_grid_fails(stored):
    with pytest.raises(tables.TableError, match="table grid .* differs from the requested"):
        tables.load_table(stored, NMOS, TT)


def test_table_with_a_moved_grid_point_fails(stored):
    moved = tables.Grid([0.5, 0.6, 0.7], [0.4, 0.6], [0.0, 0.3], [0.13, 1.01])
    with pytest.raises(tables.TableError, match="differs from the requested"):
        tables.load_table(stored, NMOS, TT, moved)


def test_unknown_device_fails(stored):
    with pytest.raises(tables.TableError, match="unknown device 'nfet'"):
        tables.load_table(stored, "nfet", TT, SMALL)


# corner ranking

FAST = CORNERS["ff_1v30_m40"]
SLOW = CORNERS["ss_1v10_80"]


def ranked_pair():
    return synthetic(corner=FAST, scale=2.0), synthetic(corner=SLOW, scale=0.5)


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_corner_in_both_orders(order):
    pair = ranked_pair()[::order]
    assert tables.slowest_corner(pair, 0.6, 0.5, 0.0, 0.15) == "ss_1v10_80"


@pytest.mark.parametrize("order", [1, -1])
def test_fastest_corner_in_both_orders(order):
    pair = ranked_pair()[::order]
    assert tables.fastest_corner({table.corner.name: table for table in pair}, 0.6, 0.5, 0.0, 0.15) == "ff_1v30_m40"


def test_ranking_no_tables_fails():
    with pytest.raises(tables.TableError, match="no tables"):
        tables.slowest_corner([], 0.6, 0.5, 0.0, 0.15)


def test_ranking_across_devices_fails():
    with pytest.raises(tables.TableError, match="across devices"):
        tables.fastest_corner([synthetic(NMOS), synthetic(PMOS, corner=SLOW)], 0.6, 0.5, 0.0, 0.15)


def test_ranking_outside_the_grid_fails():
    with pytest.raises(tables.TableError, match="vgs = 0.8 lies outside"):
        tables.slowest_corner(ranked_pair(), 0.8, 0.5, 0.0, 0.15)


# sweep

def test_sweep_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(tables.TableError, match="ngspice is not on PATH"):
        tables.build_tables([TT], tmp_path / "tables", tmp_path / "runs", 1, [NMOS], {TT.name: SMALL})


def test_sweep_with_no_jobs_fails(tmp_path):
    with pytest.raises(tables.TableError, match="at least 1"):
        tables.build_tables([TT], tmp_path / "tables", tmp_path / "runs", 0, [NMOS], {TT.name: SMALL})


def test_sweep_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="not found"):
        tables.build_tables([TT], tmp_path / "tables", tmp_path / "runs", 1, [NMOS], {TT.name: SMALL})


class Terminal(io.StringIO):
    def isatty(self):
        return True


def test_progress_redraws_the_bar_on_a_terminal():
    stream = Terminal()
    progress = tables.Progress(2, stream, width=4)
    progress.step()
    progress.step()
    assert stream.getvalue() == "\rtables [....] 0/2 runs\rtables [##..] 1/2 runs\rtables [####] 2/2 runs\n"


def test_progress_in_a_log_prints_a_line_per_tenth():
    stream = io.StringIO()
    progress = tables.Progress(224, stream)
    for _ in range(224):
        progress.step()
    lines = stream.getvalue().splitlines(keepends=True)
    assert lines[0] == "tables: 23/224 runs (10 %)\n"
    assert [line.split()[1] for line in lines] == [
        "23/224", "45/224", "68/224", "90/224", "112/224", "135/224", "157/224", "180/224", "202/224", "224/224"]
    assert [line.split("(")[1] for line in lines] == [f"{percent} %)\n" for percent in range(10, 101, 10)]
    assert "\r" not in stream.getvalue()


def test_progress_in_a_log_under_ten_runs_prints_every_run():
    stream = io.StringIO()
    progress = tables.Progress(4, stream)
    assert stream.getvalue() == ""
    for _ in range(4):
        progress.step()
    assert stream.getvalue() == (
        "tables: 1/4 runs (20 %)\n"
        "tables: 2/4 runs (50 %)\n"
        "tables: 3/4 runs (70 %)\n"
        "tables: 4/4 runs (100 %)\n")


def test_progress_stop_ends_only_an_unfinished_bar():
    terminal, log = Terminal(), io.StringIO()
    for stream in (terminal, log):
        progress = tables.Progress(3, stream, width=3)
        progress.step()
        progress.stop()
    assert terminal.getvalue().endswith("1/3 runs\n")
    assert log.getvalue() == "tables: 1/3 runs (30 %)\n"


@pytest.mark.parametrize("total", [0, -5])
def test_progress_without_runs_fails(total):
    with pytest.raises(ValueError, match=f"positive whole count of runs, not {total}"):
        tables.Progress(total, io.StringIO())


# held against ngspice

# off-grid points, between grid lines on every axis
POINTS = {
    NMOS: (0.6625, 0.5375, 0.1, 0.16),
    PMOS: (0.7125, 0.6125, 0.1, 3.5),
}


def around(corner, point):
    """The default grid cut to the two grid lines on each side of a point, so the cells are the full table's."""
    full = tables.Grid.default(corner.vdd)
    axes = []
    for values, value in zip(full.axes().values(), point):
        index = np.searchsorted(values, value)
        axes.append(values[max(index - 2, 0):index + 2])
    return tables.Grid(*axes)


@pytest.fixture(scope="module")
def small_tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tables")
    built = {}
    for device, point in POINTS.items():
        grids = {corner.name: around(corner, point) for corner in (TT, SS)}
        tables.build_tables([TT, SS], folder / "tables", folder / "runs", 4, [device], grids)
        for corner in (TT, SS):
            built[(device, corner.name)] = tables.load_table(folder / "tables", device, corner, grids[corner.name])
    return built, folder


@pytest.mark.parametrize("corner", [TT, SS], ids=lambda corner: corner.name)
@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_lookup_against_a_direct_op(small_tables, device, corner):
    built, folder = small_tables
    table = built[(device, corner.name)]
    point = POINTS[device]
    for axis, value in zip(table.grid.axes().values(), point):
        assert not np.any(np.isclose(axis, value)), f"{value} lies on a grid line of {axis}"
    errors = tables.compare(table, [point], folder / "direct", jobs=1)
    print(f"{device} {corner.name} " + " ".join(f"{key} {value[0]:+.3f} %" for key, value in errors.items()))
    for quantity in ("id", "gm", "gds", "cgg"):
        assert abs(errors[quantity][0]) < 2, f"{quantity} off by {errors[quantity][0]:.2f} %"


def test_small_table_holds_the_sweep(small_tables):
    built, _ = small_tables
    table = built[(NMOS, TT.name)]
    assert table.grid.shape == (4, 4, 3, 4)
    assert np.all(table.values["id"] > 0)
    assert np.all(np.diff(table.values["id"], axis=0) > 0)
    assert np.all(table.values["cgg"] > table.values["cgd"])


def test_pmos_table_holds_magnitudes(small_tables):
    built, _ = small_tables
    table = built[(PMOS, SS.name)]
    for quantity in ("id", "gm", "gds", "cgg", "vth"):
        assert np.all(table.values[quantity] > 0), quantity


# capacitances

def capacitance_deck():
    return f"""* capacitances of the operating point against an AC run
.lib {corner_lib()} mos_tt
.temp 27
VG g 0 dc 0.7 ac 1
VD d 0 dc 0.6 ac 0
VB b 0 0
XM0 d g 0 b sg13_lv_nmos w=1u l=0.13u ng=1 m=1

.control
set num_threads=1
op
let cgg = @n.xm0.nsg13_lv_nmos[cgg] + @n.xm0.nsg13_lv_nmos[cgsol] + @n.xm0.nsg13_lv_nmos[cgdol]
let cgd = @n.xm0.nsg13_lv_nmos[cgd] + @n.xm0.nsg13_lv_nmos[cgdol]
let cdd = @n.xm0.nsg13_lv_nmos[cdd] + @n.xm0.nsg13_lv_nmos[cgdol] + @n.xm0.nsg13_lv_nmos[cjd]
echo "RESULT cgg = $&cgg"
echo "RESULT cgd = $&cgd"
echo "RESULT cdd = $&cdd"
ac lin 1 1e6 1e6
let cgg_ac = imag(-i(VG)) / (2 * pi * 1e6)
echo "RESULT cgg_ac = $&cgg_ac"
alter VG ac = 0
alter VD ac = 1
ac lin 1 1e6 1e6
let cdd_ac = imag(-i(VD)) / (2 * pi * 1e6)
let cgd_ac = imag(i(VG)) / (2 * pi * 1e6)
echo "RESULT cdd_ac = $&cdd_ac"
echo "RESULT cgd_ac = $&cgd_ac"
.endc
.end
"""


def test_capacitances_agree_with_an_ac_run(tmp_path):
    output = ngspice.run(capacitance_deck(), tmp_path, "capacitance.sp")
    found = ngspice.results(output, ["cgg", "cgd", "cdd", "cgg_ac", "cgd_ac", "cdd_ac"])
    assert found["cgg"] == pytest.approx(found["cgg_ac"], rel=0.01, abs=0)
    assert found["cgd"] == pytest.approx(found["cgd_ac"], rel=0.01, abs=0)
    # the AC drain current also carries gm Rg Cgd through the gate resistance
    assert found["cdd"] == pytest.approx(found["cdd_ac"], rel=0.05, abs=0)
