# The model against ngspice

`pyrite model` predicts the delay line's stage delay for both clock edges, the control cell's bias current and the line's supply charge per clock period (the stages' switched charge and the bias current over the period), from the operating-point tables of `pyrite tables` (runs/tables.md). The control cell's DC point is found by bisection on its inner nodes one after the other: the follower's source ls, then VBP, then VBN. A chain of series segments counts as one device of the summed length, with its current scaled as 1/L past the tables' 10 um. A stage's edge is integrated in time over a chain of two stages at a 2 ps step. At every step each device's current and capacitances come from the tables at its present bias, and the node moves follow from the charges through the chain's capacitance matrix. The gate-drain capacitances of the inverter and of the buffer, and the inverter's gate-source capacitances, couple the nodes they join, so the buffer works as a Miller integrator at the slow end, as it does in ngspice. Each device takes the tables of its own finger width, less the gate fringe that the kit's model card gives a one-finger device and divides among the fingers of a wider one. The drain and source junctions come from an area and perimeter fit of the tables' junction capacitance at the 1 um and 4 um widths, at each node's own reverse bias, applied to the kit's schematic geometry or to the drawn geometry of an extracted netlist. VBP and VBN move while the edge runs, as each starver's gate-drain capacitance pulls its bias line with np or nn against the line's decoupling and gate capacitance, and a stage sees on average the pull of 3.5 stages before it.

## Against the extracted line, in the bench's two-point runs

The table below was made by `python3 -m pyrite_sizer.cli model --against build/signoff/uwb_tx/spec/vcdl`, in a clean clone of commit 4a8aec5 whose `.ci/run` (on 8 cores) had run `signoff run signoff/uwb_tx.toml`, after `python3 -m pyrite_sizer.cli tables --pre-layout 0 --jobs 4` there. For this comparison the model uses the tables swept with the kit's pre_layout = 0, as the extracted devices are, and takes from that run's own extracted netlist the wiring capacitance and the drawn junction area and perimeter of the stages' nets (the mean of stages 2 to 7). The bench vcdl runs the line one-shot at the two ends of the range only (doc/design_review.rst, CI time), so each corner has two points. The entries are the model's error on the falling-edge t_stage in percent.

| corner | 0.2 V | VDD - 0.2 V | bias model (uA) | bias bench (uA) |
|---|---|---|---|---|
| tt_1v20_27 | +1.5 | -5.1 | 15.38 | 15.50 |
| ss_1v10_m40 | +0.4 | -3.8 | 14.04 | 13.84 |
| ss_1v10_80 | +0.7 | -3.3 | 8.73 | 8.59 |
| ff_1v30_m40 | +3.6 | -7.6 | 28.24 | 29.43 |
| ff_1v30_80 | +4.0 | -6.8 | 16.92 | 19.83 |
| sf_1v20_27 | -1.9 | -4.7 | 15.04 | 14.98 |
| fs_1v20_27 | +0.7 | -5.6 | 15.62 | 16.08 |

Largest error: -7.6 % at ff_1v30_m40, VCTRL = 1.1 V. All 14 points lie within 10 %, 8 of them within 5 %. Before the model took its capacitances at each device's bias, the same comparison missed by 12.8 to 37.0 % at every point. The bias current at VDD - 0.2 V misses by up to 15 % at ff_1v30_80, where the bench's supply current also carries the leakage of the line and its MOS capacitors at 80 C, which the model's control cell leaves out.

## Against the extracted line, at nine points

