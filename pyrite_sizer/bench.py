"""Command benches that signoff runs once for each corner and sample.

Each bench writes its own ngspice decks into $SIGNOFF_DIR, including $SIGNOFF_HEADER (models,
corner, temperature) and $SIGNOFF_NETLIST (the cells, extracted or schematic), and prints its
figures as `name = value`. A failed simulation or measurement exits non-zero.
"""
import os
import sys
from pathlib import Path

import numpy as np

from . import ngspice
from .netlist import DesignError, load_design

VCTRL_POINTS = 9
STOP_NS = 11.0
STEP_LIMIT_PS = 10


def sweep_points(vdd, count=VCTRL_POINTS):
    return np.linspace(0.2, vdd - 0.2, count)


def tap_loads(load, supply="vddl"):
    lines = []
    for k in range(9):
        lines.append(f"XLP{k} tl{k} S{k} {supply} {supply} sg13_lv_pmos w={load['wp']}u l={load['l']}u ng=1 m=1")
        lines.append(f"XLN{k} tl{k} S{k} 0 0 sg13_lv_nmos w={load['wn']}u l={load['l']}u ng=1 m=1")
        lines.append(f"CL{k} tl{k} 0 {load.get('cout_ff', 5)}f")
    return "\n".join(lines)


def vcdl_deck(header, netlist, vdd, design):
    """t_stage of both clock edges at the nine VCTRL points, and the static bias current."""
    taps = " ".join(f"S{k}" for k in range(9))
    points = sweep_points(vdd)
    half = vdd / 2
    measures = []
    for edge, word in (("fall", "FALL"), ("rise", "RISE")):
        for k in (0, 8):
            measures.append(f"meas tran t{edge}{k} WHEN v(S{k})={half:.4f} {word}=1")
    return f"""* delay line: stage delay against VCTRL
.include {header}
.include {netlist}

VDD VDD 0 {vdd}
VDDL vddl 0 {vdd}
VCTRL VCTRL 0 0.2
VCLK CLK 0 PULSE({vdd} 0 0.5n 1n 1n 5n 1u)
XDUT CLK VCTRL {taps} VDD 0 uwb_vcdl
{tap_loads(design['tap_load'])}

.control
set num_threads=1
set noaskquit
alter VCTRL dc = {points[-1]:.4f}
op
let bias = -i(VDD) * 1e6
echo "RESULT i_bias_ua = $&bias"
{sweep_blocks(points, measures)}
.endc
.end
"""


def sweep_blocks(points, measures):
    blocks = []
    for k, vc in enumerate(points, 1):
        blocks.append(f"alter VCTRL dc = {vc:.4f}")
        blocks.append(f"tran 2p {STOP_NS}n 0 {STEP_LIMIT_PS}p")
        blocks.extend(measures)
        blocks.append("let tsf = (tfall8 - tfall0) / 8 * 1e12")
        blocks.append("let tsr = (trise8 - trise0) / 8 * 1e12")
        blocks.append(f'echo "RESULT t_stage_fall_{k} = $&tsf"')
        blocks.append(f'echo "RESULT t_stage_rise_{k} = $&tsr"')
    return "\n".join(blocks)


def vcdl(env, design_path="designs/uwb_tx.toml"):
    vdd = float(env["SIGNOFF_VDD"])
    folder = Path(env["SIGNOFF_DIR"])
    design = load_design(design_path)
    deck = vcdl_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd, design)
    output = ngspice.run(deck, folder, "vcdl.sp")
    names = ["i_bias_ua"] + [f"t_stage_{e}_{k}" for e in ("fall", "rise") for k in range(1, VCTRL_POINTS + 1)]
    found = ngspice.results(output, names)
    return vcdl_figures(found)


def vcdl_figures(found):
    fall = [found[f"t_stage_fall_{k}"] for k in range(1, VCTRL_POINTS + 1)]
    rise = [found[f"t_stage_rise_{k}"] for k in range(1, VCTRL_POINTS + 1)]
    figures = {f"t_stage_{k}_ps": value for k, value in enumerate(fall, 1)}
    figures.update({f"t_stage_rise_{k}_ps": value for k, value in enumerate(rise, 1)})
    figures["t_stage_low_ps"] = fall[0]
    figures["t_stage_high_ps"] = fall[-1]
    figures["falling_steps"] = float(all(b < a for a, b in zip(fall, fall[1:])))
    figures["i_bias_ua"] = found["i_bias_ua"]
    return figures


BENCHES = {"vcdl": vcdl}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m pyrite_sizer.bench {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    missing = [k for k in ("SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(k)]
    if missing:
        print(f"bench {argv[0]}: environment lacks {', '.join(missing)}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]](os.environ)
    except (ngspice.SimulationError, DesignError, OSError, ValueError, KeyError) as failure:
        print(f"bench {argv[0]}: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
