# Stage-delay model against ngspice

`pyrite model` predicts the delay line's stage delay for both clock edges, the control cell's bias current and the line's supply charge per clock period, from the operating-point tables of `pyrite tables` (runs/tables.md). The control cell's DC point is found by bisection on its three inner nodes. A stage's edge is integrated in time over a chain of two stages, with every node moved by I dt / C at a 2 ps step, so t_stage is the charge integral of C dV / I taken along the waveform. Each device takes the tables of its own finger width, which matters for the 0.15 um fingers of the control cell's mirrors.

## Against the extracted line

The table below was made by `python3 -m pyrite_sizer.cli model --against build/signoff/uwb_tx/spec/vcdl`, after `signoff run signoff/uwb_tx.toml` had run the bench vcdl on the extracted netlist of uwb_vcdl at the seven corners (the run of commit be4c847, whose t_stage figures are in runs/vcdl.md). The model takes the stages' wiring from that run's own extracted netlist (the mean of stages 2 to 7). The entries are the model's error on the falling-edge t_stage in percent, at the nine VCTRL points from 0.2 V to VDD - 0.2 V.

| corner | p1 | p2 | p3 | p4 | p5 | p6 | p7 | p8 | p9 | bias model (uA) | bias bench (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_1v20_27 | +20.9 | +21.3 | +21.7 | +21.9 | +21.9 | +21.4 | +20.2 | +18.6 | +17.5 | 14.94 | 14.93 |
| ss_1v10_m40 | +29.3 | +28.6 | +26.6 | +24.7 | +23.1 | +20.9 | +18.3 | +15.8 | +14.2 | 11.15 | 11.14 |
| ss_1v10_80 | +19.9 | +20.7 | +21.6 | +21.8 | +21.5 | +20.6 | +19.3 | +17.9 | +16.7 | 7.78 | 7.78 |
| ff_1v30_m40 | +30.9 | +25.4 | +22.9 | +22.3 | +22.3 | +21.7 | +20.6 | +18.6 | +17.1 | 28.48 | 28.45 |
| ff_1v30_80 | +14.4 | +13.9 | +15.3 | +16.8 | +18.0 | +18.5 | +18.6 | +17.9 | +17.2 | 18.57 | 18.70 |
| sf_1v20_27 | +27.6 | +25.8 | +24.3 | +23.6 | +23.3 | +22.9 | +22.0 | +20.8 | +19.2 | 14.33 | 14.33 |
| fs_1v20_27 | +16.3 | +18.5 | +19.9 | +20.6 | +20.5 | +19.7 | +18.3 | +17.0 | +16.0 | 15.26 | 15.25 |

Largest error: +30.9 % at ff_1v30_m40, VCTRL = 0.200 V. 63 of 63 points lie over 10 %.

The bias current is predicted within 0.7 % at every corner. The stage delay is not: every one of the 63 points misses the 10 % that we allow, and each is listed here as a miss. The reason is the drain and source junctions. The model takes each device's capacitances from the tables, whose single-finger devices carry the junction area that the kit's model computes for a schematic device. The drawn stage contacts its drains in two rows only and cuts the unused diffusion back to the minimum extension, so its junctions are smaller, and the extracted line runs faster than its own schematic. At tt the schematic (`signoff sim signoff/uwb_tx.toml vcdl --corner tt_1v20_27 --schematic`) gives 269.8 ps at 0.2 V and 68.6 ps at 1.0 V, against 208.7 ps and 61.5 ps extracted. Without wiring, as for the schematic, the model gives 232.3 ps and 66.7 ps (`python3 -m pyrite_sizer.cli model --corner tt_1v20_27`), 13.9 % fast and 2.8 % fast. The next step is to take each device's drawn junction area and perimeter from the extracted netlist instead of the tables' default.

An earlier version of the model, with the same junctions and without the input's gate-drain coupling on x, was within 5 % of the previous layout at most points but 36 % fast against the schematic, so its agreement was an accident of two missing terms, and we dropped it.

## Against the schematic, in the tests

tests/test_model.py holds the model against a schematic run of the bench at tt at VCTRL = VDD - 0.2 V, within 5 % for both edges, and this passes. The same comparison at VCTRL = 0.2 V within 10 % fails (the model is 13.9 % fast there) and stays in the file as a listed miss. At low current the charge that np and nn share with x when the switch turns on is a large part of the edge, and the model takes those nodes' capacitance at one bias.

## Bias charge against a hand calculation

The bias charge per 1 us period is the sum of the control cell's static branch currents (MC, MREFP, MCPY and MPI) times 1 us. tests/test_model.py compares the model's figure with that sum, taken from the branch currents of a direct ngspice .op at tt, at VCTRL = 0.2 V and 1.0 V, within 2 %, and both pass. At tt and VCTRL = 1.0 V the model gives 14.94 uA, so 14.9 pC per period, and the bench vcdl measures 14.93 uA on the extracted line.

## Evaluation speed

`taskset -c 5 python3 bench/model_speed.py` evaluates 10,000 candidates (the control cell and one falling edge each, with random starver widths and VCTRL at tt) on one core. It measured 1,279 evaluations per second, against a target of 10,000. This is a miss. The time loop runs until the slowest candidate has switched, and each step interpolates six devices, so a batch near VCTRL = 0.2 V costs most. Earlier runs of the same script gave 1,050 and 1,109 per second.
