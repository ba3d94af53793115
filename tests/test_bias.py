"""The control cell's currents against a hand calculation from its mirror ratios."""

from pathlib import Path

import pytest

from pyrite_sizer import ngspice
from pyrite_sizer.kit import corner_lib
from pyrite_sizer.netlist import load_design

DESIGN = "designs/uwb_tx.toml"
PROBES = {
    "ref": "@n.xctl.xmrefp.nsg13_lv_pmos[ids]",
    "copy": "@n.xctl.xmcpy.nsg13_lv_pmos[ids]",
    "constant": "@n.xctl.xmc.nsg13_lv_pmos[ids]",
    "pmos_input": "@n.xctl.xmpi.nsg13_lv_pmos[ids]",
    "pstarver": "@n.xps.nsg13_lv_pmos[ids]",
    "nstarver": "@n.xns.nsg13_lv_nmos[ids]",
}


def bias_deck(vdd=1.2, vctrl=1.0):
    design = load_design(DESIGN)
    stage = design.cells["uwb_stage"]
    ps, ns = stage["MPS"], stage["MNS"]
    saves = " ".join(PROBES.values())
    prints = "\n".join(f'echo "RESULT {name} = $&v_{name}"' for name in PROBES)
    lets = "\n".join(f"let v_{name} = abs({probe}) * 1e6" for name, probe in PROBES.items())
    # each starver copy sits at its diode's drain voltage, so only the width ratio differs
    return f"""* control cell currents against the mirror ratios
.lib {corner_lib()} mos_tt
.include {Path("cells/uwb_vcdl.spice").resolve()}
VDD VDD 0 {vdd}
VCTRL VCTRL 0 {vctrl}
XCTL VCTRL VBN VBP VDD 0 uwb_ctrl
EP dp 0 VBP 0 1
EN dn 0 VBN 0 1
XPS dp VBP VDD VDD sg13_lv_pmos w={ps['w']}u l={ps['l']}u ng={ps['ng']} m=1
XNS dn VBN 0 0 sg13_lv_nmos w={ns['w']}u l={ns['l']}u ng={ns['ng']} m=1
.control
set num_threads=1
save all {saves}
op
{lets}
let v_total = -i(VDD) * 1e6
{prints}
echo "RESULT total = $&v_total"
.endc
.end
"""


@pytest.fixture(scope="module")
def currents(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias")
    output = ngspice.run(bias_deck(), folder, "bias.sp")
    return ngspice.results(output, list(PROBES) + ["total"])


def width(cell, device):
    return load_design(DESIGN).cells[cell][device]["w"]


NARROW_REFERENCE = (
    "the reference diodes have 0.15 um fingers against the starvers' 3 and 3.75 um, and the narrow-width "
    "effect leaves the starver at about 0.72 (PMOS) and 0.78 (NMOS) of the drawn ratio at tt"
)


@pytest.mark.xfail(strict=False, reason=NARROW_REFERENCE)
def test_pmos_starver_follows_mirror_ratio(currents):
    ratio = width("uwb_stage", "MPS") / width("uwb_ctrl", "MREFP")
    assert currents["pstarver"] == pytest.approx(ratio * currents["ref"], rel=0.05)


def test_copy_follows_mirror_ratio(currents):
    copy = width("uwb_ctrl", "MCPY") / width("uwb_ctrl", "MREFP")
    # the copy's drain sits at VBN, not at VBP, so a few percent of difference is expected
    assert currents["copy"] == pytest.approx(copy * currents["ref"], rel=0.05)


@pytest.mark.xfail(strict=False, reason=NARROW_REFERENCE)
def test_nmos_starver_follows_mirror_ratio(currents):
    ratio = width("uwb_stage", "MNS") / width("uwb_ctrl", "MREFN")
    assert currents["nstarver"] == pytest.approx(ratio * currents["copy"], rel=0.05)


def test_reference_branch_within_budget(currents):
    assert currents["ref"] <= 12.0


def test_supply_current_is_the_sum_of_the_branches(currents):
    # the extra starver copies of this deck draw from VDD too
    branches = currents["constant"] + currents["ref"] + currents["pmos_input"] + currents["copy"]
    assert currents["total"] == pytest.approx(branches + currents["pstarver"], rel=0.02)
