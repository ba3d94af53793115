"""Elmore delay and tap skew on small hand-written netlists."""
from pathlib import Path

import pytest

from pyrite_sizer import kit, skew
from pyrite_sizer.skew import SkewError

CASES = Path(__file__).parent / "cases"
LADDER = CASES / "skew_ladder.spice"
TAPS = CASES / "skew_taps.spice"
SWAPPED = CASES / "skew_taps_swapped.spice"

# skew_ladder.spice, driven at a__src (its 1 pF is held there and does not count):
#   a__src -100- a__n1 -200- a__n2 -300- a__n3, and a__n1 -50- a__b1
#   C(n1) = 0.5 fF + 500 aF coupling to net c, C(n2) = 2 fF coupling to net b, C(n3) = 3 fF, C(b1) = 4 fF
#   n1: 100 * 10f                            = 1.0 ps
#   n2: 100 * 10f + 200 * 5f                 = 2.0 ps
#   n3: 100 * 10f + 200 * 5f + 300 * 3f      = 2.9 ps
#   b1: 100 * 10f + 50 * 4f                  = 1.2 ps
LADDER_DELAYS = {"a__n1": 1.0e-12, "a__n2": 2.0e-12, "a__n3": 2.9e-12, "a__b1": 1.2e-12}

# skew_taps.spice; each tap's buffer drains (two nodes, 100 ohm each to m) are shorted, 50 ohm to m.
# Every tap carries 6 fF past its drains: m 1 fF plus 1 fF coupling to the other tap, the stage
# input 1 fF, and the two gates 3 fF.
#   tap 0: gp 50 * 6f + 200 * 2f = 0.70 ps, gn 50 * 6f + 300 * 1f = 0.60 ps, so 0.70 ps
#   tap 1: gp 50 * 6f + 100 * 1f = 0.40 ps, gn 50 * 6f + 400 * 2f = 1.10 ps, so 1.10 ps
# skew_taps_swapped.spice exchanges the two taps' gate wiring.
TAP_A = {kit.PMOS: 0.70, kit.NMOS: 0.60}
TAP_B = {kit.PMOS: 0.40, kit.NMOS: 1.10}


def ladder():
    return skew.read_netlist(LADDER)


# Elmore delay

def test_ladder_delays():
    found = skew.elmore_delays(ladder(), "a", ["a__src"], list(LADDER_DELAYS))
    for node, delay in LADDER_DELAYS.items():
        assert found[node] == pytest.approx(delay, rel=1e-9, abs=0)


@pytest.mark.parametrize("sinks", [["a__n3", "a__b1"], ["a__b1", "a__n3"]])
def test_two_sinks_either_order(sinks):
    found = skew.elmore_delays(ladder(), "a", ["a__src"], sinks)
    assert found == {node: pytest.approx(LADDER_DELAYS[node], rel=1e-9, abs=0) for node in sinks}


def test_coupling_counts_as_grounded(tmp_path):
    grounded = tmp_path / "grounded.spice"
    grounded.write_text(LADDER.read_text().replace("C2 b__n0 a__n2 2e-15", "C2 a__n2 VSS 2e-15"))
    found = skew.elmore_delays(skew.read_netlist(grounded), "a", ["a__src"], ["a__n3"])
    assert found["a__n3"] == pytest.approx(2.9e-12, rel=1e-9, abs=0)


def test_names_case_blind():
    found = skew.elmore_delays(ladder(), "A", ["A__SRC"], ["A__N3"])
    assert found["a__n3"] == pytest.approx(2.9e-12, rel=1e-9, abs=0)


# tap skew

@pytest.mark.parametrize("path, first, second", [(TAPS, TAP_A, TAP_B), (SWAPPED, TAP_B, TAP_A)])
def test_tap_skew_either_order(path, first, second):
    result = skew.tap_skew(path, taps=(0, 1))
    for k, gates in enumerate((first, second)):
        for model, delay in gates.items():
            assert result.gates_ps[k][model] == pytest.approx(delay, rel=1e-9)
        assert result.delays_ps[k] == pytest.approx(max(gates.values()), rel=1e-9)
    assert result.skew_ps == pytest.approx(1.10 - 0.70, rel=1e-9)


