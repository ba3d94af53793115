# Stage-delay model against ngspice

`pyrite model` predicts the delay line's stage delay for both clock edges, the control cell's bias current and the line's supply charge per clock period (the stages' switched charge and the bias current over the period), from the operating-point tables of `pyrite tables` (runs/tables.md). The control cell's DC point is found by bisection on its inner nodes one after the other: the follower's source ls, then VBP, then VBN. A chain of series segments counts as one device of the summed length, with its current scaled as 1/L past the tables' 10 um. A stage's edge is integrated in time over a chain of two stages, with every node moved by I dt / C at a 2 ps step, so t_stage is the charge integral of C dV / I taken along the waveform. Each device takes the tables of its own finger width. The drain and source junctions come from an area and perimeter fit of the tables' junction capacitance at the 1 um and 4 um widths, applied to the kit's schematic geometry or to the drawn geometry of an extracted netlist. The input's gate-drain capacitance counts twice on x, because the input swings fully while x moves half its swing.

## Against the extracted line

The table below was made by `python3 -m pyrite_sizer.cli model --against build/signoff/uwb_tx/spec/vcdl`, after `signoff run signoff/uwb_tx.toml` had run the bench vcdl on the extracted netlist of uwb_vcdl at the seven corners (the figures of runs/vcdl.md). It was first made from a clean clone of commit 9578292, and made again from the logs of `signoff run signoff/uwb_tx.toml` under `make test` after the model's charge integral was repaired, with the same result, because that repair leaves the stage delay as it was. For this comparison the model uses the tables swept with the kit's pre_layout = 0, as the extracted devices are, and takes from that run's own extracted netlist the wiring capacitance and the drawn junction area and perimeter of the stages' nets (the mean of stages 2 to 7). The entries are the model's error on the falling-edge t_stage in percent, at the nine VCTRL points from 0.2 V to VDD - 0.2 V.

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

tests/test_model.py runs the bench vcdl on the schematic at tt and holds the model (pre_layout = 1 tables, the kit's schematic junctions) against it. The model's figures below come from `python3 -m pyrite_sizer.cli model --corner tt_1v20_27` and the bench's from `signoff sim signoff/uwb_tx.toml vcdl --corner tt_1v20_27 --schematic`, both at the present sizing.

| edge | VCTRL | model (ps) | bench (ps) | error | test |
|---|---|---|---|---|---|
| falling | 0.2 V | 161.8 | 200.6 | -19.4 % | within 10 %, a listed miss |
| falling | 1.0 V | 61.3 | 62.6 | -2.2 % | within 5 %, passes |
| rising | 0.2 V | 154.4 | 196.6 | -21.5 % | within 10 %, a listed miss |
| rising | 1.0 V | 63.0 | 68.3 | -7.7 % | within 5 %, a listed miss |

With the matched control cell, the 0.3 um starvers and the decoupled bias, the model runs fast at the slow end on both edges. Its control cell gives VBP within 5 mV of DC sweeps of the cell, so the miss lies in the stage's edge; its cause is not traced yet.

The bench's own figures are held against a second simulation in tests/test_bench.py, which measures the fourth stage alone from S3 to S4 on both edges at 0.2 V and 1.0 V, within 3 %.

## Supply charge against ngspice

The charge per 1 us period is the bias charge plus the switched charge. The bias charge is the control cell's supply current times the period. tests/test_model.py takes it from the model and compares it with the sum of the four static branch currents (MLB, MREFP, MCPY and MPI) of a direct ngspice .op at tt, times 1 us, at VCTRL = 0.2 V and 1.0 V, within 2 %. Both pass. At 1.0 V the bench vcdl measures 15.51 uA on the schematic, which holds the four branches (15.15 uA in the .op) and the leakage of the line and its MOS capacitors; tests/test_bench.py holds the bench between the branch sum and 5 % over it.

The switched charge is eight times what the second stage of the model's chain draws from VDD on a falling and a rising edge. The integration runs until every node of both stages lies within 1 mV of its rail, because at slow edges most of the charge arrives after the output has crossed VDD / 2, and a stage that has not settled within 6 ns is an error. tests/test_model.py holds the figure against a second simulation, in which the eight stages have a supply of their own, the input buffer drives them and the control cell biases them at tt with the tap loads, and i(VDD) is integrated over one whole 1 us period by the bench's energy control lines. The limit is 10 %.

| VCTRL | model (pC) | ngspice (pC) | error | test |
|---|---|---|---|---|
| 0.2 V | 0.356 | 0.386 | -7.6 % | passes |
| 1.0 V | 0.339 | 0.373 | -9.2 % | passes |

The model's figures are from `python3 -m pyrite_sizer.cli model --corner tt_1v20_27` (the line "switched"), and ngspice's from the test's deck, both on the present sizing. Before the integration ran on to the settled nodes, it stopped when the output crossed VDD / 2, and the model gave 0.157 pC at 0.2 V on an earlier sizing. On the sizing before the matched control cell the model missed by 12.0 % at 1.0 V (0.288 against 0.327 pC); with the 6 um MP and the 0.3 um starvers it now lies within 10 % at both points.

## Evaluation speed

`taskset -c 7 python3 bench/model_speed.py` evaluates 10,000 candidates (the control cell and one falling edge each, with random starver widths and VCTRL at tt) on one core, once for the delay alone and once with the supply charge. The delay alone stops the integration when both outputs have crossed VDD / 2, and it measured 933 and 947 evaluations per second in two runs. With the supply charge the integration runs on until the nodes settle, and it measured 377 and 346 evaluations per second. The target is 10,000, so both are misses. Before the junction terms were added, the delay alone ran at 1,279 evaluations per second. The time loop runs until the slowest candidate has switched (or settled), and each step interpolates six devices, so a batch near VCTRL = 0.2 V costs most.
