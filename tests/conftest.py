"""Simulations that several test files hold their figures against."""

from pathlib import Path

import pytest

from pyrite_sizer import bench, ngspice
from pyrite_sizer.kit import corner_lib

CELLS = Path("cells/uwb_vcdl.spice").resolve()
# the control cell's branches from its supply; a chain's first segment carries the chain's current
BRANCHES = {"shift": "xmlb1", "ref": "xmrefp", "copy": "xmcpy", "return": "xmpi1"}


def tt_header(folder):
    header = Path(folder) / "header.spice"
    header.write_text(f"* tt\n.lib {corner_lib()} mos_tt\n.temp 27\n")
    return header


@pytest.fixture(scope="session")
def tt_sweep(tmp_path_factory):
    """The one-shot runs of the bench vcdl on the schematic of the line at tt."""
    folder = tmp_path_factory.mktemp("vcdl")
    return bench.line_sweep({"SIGNOFF_VDD": "1.2", "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(tt_header(folder)),
                       "SIGNOFF_NETLIST": str(CELLS)})


def branch_deck(vdd, vctrl):
    lets = "\n".join(f"let {name} = abs(@n.xctl.{device}.nsg13_lv_pmos[ids]) * 1e6" for name, device in BRANCHES.items())
    saves = " ".join(f"@n.xctl.{device}.nsg13_lv_pmos[ids]" for device in BRANCHES.values())
    echoes = "\n".join(f'echo "RESULT {name} = $&{name}"' for name in BRANCHES)
    return f"""* control cell branches
.lib {corner_lib()} mos_tt
.include {CELLS}
VDD VDD 0 {vdd}
VCTRL VCTRL 0 {vctrl}
XCTL VCTRL VBN VBP VDD 0 uwb_ctrl
.control
set num_threads=1
save all {saves}
op
{lets}
{echoes}
.endc
.end
"""


@pytest.fixture(scope="session")
def tt_branches(tmp_path_factory):
    """Static currents in uA of the control cell's four supply branches at tt, from a direct .op, by VCTRL."""
    found = {}

    def currents(vctrl, vdd=1.2):
        if (vdd, vctrl) not in found:
            folder = tmp_path_factory.mktemp("branches")
            output = ngspice.run(branch_deck(vdd, vctrl), folder, "branches.sp")
            found[(vdd, vctrl)] = ngspice.results(output, list(BRANCHES))
        return found[(vdd, vctrl)]

    return currents
