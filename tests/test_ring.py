import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from pyrite_sizer.layout import mos, vcdl

ROOT = Path(__file__).resolve().parent.parent
RULE = ROOT / "rules" / "guard_ring.drc"
DESIGN = ROOT / "designs" / "uwb_tx.toml"
CASES = ROOT / "tests" / "cases"
PATCH = ROOT / "tests" / "faults" / "ring_removed.patch"
CELL = "uwb_vcdl"
OUTSIDE = "lie outside a closed guard ring"
REACH = float(re.search(r"^CONTACT_REACH = ([0-9.]+)", RULE.read_text(), re.M).group(1))

# the ring's left strip, centred on x = -RING_SIDE, and a slot across it in the line's row, below
# the Metal1 stub from the control cell's VSS tie
STRIP = -vcdl.RING_SIDE
SLOT = db.Box(STRIP - mos.RAIL, 2000, STRIP + mos.RAIL // 2, 2400)


def check(gds, cell=CELL, rule=RULE, report=None):
    """Exit code and output of the rule on one file."""
    command = ["klayout", "-b", "-r", str(rule), "-rd", f"gds={gds}", "-rd", f"cell={cell}"]
    if report:
        command += ["-rd", f"report={report}"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def assert_fails(gds, says, cell=CELL):
    code, output = check(gds, cell)
    assert code != 0, output
    assert "guard ring: FAIL" in output and says in output, output
    assert "PASS" not in output


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return vcdl.write(DESIGN, tmp_path_factory.mktemp("ring"))[0]


def edited(clean, folder, edit):
    """A copy of the clean layout, changed by edit(layout, top cell), as folder/uwb_vcdl.gds."""
    layout = db.Layout()
    layout.read(str(clean))
    edit(layout, layout.cell(CELL))
    path = folder / "uwb_vcdl.gds"
    layout.write(str(path))
    return path


def cut(layout, cell, layers, box):
    """Remove box from the cell's own shapes on layers; each layer must lose some."""
    for layer in layers:
        shapes = cell.shapes(layout.layer(*layer))
        before = db.Region(shapes)
        after = before - db.Region(box)
        assert after.area() < before.area(), f"nothing of {layer} in {box}"
        shapes.clear()
        shapes.insert(after)


def count_gates(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(CELL)
    region = lambda layer: db.Region(top.begin_shapes_rec(layout.layer(*layer)))  # noqa: E731
    return (region(mos.ACTIV) & region(mos.GATPOLY)).count()


def transistor(cell, x0, y0, width=130, height=600):
    """A bare gate: Activ with GatPoly over its middle third."""
    mos.box(cell, mos.ACTIV, x0, y0, x0 + width, y0 + height)
    mos.box(cell, mos.GATPOLY, x0, y0 + height // 3, x0 + width, y0 + 2 * height // 3)


# clean layout and the cell's choice

def test_the_generated_line_passes(clean):
    code, output = check(clean)
    assert code == 0, output
    assert re.search(r"guard ring: PASS: all \d+ device gates of uwb_vcdl lie inside a closed guard ring", output)


def test_the_line_passes_as_an_instance_beside_devices_outside_it(clean, tmp_path):
    layout = db.Layout()
    layout.read(str(clean))
    top = layout.create_cell("uwb_tx")
    top.insert(db.CellInstArray(layout.cell(CELL).cell_index(), db.Trans(40000, 30000)))
    transistor(top, 0, 0)
    path = tmp_path / "uwb_tx.gds"
    layout.write(str(path))

    code, output = check(path)
    assert code == 0, output
    assert_fails(path, f"1 of {count_gates(clean) + 1} device gates of uwb_tx {OUTSIDE}", cell="uwb_tx")


# ring missing or broken

def test_the_line_without_its_ring_fails(tmp_path):
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(mos, "ring", lambda *args, **kwargs: None)
        gds, _ = vcdl.write(DESIGN, tmp_path)
    assert_fails(gds, f"{OUTSIDE}: no closed ring of Activ")


def test_a_slot_through_activ_and_metal1_fails(clean, tmp_path):
    gds = edited(clean, tmp_path, lambda layout, top: cut(layout, top, (mos.ACTIV, mos.METAL1), SLOT))
    assert_fails(gds, f"{OUTSIDE}: no closed ring of Activ")


def test_a_metal1_cut_fails_and_is_placed(clean, tmp_path):
    gds = edited(clean, tmp_path, lambda layout, top: cut(layout, top, (mos.METAL1,), SLOT))
    assert_fails(gds, f"{OUTSIDE}: the ring's Metal1 is cut near ({STRIP / 1000:.2f}, 2.20) um")


def test_missing_psd_fails_and_is_placed(clean, tmp_path):
    gds = edited(clean, tmp_path, lambda layout, top: cut(layout, top, (mos.PSD,), SLOT))
    assert_fails(gds, f"{OUTSIDE}: pSD is missing over part of the ring near ({STRIP / 1000:.2f}, 2.20) um")


def test_nwell_over_the_ring_fails(clean, tmp_path):
    gds = edited(clean, tmp_path, lambda layout, top: top.shapes(layout.layer(*mos.NWELL)).insert(SLOT))
    assert_fails(gds, f"{OUTSIDE}: NWell covers part of the ring")


def test_gatpoly_across_the_ring_fails(clean, tmp_path):
    bar = db.Box(SLOT.left, SLOT.bottom, SLOT.right, SLOT.bottom + mos.GAT_LENGTH)
    gds = edited(clean, tmp_path, lambda layout, top: top.shapes(layout.layer(*mos.GATPOLY)).insert(bar))
    gates = count_gates(clean) + 1
    assert_fails(gds, f"{gates} of {gates} device gates of uwb_vcdl {OUTSIDE}: the ring is closed, but these lie "
                      f"outside it near ({STRIP / 1000:.2f}, 2.06) um; GatPoly crosses the ring near")


def test_a_gate_within_the_ring_strip_fails(clean, tmp_path):
    # GatPoly that stops inside the strip's Activ opens a hole in the tie diffusion around its own gate
    island = db.Box(STRIP - 50, 2000, STRIP + 50, 2130)
    gds = edited(clean, tmp_path, lambda layout, top: top.shapes(layout.layer(*mos.GATPOLY)).insert(island))
    assert_fails(gds, f"1 of {count_gates(clean) + 1} device gates of uwb_vcdl {OUTSIDE}: the ring is closed, "
                      f"but these lie outside it near ({STRIP / 1000:.2f}, 2.06) um")


def strip_contacts(layout, top):
    """The contacts of the ring's left strip, bottom up."""
    shapes = top.shapes(layout.layer(*mos.CONT))
    found = [shape for shape in shapes.each() if shape.bbox().center().x == STRIP]
    return sorted(found, key=lambda shape: shape.bbox().bottom)


def without_contacts(count):
    """An edit that removes count neighbouring contacts from the middle of the left strip."""

    def edit(layout, top):
        contacts = strip_contacts(layout, top)
        start = len(contacts) // 2
        run = contacts[start - 1:start + count + 1]
        assert {b.bbox().bottom - a.bbox().bottom for a, b in zip(run, run[1:])} == {mos.TIE_PITCH}
        for shape in run[1:-1]:
            top.shapes(layout.layer(*mos.CONT)).erase(shape)

    return edit


# a run of missing contacts leaves (count + 1) * TIE_PITCH - CNT nm of strip without one, which is a
# gap once it is over twice the rule's reach
MOST_MISSING = int((2 * REACH * 1000 + mos.CNT) // mos.TIE_PITCH) - 1


def test_missing_contacts_up_to_the_reach_pass(clean, tmp_path):
    assert (MOST_MISSING + 1) * mos.TIE_PITCH - mos.CNT <= 2 * REACH * 1000
    gds = edited(clean, tmp_path, without_contacts(MOST_MISSING))
    code, output = check(gds)
    assert code == 0, output


def test_missing_contacts_past_the_reach_fail(clean, tmp_path):
    gds = edited(clean, tmp_path, without_contacts(MOST_MISSING + 1))
    assert_fails(gds, f"{OUTSIDE}: part of the ring has no contact within {REACH} um near ({STRIP / 1000:.2f}, ")


# devices outside

def test_a_gate_just_inside_the_ring_passes(clean, tmp_path):
    inner_edge = STRIP + mos.TIE_ACTIV // 2
    gds = edited(clean, tmp_path, lambda layout, top: transistor(top, inner_edge + mos.ACT_SPACE // 2, 2000))
    code, output = check(gds)
    assert code == 0, output


def test_a_gate_just_outside_the_ring_fails(clean, tmp_path):
    outer_edge = STRIP - mos.RAIL // 2
    gds = edited(clean, tmp_path, lambda layout, top: transistor(top, outer_edge - mos.ACT_SPACE - 130, 2000))
    assert_fails(gds, f"1 of {count_gates(clean) + 1} device gates of uwb_vcdl {OUTSIDE}")


def test_a_device_moved_out_of_the_ring_fails(clean, tmp_path):
    def move(layout, top):
        # the load's MDN island, an instance in the top cell, out past the right strip
        island = next(instance for instance in top.each_inst() if instance.cell.name == "uwb_load_MDN")
        island.transform(db.Trans(top.bbox().right + 2000 - island.bbox().left, 0))

    gds = edited(clean, tmp_path, move)
    assert_fails(gds, f"device gates of uwb_vcdl {OUTSIDE}")


# inputs that cannot be judged

def test_a_missing_gds_fails(tmp_path):
    assert_fails(tmp_path / "uwb_vcdl.gds", "no such file")


def test_a_gds_without_the_cell_fails(clean, tmp_path):
    layout = db.Layout()
    layout.read(str(clean))
    layout.cell(CELL).name = "uwb_line"
    path = tmp_path / "uwb_line.gds"
    layout.write(str(path))
    assert_fails(path, "cannot read cell uwb_vcdl")


def test_a_cell_without_devices_fails(clean, tmp_path):
    gds = edited(clean, tmp_path, lambda layout, top: layout.clear_layer(layout.layer(*mos.GATPOLY)))
    assert_fails(gds, "uwb_vcdl has no device")


def test_a_garbled_file_fails(tmp_path):
    path = tmp_path / "uwb_vcdl.gds"
    shutil.copy(CASES / "ring_garbled.txt", path)
    assert_fails(path, "cannot read cell uwb_vcdl")


def test_a_truncated_gds_fails(clean, tmp_path):
    path = tmp_path / "uwb_vcdl.gds"
    path.write_bytes(clean.read_bytes()[: clean.stat().st_size // 2])
    assert_fails(path, "cannot read cell uwb_vcdl")


def test_no_layout_given_fails():
    result = subprocess.run(["klayout", "-b", "-r", str(RULE)], capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "guard ring: FAIL: no layout given" in result.stdout


def test_an_error_inside_the_rule_exits_non_zero(clean, tmp_path):
    rule = tmp_path / "guard_ring.drc"
    rule.write_text(RULE.read_text().replace("gates = activ & poly", "gates = activ & gate_layer"))
    code, output = check(clean, rule=rule)
    assert code != 0, output
    assert "gate_layer" in output and "PASS" not in output


# report

def test_the_report_marks_the_gap_and_the_gates_outside(clean, tmp_path):
    gds = edited(clean, tmp_path, lambda layout, top: cut(layout, top, (mos.METAL1,), SLOT))
    report = tmp_path / "ring.lyrdb"
    code, output = check(gds, report=report)
    assert code != 0, output

    database = rdb.ReportDatabase("")
    database.load(str(report))
    items = {category.name(): category.num_items() for category in database.each_category()}
    assert items["outside"] == count_gates(clean)
    assert items["gap"] == 1


def test_an_unwritable_report_fails(clean, tmp_path):
    code, output = check(clean, report=tmp_path / "none" / "ring.lyrdb")
    assert code != 0, output
    assert "guard ring: FAIL: cannot write the report" in output


# make target and the planted fault

def make_ring(gds):
    return subprocess.run(["make", "--no-print-directory", "check-ring", f"RING_GDS={gds}"], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_make_check_ring_passes_on_the_clean_line(clean):
    result = make_ring(clean)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "guard ring: PASS" in result.stdout


def test_make_check_ring_fails_without_the_gds(tmp_path):
    result = make_ring(tmp_path / "uwb_tx.gds")
    assert result.returncode != 0
    assert f"check-ring: {tmp_path / 'uwb_tx.gds'} not found" in result.stderr


def test_make_check_ring_builds_nothing(tmp_path):
    result = subprocess.run(["make", "-n", "--no-print-directory", "check-ring", f"RING_GDS={tmp_path}/x.gds"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "klayout -b -r rules/guard_ring.drc" in result.stdout
    assert "pyrite_sizer" not in result.stdout and "pip" not in result.stdout


def test_the_ring_removed_fault_applies_to_the_generator(tmp_path):
    target = tmp_path / "pyrite_sizer" / "layout"
    target.mkdir(parents=True)
    shutil.copy(ROOT / "pyrite_sizer" / "layout" / "vcdl.py", target / "vcdl.py")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(PATCH)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    assert PATCH.read_text().splitlines()[0].startswith("Deliberate test bug")