def test_tap_terminals():
    sources, sinks = skew.tap_terminals(skew.read_netlist(TAPS), 1)
    assert sources == {"s1__p", "s1__n"}
    assert sinks == {kit.PMOS: ["s1__gp"], kit.NMOS: ["s1__gn"]}


def test_command(monkeypatch, capsys):
    monkeypatch.setattr(skew, "TAPS", (0, 1))
    assert skew.main([str(TAPS)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3
    assert lines[1].startswith("tap 1:") and lines[1].endswith("delay 1.1000 ps")
    assert lines[2] == "tap_skew_ps = 0.4000"


# failures

def test_missing_file(tmp_path, capsys):
    with pytest.raises(SkewError, match="cannot read"):
        skew.tap_skew(tmp_path / "nothing.spice")
    assert skew.main([str(tmp_path / "nothing.spice")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_garbled_line():
    with pytest.raises(SkewError, match=r"skew_garbled.spice:4: garbled R line"):
        skew.read_netlist(CASES / "skew_garbled.spice")


@pytest.mark.parametrize("old, new, message", [
    ("R2 a__n1 a__n2 200", "R2 a__n1 a__n2 2o0", "not a value"),
    ("R2 a__n1 a__n2 200", "R2 a__n1 a__n2 200 300", "garbled R line"),
    ("C3 a__n3 VSS 0.003p", "C3 a__n3 VSS 3fF", "not a value"),
    ("C3 a__n3 VSS 0.003p", "C3 a__n3 VSS nan", "not a value"),
    ("C3 a__n3 VSS 0.003p", "C3 a__n3 VSS 1e999", "not finite"),
    ("R3 a__n2 a__n3 300", "R3 a__n2 a__n3 -300", "negative"),
    ("C4 a__b1 VSS 4f", "C4 a__b1 VSS -4f", "negative"),
    ("R4 a__n1 a__b1 50", "R4 a__n1 a__b1 0", "zero resistance"),
    ("X0 a__src IN VSS VSS sg13_lv_nmos", "X0 a__src IN VSS VSS nokit_nmos", "not a MOS device"),
    ("R4 a__n1 a__b1 50", "+ R4 a__n1 a__b1 50", "unparsed line"),
])
def test_bad_values(tmp_path, old, new, message):
    bad = tmp_path / "bad.spice"
    text = LADDER.read_text()
    assert old in text
    bad.write_text(text.replace(old, new))
    with pytest.raises(SkewError, match=message):
        skew.read_netlist(bad)


def test_floating_sink():
    netlist = skew.read_netlist(CASES / "skew_floating.spice")
    with pytest.raises(SkewError, match="sink a__n3 of net a is not connected"):
        skew.elmore_delays(netlist, "a", ["a__src"], ["a__n3"])


def test_floating_piece():
    netlist = skew.read_netlist(CASES / "skew_floating.spice")
    with pytest.raises(SkewError, match="piece not connected.*a__n2, a__n3"):
        skew.elmore_delays(netlist, "a", ["a__src"], ["a__n1"])


def test_no_resistors():
    with pytest.raises(SkewError, match="net b has no resistors"):
        skew.elmore_delays(ladder(), "b", ["b__n0"], ["b__n0"])


@pytest.mark.parametrize("sources, sinks, message", [
    ([], ["a__n3"], "no source terminals"),
    (["a__src"], [], "no sink terminals"),
    (["a__src"], ["b__n0"], "b__n0 is not on net a"),
])
def test_missing_terminals(sources, sinks, message):
    with pytest.raises(SkewError, match=message):
        skew.elmore_delays(ladder(), "a", sources, sinks)


def test_no_source():
    with pytest.raises(SkewError, match=f"tap 1: no {kit.PMOS} source terminal on s1"):
        skew.tap_skew(CASES / "skew_no_source.spice", taps=(0, 1))


def test_taps_missing_past_one():
    with pytest.raises(SkewError, match="tap 2: no"):
        skew.tap_skew(TAPS)