We extracted the line with `make layout` and `signoff extract signoff/uwb_tx.toml uwb_vcdl`, and ran `python3 perf/model_line.py --runs <folder> --jobs 6 --netlist build/extracted/uwb_vcdl.spice` on that netlist (at commit 95d3252, where the bench's decks of the extracted line run on KLU). The model then takes the extracted tables (pre_layout = 0), the mean wiring and drawn junctions of stages 2 to 7, and the wiring that couples x to the stage's input and output and np and nn to its input, as couplings in its chain. The extracted netlist has each finger as a device of its own, which keeps its whole gate fringe, so the model takes no fringe off there. The entries are the model's error in percent.

| corner | edge | p1 | p2 | p3 | p4 | p5 | p6 | p7 | p8 | p9 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_1v20_27 | falling | +1.6 | -1.3 | -1.8 | -2.2 | -2.6 | -3.4 | -4.0 | -4.5 | -5.0 |
| tt_1v20_27 | rising | -1.5 | -3.6 | -3.9 | -4.3 | -5.8 | -6.6 | -6.9 | -7.1 | -7.3 |
| ss_1v10_m40 | falling | +0.5 | +1.0 | +0.6 | -0.3 | -1.0 | -2.0 | -2.8 | -3.4 | -3.7 |
| ss_1v10_m40 | rising | -3.1 | -1.5 | -1.2 | -2.3 | -3.8 | -4.9 | -5.3 | -5.5 | -5.6 |
| ss_1v10_80 | falling | +0.8 | -0.8 | -1.5 | -1.7 | -2.0 | -2.2 | -2.6 | -2.9 | -3.2 |
| ss_1v10_80 | rising | -2.8 | -3.6 | -3.6 | -3.4 | -4.1 | -4.6 | -4.9 | -5.1 | -5.1 |
| ff_1v30_m40 | falling | +3.6 | -1.1 | -2.6 | -3.1 | -4.0 | -5.3 | -6.4 | -7.2 | -7.6 |
| ff_1v30_m40 | rising | -0.8 | -3.7 | -4.3 | -6.5 | -8.3 | -9.1 | -9.5 | -9.7 | -9.8 |
| ff_1v30_80 | falling | +4.2 | -2.5 | -3.4 | -4.3 | -4.6 | -5.1 | -5.8 | -6.1 | -6.6 |
| ff_1v30_80 | rising | -0.4 | -5.3 | -5.5 | -6.4 | -7.3 | -7.9 | -8.3 | -8.4 | -8.6 |
| sf_1v20_27 | falling | -1.8 | -1.8 | -2.8 | -2.4 | -2.6 | -2.9 | -3.5 | -4.0 | -4.6 |
| sf_1v20_27 | rising | -1.6 | -3.5 | -4.5 | -4.5 | -5.6 | -6.5 | -6.9 | -7.1 | -7.3 |
| fs_1v20_27 | falling | +0.9 | -0.7 | -2.1 | -2.4 | -3.3 | -4.0 | -4.7 | -5.2 | -5.4 |
| fs_1v20_27 | rising | -2.3 | -3.2 | -3.3 | -4.6 | -5.9 | -6.5 | -6.8 | -7.0 | -7.1 |

The largest error is -7.6 % on the falling edge (ff_1v30_m40 at VDD - 0.2 V) and -9.8 % on the rising edge (ff_1v30_m40, VDD - 0.2 V). The bench vcdl's own two points are p1 and p9, so its ends at every corner lie within 7.6 % (falling) and 9.8 % (rising). Without the couplings the falling edge missed by up to -9.5 %. The model runs fast towards the top of the range on the extracted line, where it lies within 3 % on the schematic. One stage of the model, driven by ngspice's own S3, VBP and VBN and loaded by ngspice's own stage 5, gave 54 ps against ngspice's 57 ps at tt and VCTRL = 1.0 V, so the stage itself misses there. We have not traced the cause.

## Against the extracted transmitter's sweep ends

The sweep bench's own model (the line on the extracted tables with the extraction's wiring, the bridge and the tap drivers on the schematic tables) against its ngspice runs on the extracted transmitter, at the ends of VCTRL, from a clean clone's CI run of commit 98b5e90 (`.ci/run` under `taskset -c 0,1`, the sweep's command.log at each corner):

