"""Port directions and uses of the drawn cells, in the order of the schematic."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Port:
    name: str
    direction: str  # LEF DIRECTION: INPUT, OUTPUT or INOUT
    use: str = "SIGNAL"  # LEF USE: SIGNAL, POWER or GROUND


def _inputs(*names):
    return tuple(Port(name, "INPUT") for name in names)


def _outputs(*names):
    return tuple(Port(name, "OUTPUT") for name in names)


VSS = Port("VSS", "INOUT", "GROUND")
VDDL = Port("VDDL", "INOUT", "POWER")
VDD = Port("VDD", "INOUT", "POWER")

PORTS = {
    "uwb_tx": (*_inputs("CLK", "VCTRL"), *_outputs("OUTP", "OUTN", "VBN", "VBP"), VDDL, VDD, VSS),
    "uwb_vcdl": (*_inputs("CLK", "VCTRL"), *_outputs(*(f"S{k}" for k in range(9)), "VBN", "VBP"), VDDL, VSS),
}
