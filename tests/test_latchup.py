import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from pyrite_sizer import kit, latchup
from pyrite_sizer.layout import mos, tx

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "uwb_tx.toml"
CASES = ROOT / "tests" / "cases"
LIMIT = 20.0
TIE = 300  # tie height, nm


def drawn(folder, islands, ties=((0, 0, 10000, TIE),), nwell=(), extra=(), name="cell"):
    """A GDS of one cell: tie boxes under pSD, N+Activ island boxes and NWell boxes, in nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for x0, y0, x1, y1 in ties:
        mos.box(cell, mos.ACTIV, x0, y0, x1, y1)
        mos.box(cell, mos.PSD, x0 - 30, y0 - 30, x1 + 30, y1 + 30)
    for x0, y0, x1, y1 in islands:
        mos.box(cell, mos.ACTIV, x0, y0, x1, y1)
    for x0, y0, x1, y1 in nwell:
        mos.box(cell, mos.NWELL, x0, y0, x1, y1)
    for layer, (x0, y0, x1, y1) in extra:
        mos.box(cell, layer, x0, y0, x1, y1)
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def island_to(far_edge, x0=0, x1=10000, gap=330):
    """An island above the tie whose top edge lies far_edge nm from the tie's top edge."""
    return (x0, TIE + gap, x1, TIE + far_edge)


def test_the_limit_is_the_kits():
    assert latchup.kit_limit() == LIMIT


def test_a_kit_that_is_not_there_fails(tmp_path):
    with pytest.raises(latchup.LatchupError, match="no LU_b value"):
        latchup.kit_limit(tmp_path / "nokit")


def test_a_garbled_rule_file_fails(tmp_path):
    path = tmp_path / kit.NAME / latchup.RULES_JSON
    path.parent.mkdir(parents=True)
    path.write_text((CASES / "latchup_rules_garbled.json").read_text())
    with pytest.raises(latchup.LatchupError, match="no LU_b value"):
        latchup.kit_limit(tmp_path)


def test_a_rule_value_that_is_no_length_fails(tmp_path):
    path = tmp_path / kit.NAME / latchup.RULES_JSON
    path.parent.mkdir(parents=True)
    path.write_text('{"drc_rules": {"LU_b": "20"}}')
    with pytest.raises(latchup.LatchupError, match="not a length"):
        latchup.kit_limit(tmp_path)


def test_an_island_that_ends_at_the_limit_passes(tmp_path):
    result = latchup.check(drawn(tmp_path, [island_to(20000)]), limit_um=LIMIT)
    assert result.passed
    assert result.farthest_um == pytest.approx(20.0, abs=0.0005)


def test_an_island_just_past_the_limit_fails(tmp_path):
    result = latchup.check(drawn(tmp_path, [island_to(20001)]), limit_um=LIMIT)
    assert not result.passed
    assert len(result.far) == 1
    assert result.farthest_um == pytest.approx(20.001, abs=0.0005)
    assert result.far[0] == pytest.approx((5.0, 20.3005), abs=0.001)
    assert "1 part of N+Activ lies beyond 20 um" in result.line()


def test_the_far_part_of_a_long_finger_fails_though_its_near_part_is_close(tmp_path):
    # the kit's deck passes this shape, because its near end touches the grown tie
    result = latchup.check(drawn(tmp_path, [island_to(23000)]), limit_um=LIMIT)
    assert not result.passed
    assert result.farthest_um == pytest.approx(23.0, abs=0.0005)


def test_the_distance_off_the_axes_is_the_hand_calculated_one(tmp_path):
    # a 1 um tie square at the origin and an island whose far corner lies (15, 15) um from the tie's corner
    tie = (0, 0, 1000, 1000)
    island = (12000, 12000, 16000, 16000)
    result = latchup.check(drawn(tmp_path, [island], ties=[tie]), limit_um=LIMIT)
    assert result.farthest_um == pytest.approx(math.hypot(15, 15), abs=0.002)
    assert not result.passed


