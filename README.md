# pyrite-sizer

pyrite-sizer sizes transistor-level blocks of the IHP SG13G2 1.2 V CMOS process (sg13_lv_nmos and sg13_lv_pmos). The plan is to predict a block's figures from operating-point tables of the kit's models, search the device sizes, and confirm the chosen sizes in ngspice at the corners. The first block is an impulse-radio UWB transmitter for 3.6 to 4.2 GHz. Its pulse is timed by an eight-stage current-starved delay line, and a delay-locked loop sets the line's control voltage.

Built so far is the transmitter uwb_tx with its delay line uwb_vcdl, sized by hand in `designs/uwb_tx.toml`, from which the netlists in `cells/` are rendered and the layouts drawn by our own klayout.db generators. The line sits in a substrate-tie guard ring with its input buffer, control cell and MOS decoupling, runs from its own supply pin VDDL, and brings out VBN and VBP for the loop's replica. Under it the nine tap drivers stand upright, one under each tap, so that every tap reaches its driver by the same path. Under the drivers lies the H-bridge, whose eight windows run along one row and so alternate between the two legs, and under that the rows of the supply capacitor MCDD with its damping device MRDD. Our own rule `make check-ring` (rules/guard_ring.drc) checks that the line's ring is closed and holds every device of the line, `make check-latchup` (pyrite_sizer/latchup.py) checks the kit's latch-up rule LU.b on every part of the drawn N+Activ, where the kit's deck judges only whole shapes, and `pyrite views` writes the transmitter's LEF (views/uwb_tx.lef). Every row of the specification runs on the netlist that signoff extracts from the layout: the bench `vcdl` measures the line's stage delay and its drift when clocked (`runs/vcdl.md`), and the benches `pulse`, `spectrum` and `sweep` measure the transmitter's pulse, spectrum and tuning with bond-wire models on its supplies (`runs/tx.md`, from the signoff run of commit 0f91fdb). `pyrite tables` sweeps the kit's devices into operating-point tables (`runs/tables.md`), and `pyrite model` predicts the line's stage delay, bias current and supply charge from them (`runs/model.md`). The model also predicts the bridge's pulse, from which the benches' own spectrum code gives fc, the PSD figures, vpp and the sub-pulse count, and the supply energy per period; the pulse bench takes its first trims from it. `pyrite size` searches the transmitter's sizes on that model with optuna and confirms the best candidates in ngspice at the seven corners (`runs/search.md`). `python3 -m pyrite_sizer.generalize` holds the model against ngspice on twelve candidates drawn from the search's grid (`runs/model.md`), and the scripts in `perf/` time the model and repeat the studies that the review cites. Everything not built yet is listed in `signoff/pending`.

In use, uwb_tx runs from VDD and VDDL, VCTRL between 0.2 V and VDD - 0.2 V sets fc, and each falling edge of CLK fires one pulse into the 50 ohm port between OUTP and OUTN. After a fast supply ramp, hold CLK until VBN has settled, because a pulse fired earlier is malformed and can leave one window of the bridge on.

## Set-up

On a machine with the kit under `$PDK_ROOT` (default `/opt/pdk`) and ngspice, KLayout, Magic and Netgen on the path, run:

```sh
make
make test
```

`make` installs the package with its Python dependencies, renders the netlists in `cells/` from `designs/uwb_tx.toml`, draws the layouts into `build/gds/`, writes the LEF into `build/views/` and runs `signoff run signoff/uwb_tx.toml`. `make views` copies a rebuilt LEF over the committed one, `make check-ring` runs the guard-ring rule on `build/gds/uwb_tx.gds`, and `make check-latchup` runs the latch-up check on `build/gds/uwb_vcdl.gds` and `build/gds/uwb_tx.gds`. `make test` runs the latch-up check, the unit tests and then `signoff run` on every configuration in `signoff/`.

## Sizing

```sh
pyrite tables --jobs 4 --pre-layout 1
pyrite size --trials 200 --rounds 2 --confirm 2 --seed 1 --jobs 4 --out build/search/design.toml
```

The study runs its trials on the model in rounds. Each round ends by running its best candidates, a fixed count, through the pulse and sweep benches in ngspice at every corner, and the next round scales the model's fc and vpp and shifts its psd_gps by what those runs found. The study is stored through optuna's storage URL, by default SQLite in `build/search/STUDY.db`; `--storage postgresql://...` lets several machines work on one study. The search ends with an error that names the binding constraints when no candidate meets them. With `--out` it writes the chosen sizes as a design file whose first line names the command. `--ngspice-only` drives the same study by the pulse bench at tt alone, for comparison. CI does not run the search; `tests/test_search.py` runs a short study on the model.

## Sign-off

The project needs `signoff`, which is installed on the machine and is not part of this repository. A block is signed off only when the last line of `signoff run` reads `SIGNOFF PASS`. Items that are not met yet stand in `signoff/pending`, and `make test` prints them at the end.
