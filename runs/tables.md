# Operating-point tables

The sizing model reads the devices from tables rather than from ngspice. `pyrite tables` sweeps sg13_lv_nmos and sg13_lv_pmos in batch ngspice at every corner of signoff/uwb_tx.limits.toml and writes one table per device, corner and finger width to build/tables/. Each table holds id, gm, gds, cgg, cgd, cdd, cjd and vth per um of width, with the corner's name, process, temperature and supply, the kit name, a hash of the kit's model files and the grid.

We sweep one finger (ng = 1) per length at each of three finger widths, 0.3, 1 and 4 um, which keeps every length inside the model's validated width range. A narrow finger carries less current per um than a wide one at the same bias, and the model takes each device's tables at its own finger width. The design's narrowest finger is 0.5 um (the tap driver's first NMOS), so the sweep starts at 0.3 um; until the control cell was rebuilt from long devices it also swept 0.15 um for that cell's mirror fingers. Every table is swept twice, once with the kit's pre_layout = 1 default, whose wider gate overlaps stand for a schematic device's layout, and once with pre_layout = 0, as the devices of an extracted netlist are (files ending in _extracted). The models come from cornerMOSlv.lib, section mos_tt, mos_ss, mos_ff, mos_sf or mos_fs by the corner's process. The temperature is the corner's. PMOS tables hold magnitudes, so both devices conduct for positive VGS and VDS and see reverse body bias for positive VSB.

The PSP model reports intrinsic charge derivatives, with the overlap and junction capacitances apart. We add them as follows.

| quantity | from the PSP operating point |
|---|---|
| id | ids |
| gm, gds | gm, gds |
| cgg | cgg + cgsol + cgdol |
| cgd | cgd + cgdol |
| cdd | cdd + cgdol + cjd |
| cjd | cjd, the drain junction alone |
| vth | vth |

An AC run at 1 MHz gives the same cgg and cgd. At the drain it reads about 2 % more than cdd, because the gate resistance adds a gm Rg Cgd term that a charge-based delay does not see (test_capacitances_agree_with_an_ac_run in tests/test_tables.py).

## Grid

| axis | range | step or points |
|---|---|---|
| VGS | 0 to VDD + 0.1 V | 0.025 V |
| VDS | 0 to VDD + 0.1 V | 0.025 V |
| VSB | 0 to 0.6 V | 0, 0.2, 0.4, 0.6 V |
| L | 0.13 to 10 um | 0.13, 0.15, 0.175, 0.2, 0.3, 0.5, 1, 2, 3, 4, 5.5, 7.5, 10 um |

The VDD of the corner sets the voltage range, so the tables differ in size.

| corners | VDD | shape (VGS, VDS, VSB, L) | points | bytes per table |
|---|---|---|---|---|
| ss_1v10_m40, ss_1v10_80 | 1.1 V | 49 x 49 x 4 x 13 | 124,852 | 4,001,768 and 4,001,764 |
| tt_1v20_27, sf_1v20_27, fs_1v20_27 | 1.2 V | 53 x 53 x 4 x 13 | 146,068 | 4,680,740 |
| ff_1v30_m40, ff_1v30_80 | 1.3 V | 57 x 57 x 4 x 13 | 168,948 | 5,412,968 and 5,412,964 |

The byte counts are the sizes of the files that `python3 -m pyrite_sizer.cli tables --pre-layout 1` wrote under `make test`, read with `ls -l build/tables`. A table stores its corner's name, so the two corners whose names hold m40 take 4 bytes more. That sweep (pre_layout = 1 only) wrote 42 tables of 197,230,104 bytes in 131.6 s with 6 jobs.

The grid had 17 lengths and 4 widths until the CI time on 2 cores ran past 60 minutes. The lengths 0.25, 0.4, 0.7 and 1.5 um were dropped, which no device of the design uses, and 0.175 um stays, because without it the lookup at L = 0.16 um missed the direct .op by 2.4 % in id at ss_1v10_m40 (tests/test_tables.py, limit 2 %). The sweep time and the random-point comparison below were made on the earlier grid (runs/tables.md of commit 11c1f20) and have not been repeated; the wider gaps between the remaining lengths can only raise the interpolation error there.

The lengths between 0.13 and 0.5 um are close together because the NMOS threshold changes fastest with L there, and the current near threshold follows it exponentially.

A lookup interpolates linearly in VGS, VDS, VSB and log L, on the logarithm of each positive quantity, which follows the subthreshold exponential and the power laws in L. Cells that hold a zero (id and gm at VDS = 0) fall back to linear values. A point outside the grid on any axis is an error.

## Sweep time and size