| corner | fc at 0.2 V, ngspice / model (GHz) | error | fc at VDD - 0.2 V, ngspice / model (GHz) | error |
|---|---|---|---|---|
| tt_1v20_27 | 3.083 / 2.974 | -3.5 % | 6.883 / 8.165 | +18.6 % |
| ss_1v10_m40 | 2.103 / 2.069 | -1.6 % | 5.314 / 5.546 | +4.4 % |
| ss_1v10_80 | 1.973 / 1.943 | -1.5 % | 4.678 / 5.307 | +13.4 % |
| ff_1v30_m40 | 4.363 / 4.150 | -4.9 % | 9.676 / 11.958 | +23.6 % |
| ff_1v30_80 | 3.559 / 3.349 | -5.9 % | 9.057 / 11.044 | +21.9 % |
| sf_1v20_27 | 2.394 / 2.379 | -0.6 % | 6.719 / 7.945 | +18.2 % |
| fs_1v20_27 | 3.715 / 3.605 | -2.9 % | 7.581 / 8.323 | +9.8 % |

At 0.2 V the model lies within 5.9 %, where the line's error (within 4.2 % at p1 above) carries through. At the top of the range it runs 4 to 24 % fast, which the row fc_prediction reads. The line's t_stage there lies within 7.6 % (p9 above), so most of the error lies in the bridge's pulse. Its windows there last the line's t_stage (40 to 91 ps at p9 above), close to the drivers' edges (54 to 73 ps from 10 to 90 %, scaled to the whole swing, in scratch schematic runs at tt of the committed design and two candidates), which the model's pulse does not follow (see the study over the search's grid below).

## Against the schematic, in the tests

tests/test_model.py runs the bench vcdl on the schematic at tt and holds the model (pre_layout = 1 tables, the kit's schematic junctions) against it. The model's figures below come from `python3 -m pyrite_sizer.cli model --corner tt_1v20_27`, and the bench's from `python3 perf/model_line.py --runs <folder> --jobs 3`, which runs the deck of the bench vcdl, both at the present sizing.

| edge | VCTRL | model (ps) | bench (ps) | error | test |
|---|---|---|---|---|---|
| falling | 0.2 V | 201.6 | 200.6 | +0.5 % | within 10 %, passes |
| falling | 1.0 V | 61.5 | 62.6 | -1.9 % | within 5 %, passes |
| rising | 0.2 V | 193.7 | 196.7 | -1.5 % | within 10 %, passes |
| rising | 1.0 V | 66.7 | 68.3 | -2.3 % | within 5 %, passes |

Before the model took its capacitances at each device's bias, it ran 19.4 % fast on the falling edge and 21.5 % fast on the rising edge at 0.2 V. Three things made the slow end fast. First, with a starver current of some 28 uA the buffer works as a Miller integrator. x creeps at about 0.3 mV/ps while the output falls at 6 mV/ps, so the buffer's gate-drain capacitance draws nearly all of MP's current, where the model had counted it as a capacitance to ground on x. Second, the tables hold one finger, and the kit's model card divides the gate fringe among a device's fingers, so the tables gave a 2, 3 or 12 finger device 0.2 to 3.3 fF more on each side of its gate than an ngspice .op of the device. Third, VBP sags by some 7 mV while the edge runs down the line at 0.2 V, in the waveform of VBP at tt, which speeds the later stages.

## Against the schematic at nine points

`python3 perf/model_line.py --runs <folder> --jobs 3` runs the bench vcdl's deck on the schematic of the line at nine VCTRL points from 0.2 V to VDD - 0.2 V at every corner of signoff/uwb_tx.limits.toml, and prints the model's error on both edges. The entries are in percent, from p1 at 0.2 V to p9 at VDD - 0.2 V.

| corner | edge | p1 | p2 | p3 | p4 | p5 | p6 | p7 | p8 | p9 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_1v20_27 | falling | +0.5 | -1.5 | -1.4 | -1.4 | -1.2 | -1.4 | -1.5 | -1.6 | -1.9 |
| tt_1v20_27 | rising | -1.5 | -2.6 | -2.1 | -1.2 | -1.6 | -1.9 | -2.1 | -2.2 | -2.3 |
| ss_1v10_m40 | falling | -0.3 | +0.6 | +0.4 | -0.1 | -0.2 | -0.5 | -0.7 | -0.9 | -1.1 |
| ss_1v10_m40 | rising | -3.7 | -1.2 | -0.6 | -0.7 | -0.7 | -1.1 | -1.2 | -1.2 | -1.3 |
| ss_1v10_80 | falling | +0.1 | -0.9 | -1.3 | -1.3 | -1.3 | -1.0 | -0.9 | -0.9 | -1.0 |
| ss_1v10_80 | rising | -3.3 | -3.2 | -2.6 | -1.8 | -1.4 | -1.3 | -1.3 | -1.4 | -1.4 |
| ff_1v30_m40 | falling | +1.3 | -1.6 | -2.0 | -1.8 | -1.4 | -1.7 | -2.2 | -2.7 | -2.9 |
| ff_1v30_m40 | rising | -0.7 | -2.2 | -1.2 | -1.6 | -2.5 | -2.9 | -3.2 | -3.3 | -3.4 |
| ff_1v30_80 | falling | +0.9 | -3.4 | -2.9 | -2.8 | -2.6 | -2.4 | -2.3 | -2.3 | -2.6 |
| ff_1v30_80 | rising | +0.4 | -3.7 | -2.5 | -1.9 | -2.2 | -2.4 | -2.6 | -2.7 | -2.8 |
| sf_1v20_27 | falling | -5.5 | -3.2 | -3.3 | -2.2 | -1.9 | -1.5 | -1.4 | -1.5 | -1.7 |
| sf_1v20_27 | rising | -2.8 | -2.8 | -3.0 | -2.0 | -1.8 | -2.0 | -2.2 | -2.4 | -2.5 |
| fs_1v20_27 | falling | +1.4 | +0.2 | -1.0 | -0.9 | -1.3 | -1.4 | -1.7 | -1.9 | -2.1 |
| fs_1v20_27 | rising | -1.8 | -1.9 | -1.1 | -1.1 | -1.5 | -1.8 | -1.9 | -2.0 | -2.0 |

The largest error is -5.5 % on the falling edge, at sf_1v20_27 and 0.2 V, and -3.7 % on the rising edge. Before the change the falling edge missed by up to -40.1 % (ff_1v30_80, 0.2 V) and 12 of the 63 points lay over 10 %. The model stays a little fast at most points, by 1 to 3 %. A stage of the line sees on average the pull of 3.5 stages before it on VBP, and the model takes the pull of the chain's first stage for all of them. The earlier stages' np recover meanwhile, most slowly at the slow end, so this overstates their pull. We have not measured by how much.

The bench's own figures are held against a second simulation in tests/test_bench.py, which measures the fourth stage alone from S3 to S4 on both edges at 0.2 V and 1.0 V, within 3 %.

## Supply charge against ngspice

The charge per 1 us period is the bias charge plus the switched charge. The bias charge is the control cell's supply current times the period. tests/test_model.py takes it from the model and compares it with the sum of the four static branch currents (MLB, MREFP, MCPY and MPI) of a direct ngspice .op at tt, times 1 us, at VCTRL = 0.2 V and 1.0 V, within 2 %. Both pass. At 1.0 V the bench vcdl measures 15.51 uA on the schematic, which holds the four branches (15.15 uA in the .op) and the leakage of the line and its MOS capacitors; tests/test_bench.py holds the bench between the branch sum and 5 % over it.

The switched charge is eight times what the second stage of the model's chain draws from VDD on a falling and a rising edge. The integration runs until every node of both stages lies within 1 mV of its rail, because at slow edges most of the charge arrives after the output has crossed VDD / 2, and a stage that has not settled within 6 ns is an error. tests/test_model.py holds the figure against a second simulation, in which the eight stages have a supply of their own, the input buffer drives them and the control cell biases them at tt with the tap loads, and i(VDD) is integrated over one whole 1 us period by the bench's energy control lines. The limit is 10 %.

| VCTRL | model (pC) | ngspice (pC) | error | test |
|---|---|---|---|---|
| 0.2 V | 0.362 | 0.387 | -6.5 % | passes |
| 1.0 V | 0.339 | 0.375 | -9.6 % | passes |

The model's figures are from `python3 -m pyrite_sizer.cli model --corner tt_1v20_27` (the line "switched"), and ngspice's from the test's deck, both on the present sizing. Before the integration ran on to the settled nodes, it stopped when the output crossed VDD / 2, and the model gave 0.157 pC at 0.2 V on an earlier sizing. On the sizing before the matched control cell the model missed by 12.0 % at 1.0 V (0.288 against 0.327 pC); with the 6 um MP and the 0.3 um starvers it now lies within 10 % at both points.

## The bridge's pulse against ngspice

The model's pulse (doc/design_review.rst, "The pulse in the model") gives fc, bw3, the PSD figures, vpp and the sub-pulse count through the benches' spectrum code. tests/test_pulse_model.py runs the schematic transmitter at tt at VCTRL = 0.368 V in the deck of the pulse bench, reads the line's own t_stage from the taps of that run, and holds the model's pulse at that t_stage against the run's port voltage. `python3 -m pytest -q -s tests/test_pulse_model.py` printed:

| figure | model | ngspice | test's limit |
|---|---|---|---|
| fc | 3.855 GHz | 3.881 GHz | 2 % |
| vpp | 615 mV | 571 mV | 25 % |
| psd_gps | -84.9 dBm/MHz | -83.1 dBm/MHz | 4 dB |
| psd_uwb | -62.5 dBm/MHz | -62.5 dBm/MHz | 2 dB |
| bw3 | 1018 MHz | 1008 MHz | not held |
| sub-pulses | 8 | 8 | equal |

The model's swing runs 8 % high and its GPS-band PSD 1.8 dB low, so the search's margins on vpp (300 mV) and psd_gps (-80 dBm/MHz) carry that error too, and the confirmation corrects them (runs/search.md).

## Energy per period against ngspice

The model's energy per period is VDD times the charge that the line (its switched charge and the control cell's current over the period), the tap drivers (each node charged once a cycle, with no crossover current), the bridge's stacks and the gate leakage of MCDD and MCL draw. The same test file holds it against ngspice three ways, each printed by `python3 -m pytest -q -s -m "slow or not slow" tests/test_pulse_model.py` (the 100 ns period takes two minutes of a core, so it runs with the slow tests, `make test-slow`, and not in CI):

| part | model | ngspice | test's limit |
|---|---|---|---|
| one tap driver on a 60 fF load, one whole cycle | 0.883 pC | 1.073 pC | 35 % |
| the transmitter over a 100 ns period at VCTRL = 0.368 V, tt | 16.04 pJ | 18.27 pJ | 25 % |
| gate leakage of a 100 um by 2 um NMOS at 1.2 V (.op) | 89.2 nA | 89.2 nA | 2 % |

The driver's charge runs 18 % short, most likely the crossover current and the fight of its cross-coupled pair, which the model leaves out; the 100 ns period then falls 12 % short. At the whole 1 us period at the tt trims, the model's energy and the pulse bench's stand side by side in runs/search.md for each confirmed candidate.

## fc against the sweep bench

The sweep bench prints, at every point, ngspice's fc and the model's fc (its line, then its pulse). The table gives the model's error in percent at the nine points from VCTRL = 0.2 V (p1) to VDD - 0.2 V (p9), made by `python3 -m pyrite_sizer.report sweep-model --sweep-runs build/signoff/uwb_tx.sim.sweep/spec/sweep` after `signoff sim signoff/uwb_tx.toml sweep --schematic -j 4` at commit 4a8aec5.

| corner | p1 | p2 | p3 | p4 | p5 | p6 | p7 | p8 | p9 |
|---|---|---|---|---|---|---|---|---|---|
| tt_1v20_27 | -1.7 | +1.6 | +2.7 | +2.9 | +3.2 | +4.0 | +5.2 | +5.8 | +7.1 |
| ss_1v10_m40 | -0.5 | -1.1 | -0.0 | +1.2 | +1.9 | +2.8 | +3.9 | +4.7 | +5.4 |
| ss_1v10_80 | -1.0 | +0.2 | +1.3 | +2.1 | +2.4 | +3.0 | +3.3 | +3.9 | +4.3 |
| ff_1v30_m40 | -2.1 | +2.3 | +3.0 | +3.9 | +5.0 | +6.2 | +7.4 | +7.7 | +8.8 |
| ff_1v30_80 | -3.8 | +3.3 | +4.1 | +4.5 | +5.4 | +6.4 | +6.9 | +8.0 | +8.5 |
| sf_1v20_27 | +2.4 | +2.1 | +3.8 | +3.7 | +4.2 | +4.4 | +4.9 | +5.8 | +6.8 |
| fs_1v20_27 | -1.3 | +0.6 | +1.8 | +2.1 | +2.7 | +3.2 | +4.2 | +4.7 | +4.6 |

Largest error: +8.8 % at ff_1v30_m40 p9. 0 of 63 points lie over 10 %.

The row fc_prediction reads the largest of these at each corner and holds it to 10 %. Before the pulse model fed the bridge through the bond wires and slowed the taps with VSS, the same sweep gave up to +16.4 % (ff_1v30_m40, p9) and 13 points over 10 %; with the idealised pulse and the earlier stage model it gave up to 59 %.

## The committed design, model against the signoff run

`python3 perf/model_design.py` prints the model's figures for designs/uwb_tx.toml at every corner, as the search judges a candidate: fc at the ends of VCTRL, and psd_gps (worst), vpp (worst) and, at tt, the energy at the three trims that it interpolates from its own five-point scan. Against them stand the values of the CI run of commit 4a8aec5 (`signoff run signoff/uwb_tx.toml`, build/signoff/uwb_tx/spec/values.csv), which the pulse and sweep benches measured on the schematic. Each entry is model / ngspice.

| corner | fc at 0.2 V (GHz) | fc at VDD - 0.2 V (GHz) | psd_gps (dBm/MHz) | vpp (mV) | energy (pJ) |
|---|---|---|---|---|---|
| tt_1v20_27 | 2.435 / 2.478 | 7.671 / 7.162 | -85.8 / -82.0 | 596 / 549 | 24.07 / 26.32 |
| ss_1v10_m40 | 1.818 / 1.827 | 5.286 / 5.016 | -88.5 / -88.0 | 411 / 273 | |
| ss_1v10_80 | 1.663 / 1.680 | 5.040 / 4.830 | -89.6 / -88.4 | 325 / 254 | |
| ff_1v30_m40 | 3.230 / 3.299 | 11.110 / 10.218 | -80.6 / -76.9 | 920 / 865 | |
| ff_1v30_80 | 2.371 / 2.465 | 10.190 / 9.387 | -82.4 / -78.0 | 762 / 778 | |
| sf_1v20_27 | 1.891 / 1.847 | 7.450 / 6.976 | -84.0 / -80.8 | 618 / 599 | |
| fs_1v20_27 | 3.019 / 3.060 | 7.786 / 7.444 | -84.9 / -84.3 | 576 / 501 | |

fc lies within 5.1 % at 0.2 V and within 8.7 % at VDD - 0.2 V. The model's vpp runs high by 9 % at tt and by 28 % and 50 % at ss_1v10_80 and ss_1v10_m40, and its psd_gps low by 3.7 to 4.4 dB at tt and the ff corners, so the search's margins of 300 mV and -80 dBm/MHz are weaker than they look: the committed design meets both in the model and neither in ngspice (254 mV and -76.9 dBm/MHz). The model takes the stacks as single devices of twice the length with the weaker gate and has no body effect in the stacks; these are the first places to look. The energy at tt falls 9 % short.

## Evaluation speed

`python3 perf/model_speed.py` evaluates 10,000 candidates (the control cell and one falling edge each, with random starver widths and VCTRL at tt) on one core, once for the delay alone and once with the supply charge. The widths are drawn from 24 to 48 um (PMOS) and 20 to 40 um (NMOS) around the design's 36 and 30 um, since at 12 um a candidate at VCTRL = 0.2 V did not switch within the model's 1.5 ns and the bench stopped. We ran it on a machine that other jobs shared, with the package of the commit before this model and with this one, one after the other.

| model | delay alone (per s) | with the supply charge (per s) |
|---|---|---|
| capacitances at VDD / 2 | 1,653 | 451 |
| capacitances at the bias, bias lines moving | 1,962 | 872 |

The target is 10,000, so both are misses. Each step now looks up six devices with three or four quantities each, where it looked up six currents, and solves the chain's capacitance matrix. A device's coefficients for a table cell sit side by side, so one gather fetches a point's cell, and a candidate leaves the batch once it has switched (or settled). Before, the time loop ran every candidate until the slowest one had switched or settled.

With the pulse model, `python3 perf/model_speed.py` also times the search's whole evaluation of a candidate: the line, the bridge's pulse and its spectrum at the five scan points and the three trims of each of the seven corners, the line again 50 mV lower for the supply's bounce, and the energy at tt. At commit 4a8aec5, on a machine where other ngspice runs took about two cores, it gave 1,581 delay evaluations per second (722 with the supply charge) and 0.040 search evaluations per second, about 25 s a candidate. The bridge's time loop runs one step for all points of a corner at once, so a corner's scan and trims cost about as much as one pulse, but the corners and the trials run one after the other.

At commit 95d3252, on one core while a CI run and other ngspice runs used six more, it gave 1,795 delay evaluations per second (888 with the supply charge) and 0.048 search evaluations per second, about 21 s a candidate, against the target of one candidate a second.

## Over the search's grid

`python3 -m pyrite_sizer.generalize --jobs 5` draws twelve candidates from the search's grid with a fixed seed, renders each one's schematic transmitter, and runs the pulse bench's short run at three VCTRL points at five corners (one ngspice deck a candidate and corner, kept with its figures in build/generalization). The model predicts the same points from the schematic tables. The command writes the table between the markers below and nothing else in this file. It runs outside CI; tests/test_generalize.py runs one candidate at one corner as a slow test.

<!-- generalization table: begin -->
<!-- generated by `python3 -m pyrite_sizer.generalize --jobs 5`; edit pyrite_sizer/generalize.py, not this table -->

12 candidates drawn from the search's grid with seed 16, each at tt_1v20_27, ss_1v10_80, ss_1v10_m40, ff_1v30_m40, ff_1v30_80 and VCTRL = 0.2, 0.6 and 1.0 V (0.9 V at 1.1 V), on the schematic. Limits: fc 10 % (the specification's acceptance), vpp 10 %, psd_gps 1.5 dB and the pulse's length 10 % (the time that holds 99% of ngspice's pulse energy, against the model's eight stages and driver ramp).

