# Stage-delay model against ngspice

`pyrite model` predicts the delay line's stage delay for both clock edges, the control cell's bias current and the line's supply charge per clock period, from the operating-point tables of `pyrite tables` (runs/tables.md). The control cell's DC point is found by bisection on its three inner nodes. A stage's edge is integrated in time over a chain of two stages, with every node moved by I dt / C at a 2 ps step, so t_stage is the charge integral of C dV / I taken along the waveform. Each device takes the tables of its own finger width, which matters for the 0.15 um fingers of the control cell's mirrors. The drain and source junctions come from an area and perimeter fit of the tables' junction capacitance at the 1 um and 4 um widths, applied to the kit's schematic geometry or to the drawn geometry of an extracted netlist. The input's gate-drain capacitance counts twice on x, because the input swings fully while x moves half its swing.

## Against the extracted line

The table below was made by `python3 -m pyrite_sizer.cli model --against build/signoff/uwb_tx/spec/vcdl`, after `signoff run signoff/uwb_tx.toml` had run the bench vcdl on the extracted netlist of uwb_vcdl at the seven corners (the figures of runs/vcdl.md, from a clean clone of commit 9578292). For this comparison the model uses the tables swept with the kit's pre_layout = 0, as the extracted devices are, and takes from that run's own extracted netlist the wiring capacitance and the drawn junction area and perimeter of the stages' nets (the mean of stages 2 to 7). The entries are the model's error on the falling-edge t_stage in percent, at the nine VCTRL points from 0.2 V to VDD - 0.2 V.

| corner | p1 | p2 | p3 | p4 | p5 | p6 | p7 | p8 | p9 | bias model (uA) | bias bench (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_1v20_27 | -0.5 | -3.2 | -5.6 | -7.2 | -8.7 | -10.1 | -11.8 | -13.3 | -14.5 | 15.52 | 15.50 |
| ss_1v10_m40 | +1.2 | -1.1 | -2.9 | -5.5 | -7.9 | -10.5 | -13.0 | -15.1 | -16.5 | 11.61 | 11.59 |
| ss_1v10_80 | -3.1 | -4.8 | -6.2 | -7.7 | -9.1 | -10.6 | -12.2 | -13.7 | -14.8 | 8.10 | 8.09 |
| ff_1v30_m40 | +10.2 | +2.7 | -3.0 | -6.2 | -8.1 | -9.7 | -11.5 | -13.3 | -15.0 | 29.51 | 29.45 |
| ff_1v30_80 | -2.5 | -6.4 | -8.7 | -10.0 | -10.7 | -11.5 | -12.3 | -13.5 | -14.4 | 19.29 | 19.40 |
| sf_1v20_27 | +5.6 | +1.7 | -2.3 | -5.0 | -6.9 | -8.4 | -10.0 | -11.6 | -13.2 | 14.96 | 14.94 |
| fs_1v20_27 | -4.4 | -6.1 | -7.6 | -8.8 | -10.2 | -11.7 | -13.4 | -14.6 | -15.5 | 15.79 | 15.76 |

Largest error: -16.5 % at ss_1v10_m40, VCTRL = 0.900 V. 28 of 63 points lie over 10 %.

The bias current is predicted within 0.6 % at every corner. The stage delay is within 10 % at 35 of the 63 points. Each of the other 28 is a miss, and all of them follow one pattern: the model runs fast at the upper end of the range, by 13 to 16.5 % at VDD - 0.2 V at every corner, and at ff_1v30_m40 it runs 10.2 % slow at 0.2 V. The extraction (parasitics rc) carries the resistance of the gate poly and of the wiring, which the model leaves out, and the fast edges at the top of the range feel it most. The charge that np and nn share with x when the switch turns on is taken at one bias, which bears on the slow end.

Two earlier versions are worth recording. With the tables swept at the kit's pre_layout = 1 default, whose wider gate overlaps stand for a schematic device's layout, the model ran 14 to 31 % slow against the extracted line, because it counted that allowance on top of the extracted wiring. Before the input's gate-drain term was added, the model agreed within 5 % at many points of the previous layout, but it was 36 % fast against the schematic, so that agreement came from two missing terms, and we dropped it.

## Against the schematic, in the tests

tests/test_model.py runs the bench vcdl on the schematic at tt and holds the model (pre_layout = 1 tables, the kit's schematic junctions) against it. At VCTRL = 0.2 V the model is within 10 % (291.1 ps against 269.8 ps, measured with the control cell's floor devices at 10 um, before they went to 7 um). At VCTRL = VDD - 0.2 V a 5 % case failed, with the model at 64.9 ps against 68.6 ps (5.3 % fast), and stays in the file as a listed miss.

## Bias charge against a hand calculation

The bias charge per 1 us period is the sum of the control cell's static branch currents (MC, MREFP, MCPY and MPI) times 1 us. tests/test_model.py compares the model's figure with that sum, taken from the branch currents of a direct ngspice .op at tt, at VCTRL = 0.2 V and 1.0 V, within 2 %, and both pass. At tt and VCTRL = 1.0 V the model gives 15.52 uA, so 15.5 pC per period, and the bench vcdl measures 15.50 uA on the extracted line.

## Evaluation speed

`taskset -c 5 python3 bench/model_speed.py` evaluates 10,000 candidates (the control cell and one falling edge each, with random starver widths and VCTRL at tt) on one core. With the junction terms it measured 1,084 and 1,028 evaluations per second in two runs (1,279 before they were added), against a target of 10,000. This is a miss. The time loop runs until the slowest candidate has switched, and each step interpolates six devices, so a batch near VCTRL = 0.2 V costs most.