Each ngspice run covers one device, corner, finger width, pre_layout setting and VSB value. It is a DC sweep of VGS and VDS over one instance per length, with one thread. On the earlier grid it swept 17 instances, and the full sweep was 448 runs; on the present one it sweeps 13, and the full sweep is 336 runs. A sweep at the 1 um width alone, `python3 -m pyrite_sizer.cli tables --widths 1 --pre-layout 1 --jobs 8` (56 runs, 14 tables, 2,682,872 points, 85,944,264 bytes), took 51.3 s while the 8 cores were shared with other ngspice work (load average 3.8 before and 6.2 after). The whole sweep was timed with `time` on six of the cores, as below, while the other two ran a CI job.

```
taskset -c 2-7 python3 -m pyrite_sizer.cli tables --jobs 6
```

| runs | tables | points | bytes | time with --jobs 6 |
|---|---|---|---|---|
| 448 | 112 | 21,462,976 | 687,554,112 | 5 min 51 s wall clock, 22 min 14 s of CPU |

The quantities are stored as float32, which keeps seven digits.

## Accuracy against a direct .op

tests/test_tables.py holds the lookup against a direct ngspice .op at one point per device, between the grid lines on the VGS, VDS, VSB and L axes, at tt_1v20_27 and ss_1v10_m40. The test builds small tables from the cells of the full grid around each point, so its lookups equal those of the full tables. The limit is 2 % on id, gm, gds and cgg, and every case passes. The errors below are from `python3 -m pytest -q -s tests/test_tables.py -k direct`. The full tables built by the sweep above give the same figures at these points.

| device | point (VGS, VDS, VSB, L) | corner | id % | gm % | gds % | cgg % |
|---|---|---|---|---|---|---|
| sg13_lv_nmos | 0.6625 V, 0.5375 V, 0.1 V, 0.16 um | tt_1v20_27 | -0.83 | -0.76 | -0.28 | +0.07 |
| sg13_lv_nmos | 0.6625 V, 0.5375 V, 0.1 V, 0.16 um | ss_1v10_m40 | -1.15 | -1.04 | -0.65 | +0.06 |
| sg13_lv_pmos | 0.7125 V, 0.6125 V, 0.1 V, 3.5 um | tt_1v20_27 | -0.11 | -0.10 | +0.37 | +0.00 |
| sg13_lv_pmos | 0.7125 V, 0.6125 V, 0.1 V, 3.5 um | ss_1v10_m40 | -0.26 | -0.19 | -0.01 | -0.01 |

To see the error over the whole grid we also compared the full 1 um tables with 40 random points per table (seed 1, VGS from 0.2 V to VDD, VDS from 0.05 V to VDD, VSB from 0 to 0.6 V, L log-uniform from 0.13 to 10 um). The command was `python3 -m pyrite_sizer.cli tables --compare 40 --jobs 4`. The table below gives, for each device, the largest of each figure over the seven corners.

| device | quantity | median error % | 90th percentile % | largest error % |
|---|---|---|---|---|
| sg13_lv_nmos | id | 0.37 | 1.83 | -3.48 |
| sg13_lv_nmos | gm | 0.36 | 2.05 | -3.52 |
| sg13_lv_nmos | gds | 0.62 | 2.15 | -4.17 |
| sg13_lv_nmos | cgg | 0.07 | 0.98 | +2.28 |
| sg13_lv_pmos | id | 0.48 | 1.66 | -3.47 |
| sg13_lv_pmos | gm | 0.48 | 1.73 | -4.69 |
| sg13_lv_pmos | gds | 0.71 | 4.24 | +12.09 |
| sg13_lv_pmos | cgg | 0.08 | 0.96 | +2.25 |

Most points are well inside 2 %, but not all. The largest current errors (about 3.5 %) sit at VDS near 0.06 V, in the steep first cells of the triode region. The largest gds error (12 % at ff_1v30_m40, 10 % at tt_1v20_27) is a PMOS in weak inversion (VGS = 0.27 V) with L = 5 um and VDS = 1.16 V, where gds is tiny. Callers that size in these regions should confirm in ngspice.

## Commands

| command | what it does |
|---|---|
| `python3 -m pyrite_sizer.cli tables --jobs 6` | the full sweep into build/tables/, runs under build/runs/tables/ |
| `python3 -m pyrite_sizer.cli tables --compare 40 --jobs 4` | the random-point comparison of the existing tables |
| `python3 -m pytest -q tests/test_tables.py` | the table tests, including the check against a direct .op (about 4 s) |

The full sweep is not run in CI. The table tests build their own small tables, and tests/test_model.py sweeps the tt corner at the three widths when build/tables/ holds no current tables. `make test` sweeps every corner with pre_layout = 1, the tables that the sweep bench's model reads.