| figure | corner | points | median error | largest error | points over the limit |
|---|---|---|---|---|---|
| fc | tt_1v20_27 | 32 | 1.5 % | 20.6 % | 2 |
| fc | ss_1v10_80 | 28 | 1.1 % | 20.0 % | 2 |
| fc | ss_1v10_m40 | 27 | 1.2 % | 19.9 % | 2 |
| fc | ff_1v30_m40 | 32 | 1.7 % | 20.0 % | 1 |
| fc | ff_1v30_80 | 32 | 2.4 % | 8.8 % | 0 |
| fc | all | 151 | 1.6 % | 20.6 % | 7 |
| vpp | tt_1v20_27 | 32 | 7.3 % | 33.8 % | 12 |
| vpp | ss_1v10_80 | 28 | 8.7 % | 42.3 % | 10 |
| vpp | ss_1v10_m40 | 27 | 20.8 % | 79.8 % | 26 |
| vpp | ff_1v30_m40 | 32 | 8.4 % | 50.1 % | 14 |
| vpp | ff_1v30_80 | 32 | 13.2 % | 52.1 % | 21 |
| vpp | all | 151 | 11.4 % | 79.8 % | 83 |
| psd_gps | tt_1v20_27 | 32 | 1.1 dB | 6.3 dB | 8 |
| psd_gps | ss_1v10_80 | 28 | 0.9 dB | 3.6 dB | 10 |
| psd_gps | ss_1v10_m40 | 27 | 0.9 dB | 3.6 dB | 9 |
| psd_gps | ff_1v30_m40 | 32 | 1.2 dB | 11.0 dB | 13 |
| psd_gps | ff_1v30_80 | 32 | 2.7 dB | 10.3 dB | 26 |
| psd_gps | all | 151 | 1.3 dB | 11.0 dB | 66 |
| pulse | tt_1v20_27 | 32 | 5.1 % | 12.5 % | 3 |
| pulse | ss_1v10_80 | 28 | 5.8 % | 12.3 % | 3 |
| pulse | ss_1v10_m40 | 27 | 6.1 % | 11.3 % | 2 |
| pulse | ff_1v30_m40 | 32 | 4.3 % | 15.1 % | 1 |
| pulse | ff_1v30_80 | 32 | 3.6 % | 14.4 % | 3 |
| pulse | all | 151 | 5.2 % | 15.1 % | 12 |

