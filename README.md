# reusablewellsizer

reusablewellsizer sizes, netlists and lays out a dynamic leakage cut-off (DLC) SRAM on SKY130 with deep n-well. In a DLC array every row of 6T cells sits in its own triple-well tub, and its n-well and p-well are reverse-biased while the row is dormant and pulsed to VDD and VSS while it is accessed. The first block is `dlc8x8`, an 8 x 8 row segment with its well drivers, level shifters and periphery, which is to be signed off over corners and mismatch after extraction.

The package has one command, `wellsizer`. Its drawn cells are `dlc6t_tile`, the DLC bitcell in a tub of its own with its taps, and `dlc_row8`, a row of eight such cells in one tub, both from the package's own klayout.db primitives. The row's well drivers `dlc_welldrv` and the row with its drivers `dlc_row8_drv` exist as schematics. The bitcell's widths are chosen by scipy.optimize on written equations whose device figures come from ngspice tables of the kit's devices at every corner.

| Command | Output |
|---|---|
| `wellsizer calibrate` | device tables per corner and drawn length, from batched ngspice runs, into data/calibration |
| `wellsizer curves` | drain-current curves and charges of the well drivers' devices per corner, into data/curves |
| `wellsizer size` | the bitcell's sizes, the estimates per corner, the threshold-shift prediction and the wells' settling prediction with two proposals of driver widths (wells.json), into build/sizing |
| `wellsizer netlist --out DIR` | SPICE subcircuit of every cell, from the same circuit description as the layout |
| `wellsizer layout --out DIR` | GDS of every cell. dlc6t.gds is the bare bitcell for the tile and the row, without tub, taps or port labels |
| `wellsizer snm [FOLDER] [--vdd V]` | read SNM from the two forced-node sweeps of the snm testbench |
| `wellsizer write [FOLDER] [--vdd V]` | write trip voltage from the two bitline sweeps of the write testbench |

Every command ends a bad path, option or input with one line on stderr that names it, and a non-zero exit. The commands that write files (calibrate, size, netlist, layout) build them in a hidden folder beside the output folder and move them in at the end, so a failed run leaves the output folder as it was.

## Requirements