def test_the_farthest_of_two_islands_is_found_in_either_order(tmp_path):
    for name, ends in (("rising", (21000, 22000)), ("falling", (22000, 21000))):
        islands = [island_to(ends[0], 0, 4000), island_to(ends[1], 6000, 10000)]
        result = latchup.check(drawn(tmp_path, islands, name=name), limit_um=LIMIT)
        assert result.farthest_um == pytest.approx(22.0, abs=0.0005)
        assert len(result.far) == 2


def test_n_activ_inside_nwell_is_not_judged(tmp_path):
    far = (0, 30000, 10000, 31000)
    result = latchup.check(drawn(tmp_path, [island_to(10000), far], nwell=[(-500, 29500, 10500, 31500)]),
                           limit_um=LIMIT)
    assert result.passed
    assert result.shapes == 1


def test_activ_under_psd_is_a_tie(tmp_path):
    ties = [(0, 0, 10000, TIE), (0, 40000, 10000, 40000 + TIE)]
    result = latchup.check(drawn(tmp_path, [(0, 800, 10000, 39500)], ties=ties), limit_um=LIMIT)
    assert result.passed
    assert result.ties == 2


def test_no_tie_fails(tmp_path):
    result = latchup.check(drawn(tmp_path, [island_to(1000)], ties=()), limit_um=LIMIT)
    assert not result.passed
    assert "no substrate tie" in result.line()


def test_no_n_activ_fails(tmp_path):
    with pytest.raises(latchup.LatchupError, match="nothing to check"):
        latchup.check(drawn(tmp_path, []), limit_um=LIMIT)


def test_a_layer_the_check_does_not_derive_fails(tmp_path):
    gds = drawn(tmp_path, [island_to(1000)], extra=[((46, 21), (0, 0, 1000, 1000))])
    with pytest.raises(latchup.LatchupError, match="PWell:block"):
        latchup.check(gds, limit_um=LIMIT)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(latchup.LatchupError, match="no such file"):
        latchup.check(tmp_path / "uwb_tx.gds", limit_um=LIMIT)


def test_a_garbled_file_fails(tmp_path):
    gds = tmp_path / "uwb_tx.gds"
    gds.write_bytes((CASES / "latchup_garbled.txt").read_bytes())
    with pytest.raises(latchup.LatchupError, match="cannot read"):
        latchup.check(gds, limit_um=LIMIT)


def test_a_missing_cell_fails(tmp_path):
    with pytest.raises(latchup.LatchupError, match="no cell uwb_tx"):
        latchup.check(drawn(tmp_path, [island_to(1000)]), cell="uwb_tx", limit_um=LIMIT)


def test_the_command_fails_on_a_violation_and_on_a_missing_file(tmp_path):
    good = drawn(tmp_path, [island_to(1000)], name="good")
    bad = drawn(tmp_path, [island_to(25000)], name="bad")
    command = [sys.executable, "-m", "pyrite_sizer.latchup"]
    run = lambda *files: subprocess.run(command + [str(f) for f in files], capture_output=True, text=True,  # noqa: E731
                                        cwd=ROOT, timeout=120)
    passed = run(good)
    assert passed.returncode == 0, passed.stdout + passed.stderr
    assert "latch-up: PASS: good" in passed.stdout
    failed = run(good, bad)
    assert failed.returncode == 1
    assert "latch-up: FAIL: bad" in failed.stdout and "farthest 25.000 um" in failed.stdout
    missing = run(tmp_path / "none.gds")
    assert missing.returncode == 1
    assert "no such file" in missing.stdout


@pytest.fixture(scope="module")
def transmitter(tmp_path_factory):
    return tx.write(DESIGN, tmp_path_factory.mktemp("latchup"))[0]


def test_the_drawn_transmitter_meets_the_rule_on_every_part(transmitter):
    result = latchup.check(transmitter)
    assert result.passed, result.line()

    # the capacitor's 19 um fingers end 0.33 um from their row's tie at the far side
    assert result.farthest_um == pytest.approx(19.33, abs=0.002)


def test_the_drawn_line_meets_the_rule_on_every_part(transmitter):
    result = latchup.check(transmitter, cell="uwb_vcdl")
    assert result.passed, result.line()