25 of 180 points had a pulse that the window cut: candidate 1 at tt_1v20_27, 0.2 V (ngspice and model); candidate 1 at ss_1v10_80, 0.2 V (ngspice and model); candidate 1 at ss_1v10_m40, 0.2 V (ngspice and model); candidate 1 at ff_1v30_m40, 0.2 V (ngspice and model); candidate 1 at ff_1v30_80, 0.2 V (ngspice and model); candidate 3 at ss_1v10_80, 0.2 V (ngspice and model); candidate 3 at ss_1v10_m40, 0.2 V (ngspice); candidate 5 at ss_1v10_80, 0.2 V (ngspice); candidate 5 at ss_1v10_m40, 0.2 V (ngspice); candidate 6 at ss_1v10_m40, 0.2 V (ngspice); candidate 7 at tt_1v20_27, 0.2 V (ngspice and model); candidate 7 at ff_1v30_m40, 0.2 V (ngspice and model); candidate 8 at ss_1v10_80, 0.2 V (ngspice and model); candidate 8 at ss_1v10_m40, 0.2 V (ngspice and model); candidate 9 at tt_1v20_27, 0.2 V (ngspice and model); candidate 9 at ss_1v10_80, 0.2 V (ngspice and model); candidate 9 at ss_1v10_m40, 0.2 V (ngspice and model); candidate 9 at ff_1v30_m40, 0.2 V (ngspice and model); candidate 10 at tt_1v20_27, 0.2 V (ngspice and model); candidate 10 at ss_1v10_80, 0.2 V (ngspice and model); candidate 10 at ss_1v10_m40, 0.2 V (ngspice and model); candidate 10 at ff_1v30_m40, 0.2 V (model); candidate 10 at ff_1v30_80, 0.2 V (ngspice and model); candidate 12 at ss_1v10_80, 0.2 V (ngspice and model); candidate 12 at ss_1v10_m40, 0.2 V (ngspice and model).

