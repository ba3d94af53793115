# Stage-delay model against ngspice

`pyrite model` predicts the delay line's stage delay for both clock edges, the control cell's bias current and the line's supply charge per clock period (the stages' switched charge and the bias current over the period), from the operating-point tables of `pyrite tables` (runs/tables.md). The control cell's DC point is found by bisection on its inner nodes one after the other: the follower's source ls, then VBP, then VBN. A chain of series segments counts as one device of the summed length, with its current scaled as 1/L past the tables' 10 um. A stage's edge is integrated in time over a chain of two stages, with every node moved by I dt / C at a 2 ps step, so t_stage is the charge integral of C dV / I taken along the waveform. Each device takes the tables of its own finger width. The drain and source junctions come from an area and perimeter fit of the tables' junction capacitance at the 1 um and 4 um widths, applied to the kit's schematic geometry or to the drawn geometry of an extracted netlist. The input's gate-drain capacitance counts twice on x, because the input swings fully while x moves half its swing.

## Against the extracted line

The table below was made by `python3 -m pyrite_sizer.cli model --against build/signoff/uwb_tx/spec/vcdl`, in a clean clone whose `.ci/run` (`make test`, on 2 cores) had run `signoff run signoff/uwb_tx.toml`, after `python3 -m pyrite_sizer.cli tables --pre-layout 0 --jobs 8` there. For this comparison the model uses the tables swept with the kit's pre_layout = 0, as the extracted devices are, and takes from that run's own extracted netlist the wiring capacitance and the drawn junction area and perimeter of the stages' nets (the mean of stages 2 to 7). The bench vcdl now runs the line one-shot at the two ends of the range only (doc/design_review.rst, CI time), so each corner has two points. The entries are the model's error on the falling-edge t_stage in percent.

| corner | 0.2 V | VDD - 0.2 V | bias model (uA) | bias bench (uA) |
|---|---|---|---|---|
| tt_1v20_27 | -22.3 | -13.2 | 15.38 | 15.50 |
| ss_1v10_m40 | -14.0 | -16.3 | 14.04 | 13.84 |
| ss_1v10_80 | -21.0 | -12.8 | 8.73 | 8.59 |
| ff_1v30_m40 | -23.1 | -15.0 | 28.24 | 29.43 |
| ff_1v30_80 | -37.0 | -12.8 | 16.92 | 19.83 |
| sf_1v20_27 | -28.0 | -12.9 | 15.04 | 14.98 |
| fs_1v20_27 | -18.9 | -13.6 | 15.62 | 16.08 |

Largest error: -37.0 % at ff_1v30_80, VCTRL = 0.2 V. All 14 points lie over 10 %, and the model is fast at every one. On the line before the matched control cell it was within 10 % at 35 of 63 points and missed by 16.5 % at most. The fast slow end matches the schematic comparison below; its cause is not traced yet. The bias current at VDD - 0.2 V now misses by up to 15 % at ff_1v30_80, where the bench's supply current also carries the leakage of the line and its MOS capacitors at 80 C, which the model's control cell leaves out.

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

`taskset -c 7 python3 bench/model_speed.py` evaluates 10,000 candidates (the control cell and one falling edge each, with random starver widths and VCTRL at tt) on one core, once for the delay alone and once with the supply charge. With the 0.3 um starvers the widths are drawn from 24 to 48 um (PMOS) and 20 to 40 um (NMOS) around the design's 36 and 30 um, since at 12 um a candidate at VCTRL = 0.2 V did not switch within the model's 1.5 ns and the bench stopped. Run in a clean clone after its `make test`, the delay alone measured 1,459 and 1,227 evaluations per second in two runs, and with the supply charge, where the integration runs on until the nodes settle, 371 and 363. The target is 10,000, so both are misses. The time loop runs until the slowest candidate has switched (or settled), and each step interpolates six devices, so a batch near VCTRL = 0.2 V costs most.