- `signoff`, the project's sign-off tool. Only a run of `signoff run signoff/dlc8x8.toml` whose last line is SIGNOFF PASS is signed off. signoff/dlc6t_skew.toml holds the bitcell tile to the project's own rows at the kit's skewed sections and at 0.8 V. SIGNOFF OPEN means that every failing item is on signoff/pending.
- The sky130A kit under `$PDK_ROOT`, ngspice 45, Magic, Netgen and KLayout, which signoff runs.
- Python 3.11 or later with its venv module (Debian's python3-venv). The first `make` creates a virtual environment in build/venv and installs the package into it with numpy, scipy, klayout and pytest. `make setup` installs again after a change of the dependencies in pyproject.toml. signoff runs every bench command and post script of signoff/*.toml with build/venv/bin/python, so `make` must have been run once before `signoff run`, and PATH need not hold build/venv/bin.

## Use

```
make          # build/venv if missing, sizes into build/sizing, netlists into build/cells, layouts into build/gds
make test     # pytest, the build, and signoff run of signoff/dlc8x8.toml and signoff/dlc6t_skew.toml, each whole
```

`make` runs `wellsizer size` (about 30 s) before the netlists and layouts, which are built from the committed sizes in data/sizes.json. `make sizes` copies newly optimised sizes over data/sizes.json, and `make cells` copies the rebuilt netlists over the committed ones in cells/ after a change of the generator or the sizes. signoff's rebuilt check fails until both are done. `make calibrate` runs the device sweeps again (about 30 s on eight cores) and rewrites data/calibration. `make skew` runs the tile's own configuration alone, at the kit's skewed sections (sf and fs at -40 C and 100 C) and at 0.8 V at all nine corners. `make mc` runs the snm bench with 300 mismatch samples at every corner. `make write` runs the write bench on the extracted tile at every corner at 1.0 V and 0.8 V. No row of the specification reads the write trip, so `signoff run` lists that bench as not run. The package's command is build/venv/bin/wellsizer, or `wellsizer` with build/venv/bin on PATH. `.ci/run` installs python3-venv where it is missing and runs the two commands above.

## Where the block stands

The figures below come from `.ci/run` on a clean clone of commit ac375ed, run on 2026-12-24 with an empty HOME on two CPUs (`taskset -c 0,1`), where a row names no other run. On a clean clone of commit ea4e980, `.ci/run` ended with SIGNOFF OPEN for both `signoff/dlc8x8.toml` and `signoff/dlc6t_skew.toml`, with every open item on signoff/pending, and its spec figures of the rows on dlc_row8_drv and of the shifter and power-up benches equal those of the rows below that name commit e892208.

| Row or check | Status | Figure |
|---|---|---|
| drc, lvs, pex of dlc6t_tile | pass | 42.38 um2 |
| drc, lvs, pex of dlc_row8 | pass (`signoff run signoff/dlc8x8.toml --only drc`, `--only lvs`, `--only pex` at commit b01f081) | 173.18 um2, 26.85 um by 6.45 um |
| read_snm, mean - 3 sigma of 30 samples | met at all five corners | worst 211.5 mV at ss and -40 C (limit 80 mV) |
| sizer_vth_shift_error | met at all five corners | worst 13.8 % at ff and -40 C (limit 25 %) |
| faults dnw_enclosure_missing, pwell_strap_open | caught by drc and lvs | |
| oxide_stress on the schematic row with its drivers (dlc_row8_drv, the drawn row tub's junctions, drivers of attempt a25) | met on the schematic, open for the drivers' layout (`signoff run signoff/dlc8x8.toml --only spec` at commit e892208). Row oxide_stress assumes RS and WL inputs that stay within the rails and a word line that falls in 1 ns or more. With the drawn row's extraction a word-line fall of 0.1 ns, as in the stress bench, takes NPULL over 1.05 V at ff and -40 C, and an overshoot of RS adds to SAP, SAN, LP and LN. | 1.040 to 1.049 V |
| well_settling on the same schematic | open, missed at every corner by the same run after nine attempts (study Word-line pulse of a row, Attempts at well settling) | 3.02 ns (ff and 100 C) to 12.68 ns (ss and -40 C) |
| sizer_settling_error on the same schematic | met at the five corners by the same run, open for the drivers' layout | 5.96 to 13.0 % |
| split_speedup | open, the read bench not built. The drivers as built already miss it: with RS and WL rising together the wells settle in 3.02 to 12.68 ns (row well_settling above), long after an eight-row bitline has split by 100 mV, so the split is the same as with the wells reverse-biased. | |
| leakage_ratio, disturb_flips, pattern_errors | open, not built | |
| the project's own rows shifter_switching, shifter_dormant_power, selected_bias (Design notes) | met by the schematic mirror-outputs drivers of cells/dlc_welldrv.spice (`signoff run signoff/dlc8x8.toml --only spec` at commit e892208, attempt a25, study Level shifters and well drivers). At VDD 0.8 V the wells select far more slowly than at 1.0 V, at ss and -40 C for much of the shifter bench's 1 us hold, so an access there must wait for them and for their return before the row is accessed again. A 20 ns access reads with the wells reverse-biased and fails at -40 C. | all 30 points switched; dormant power at most 0.614 of the budget at the four barred corners; selected bias at most 0.871 of a well pulse against the pulse energy of eight tiles' tub junctions, which are larger than the drawn row's. Against the drawn row's own well pulse the selected bias exceeds one pulse at ff and 100 C. |
| the project's own row powerup_oxide (Design notes) | met by the same drivers and run, for a power-up from discharged nodes. After a power-down with the rails ramped together, the peak oxide voltage at ss and -40 C exceeds 1.05 V. | peak oxide at most 1.015 V (ss and -40 C) |
| the project's own rows powerup_forward, powerup_state (Design notes) | open, unmet at ss and -40 C by the same drivers and run | the n-well lags VNWELL after VDD reaches 0.8 V over ramps of 0.1 and 1 us at ss and -40 C, forward bias up to 0.412 V; met at the other four corners. These hold for a power-up from discharged nodes. A power-down with the rails ramped together, and a power-up 0.5 to 50 us after it, fails powerup_state and powerup_forward at tt as well, because LC keeps its charge and the one-shot does not fire. |
| the project's own row standby_ratio (Design notes) | open, not built | |
| fault driver_gate_on_nwell_rail | caught by the stress bench (`.ci/run` on a clean clone of commit ea4e980) | 3.0 V on oxide_stress/schematic at every corner |
| fault driver_shrunk_4x | open: it cannot be caught while the clean drivers miss well_settling | the sizer predicts the shrunk drivers of a25 at 19.1 ns at ss and -40 C, against 11.0 ns clean |
| the tile's own rows at the skewed sections and 0.8 V (signoff/dlc6t_skew.toml) | met but for read_snm_every_sample, open (one of 300 samples at sf and -40 C reads 0.6 mV) | least read 140.1 mV at sf and -40 C and 0.8 V, least write 22.1 mV less 3 sigma at fs and 100 C and 0.8 V |
| stretch rows | not measured | |

Per corner, from the same run:

| Corner | read_snm, mean - 3 sigma (mV) | sizer_vth_shift_error (%) | Worst device |
|---|---|---|---|
| tt, 25 C | 224.1 | 7.52 | pull-up |
| ss, -40 C | 211.5 | 8.30 | pull-up |
| ss, 100 C | 233.5 | 3.92 | pull-up |
| ff, -40 C | 216.7 | 13.81 | pull-up |
| ff, 100 C | 241.2 | 6.83 | pull-up |

signoff/pending lists what is not met or not built, and CI prints it after every run. The sizer's tables, equations, threshold-shift bench and settling prediction of the wells are described in Sizer core, and the wells and stress benches on the row with its drivers in the study Word-line pulse of a row. The bitcell's sizing, the estimate's error per corner, its write trip at every corner and its figures on the schematic and at 0.8 V are in the study Bitcell sizing, the one-cell leakage at every corner in Standby leakage of the bitcell, the first well drivers and their shifter bench in Level shifters and well drivers, the review findings and what covers them in Design review, and the rules for the parts still to be built in the Design notes, all under doc/.

## CI time

| Date | Commit | Machine | `.ci/run` wall time | of which the spec check |
|---|---|---|---|---|
| 2026-12-24 | 1115eaa | two CPUs (`taskset -c 0,1`) | 1 min 28 s | 63 s (150 runs) |
| 2026-12-24 | a59fc59 | two CPUs (`taskset -c 0,1`) | 1 min 59 s | 86 s (150 runs) |
| 2026-12-24 | 1be6557 | two CPUs (`taskset -c 0,1`) | 2 min 2 s | 89 s (150 runs) |
| 2026-12-24 | 5558ef8 | two CPUs (`taskset -c 0,1`) | 1 min 21 s | spec check 51 s (150 snm runs and 5 vth runs) |
| 2026-12-24 | dbd2697 | two CPUs (`taskset -c 0,1`) | 1 min 46 s, with the set-up of build/venv | spec check 63 s (150 snm runs and 5 vth runs) |
| 2026-12-24 | ac375ed | two CPUs (`taskset -c 0,1`) | 9 min 46 s, with the set-up of build/venv | spec checks 59 s (dlc8x8) and 372 s (dlc6t_skew: 390 snm and 540 write runs) |
| 2026-12-24 | fb43409 | two CPUs (`taskset -c 0,1`) | 12 min 55 s, with the set-up of build/venv | spec checks 76 s (dlc8x8) and 542 s (dlc6t_skew: 690 snm and 540 write runs) |
| 2026-12-24 | cfe4c7a | two CPUs (`taskset -c 2,3`) | 14 min 48 s, with the set-up of build/venv | spec checks 216 s (dlc8x8, with 39 shifter and 5 power-up runs) and 535 s (dlc6t_skew) |
| 2026-12-24 | 74f806c | two CPUs (`taskset -c 0,1`) | 18 min 55 s, with the set-up of build/venv | spec checks 301 s (dlc8x8, with 39 shifter and 5 power-up runs of 10 ngspice runs each) and 650 s (dlc6t_skew) |
| 2026-12-24 | c1a4c44 | two CPUs (`taskset -c 0,1`), while ngspice runs held the machine's other six | 13 min 13 s, with the set-up of build/venv | spec checks 198 s (dlc8x8) and 472 s (dlc6t_skew) |
| 2026-12-25 | 1e18c9b | two CPUs (`taskset -c 0,1`), while other runs held up to four of the machine's other six | 12 min 58 s, with the set-up of build/venv | spec check 218 s (dlc8x8) |
| 2026-12-25 | ea4e980 | two CPUs (`taskset -c 0,1`), with no other run on the machine | 19 min 2 s, with the set-up of build/venv | spec checks 308 s (dlc8x8, with the wells and stress benches) and 565 s (dlc6t_skew); faults 38 s |

The budget is 45 minutes on two CPUs, with 60 minutes allowed.

## Repository

| Path | Contents |
|---|---|
| src/reusablewellsizer/ | the package: kit corners and junctions, batch ngspice runner, calibration, equations, sizer, rule table, circuit descriptions, layout, measurements, command line |
| cells/ | generated SPICE of every cell, committed |
| data/ | calibration tables and the bitcell's sizes, generated and committed |
| benches/ | ngspice decks and their post-processing scripts, and the stand-in studies in benches/studies/ |
| signoff/ | dlc8x8.toml, the copy of the locked limits, and pending |
| tests/ | pytest, own inputs in tests/cases/, deliberate test bugs in tests/faults/ |
| doc/ | design notes, studies and the review table (design_review.rst) |