At 4 of 180 points the model gave no value, a miss of every figure: candidate 7 at ss_1v10_80, 0.2 V (a stage did not switch within 1500 ps (the line stops at this bias)); candidate 7 at ss_1v10_m40, 0.2 V (a stage did not switch within 1500 ps (the line stops at this bias)); candidate 7 at ff_1v30_80, 0.2 V (a stage did not switch within 1500 ps (the line stops at this bias)); candidate 9 at ff_1v30_80, 0.2 V (a stage did not switch within 1500 ps (the line stops at this bias)).
<!-- generalization table: end -->

All seven fc points over 10 % but one are candidate 2 at 0.6 V and above (fc 7 to 11 GHz in ngspice), whose tap drivers' inner inverters are scaled to 0.625. A scratch run of that candidate at tt with the taps and the drivers' outputs saved gave the line's t_stage within 3 % of the model (58.5 against 57.0 ps at 0.6 V), but the delay from a tap to T of 315 ps in ngspice against the model's 248 ps, and the model's driver ramps of about 50 ps are as long as a window there. With ngspice's own t_stage put into the model, its fc still read 8.08 against 6.97 GHz. The miss therefore lies in the drivers and in the bridge's windows that are shorter than the drivers' edges, which the model does not yet treat. The other one is candidate 8 at ff_1v30_80 and 0.2 V (fc 2.36 GHz), 8.6 % low. Where the model gave no value, its line stops at 0.2 V while ngspice's still makes a pulse.
