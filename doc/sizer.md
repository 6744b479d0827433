# Sizer core

The sizer stands on device tables that ngspice measures at every corner, on written equations whose errors are tested, and on a batch runner that never turns a failed run into a number. `wellsizer calibrate` writes the tables, `wellsizer size` sizes the bitcell from them and predicts the threshold shift under reverse body bias, and the vth testbench compares that prediction with ngspice in every `signoff run`.

## Calibration

`wellsizer calibrate` (`make calibrate`) runs one ngspice process per corner and writes data/calibration/CORNER.csv. The corners are the five of the specification and the kit's skewed sections sf and fs at -40 C and 100 C. Every table is generated and says so in its first line, and its rows are committed.

Each process holds every device size four times and sweeps the common gate from 0 to 1.8 V in 2 mV steps at a reverse source-body bias of 0, 0.25, 0.5 and 1.0 V, using `alterparam` and `reset` so that the models load once. Both device kinds (`sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8`) are calibrated at the drawn lengths 0.15, 0.25 and 0.5 um and the widths 0.42, 0.55, 0.68, 0.84, 1.0, 1.26, 1.65, 2.0, 3.0 and 5.0 um. Drain and source are drawn as contacted ends (0.29 um of diffusion), as in the cells. gmin is 1e-15 S, as in the specification.

| Instance | Bias | Gives |
|---|---|---|
| linear | \|VDS\| = 50 mV | vth, the gate voltage at 100 nA x W/L |
| saturated | \|VDS\| = VDD | slope, i0, ion, ioff, and the body current of the off device |
| floor | drain, gate and source at VDD, body at -VSB | two junctions at VDD + VSB |
| source junctions | drain, gate and source at 0, body at -VSB | two junctions at VSB |

| Column | Unit | Meaning |
|---|---|---|
| vth | V | constant-current threshold magnitude. Blank at VSB = 1.0 V, which is never a fitting point |
| slope | V/decade | weak-inversion slope of the channel current (drain less body current) at \|VDS\| = VDD, fitted over 150 mV from the first gate voltage at which the channel current stands ten times clear of the body current, and at most up to 100 mV below the saturated threshold |
| i0 | A/um | the same fit referred to vth, so that I = i0 W 10^((VGS - vth)/slope) (1 - exp(-VDS/vT)) gives the channel current at \|VDS\| = VDD |
| ion | A/um | drain current at \|VGS\| = \|VDS\| = VDD |
| ioff | A/um | drain current at VGS = 0, \|VDS\| = VDD |
| gidl | A/um | body current of the off device less its drain junction at VDD + VSB and its source junction at VSB |
| floor | A/um | one junction reverse-biased by VDD + VSB, gmin included |

At -40 C the floor column is the gmin current (1e-15 S times the junction voltage). The fits and extractions are in `reusablewellsizer.calibrate` and the interpolation between widths (in 1/W, and in log for currents) in `reusablewellsizer.tables`. A table with a missing column, a garbled number, a repeated row, an unknown bias or a blank threshold at a fitting bias is refused.

The junction parameters of the tub (p-well to deep n-well, deep n-well to substrate and n-well to substrate) are read from the kit's diode cards (`sky130_fd_pr__model__parasitic__diode_pw2dn`, `..._ps2dn` and `..._pd2nw` in combined/continuous/models_diodes.spice) by `reusablewellsizer.kit.junction`, with the corner's parameters resolved. At tt the p-well to deep n-well junction gives 0.382 fF/um2 and 0.374 fF/um of sidewall. A test checks the parsed card against an ngspice capacitance of a 100 um2 diode at 0 V and 1 V of reverse bias.

## Batch runs

`reusablewellsizer.spice.run_batch` runs decks through a `concurrent.futures` executor, by default a process pool with one worker per core. Each run has its own folder with its deck, a .spiceinit that sets `num_threads=1` and the sign-off tool's ngspice settings, and its log. A batch larger than its count limit is refused before it starts. A non-zero exit, an error line in ngspice's output, a measure that fails or is never printed, a value that is not finite, a listed output file that is missing and a time-out each raise an error naming the run.

With a cache folder, a run is served from the cache when its key matches. The key hashes the deck, every file that it includes through .include and .lib (recursively, with the .lib section), the .spiceinit and the ngspice version, so a changed include or model file gives a new run (design review R12). A failed run is never stored.

## Equations

`reusablewellsizer.physics` holds one function per quantity of the plan's equations. Each has a test against a hand calculation at one point and tests of missing and garbled inputs (tests/test_physics.py).

| Quantity | Function |
|---|---|
| threshold shift | `threshold_shift`, `threshold`, and `fit_body_effect` through three points |
| subthreshold and floor leakage | `subthreshold_current`, `floor_current`, `off_current` |
| well capacitance | `junction_capacitance`, `junction_charge`, `Junction`, `well_load`, `well_charge`, with Magic's 0.12 fF/um2 area term as an option and the ring-to-hole junction counted twice |
| driver settling | `settling_time`, the integral of C(V)/I(V) over the path to the 10% band |
| bitline split | `split_time` under a time-varying read current, `read_current` |
| pulse energy | `pulse_energy` |

The read SNM and write-trip estimates are numeric: `reusablewellsizer.cellmodel` builds each device's current from its table row and solves the cell's transfer curves, and `reusablewellsizer.sizer` searches widths and calibrated lengths against them at nine corners and two supplies, as described in the study Bitcell sizing. The closed forms of `reusablewellsizer.sizing` are kept with their tests, but no longer size the cell. The subthreshold equation with the ff and 100 C table was compared with ngspice for a 1 um pfet at L = 0.15 and 0.25 um (tests/test_tables.py). It gave 14.2 nA and 4.68 pA against 14.7 nA and 3.90 pA simulated, a ratio between the lengths of 3030 against 3780, where a W/L law with one threshold would give 1.7 (design review R11).

## Threshold shift

`wellsizer size` writes build/sizing/vth_prediction.json during the build. For the cell's pull-down, access and pull-up at each corner it fits VTH = VTH0 + gamma (sqrt(2phiF + VSB) - sqrt(2phiF)) exactly through the table's thresholds at VSB of 0, 0.25 and 0.5 V, interpolated to the device's width, and predicts the shift at 1.0 V.

The vth testbench (benches/vth.sp, run by signoff as the command `build/venv/bin/python benches/vth_run.py`) reads the three device sizes from the extracted netlist of dlc6t_tile, sweeps kit devices of those sizes at VSB of 0 and 1.0 V with |VDS| = 50 mV, and takes the constant-current threshold at 100 nA x W/L. It fails when the prediction file is missing, is for another corner or for other sizes, or when a measure fails.

| Printed | Meaning |
|---|---|
| shift_n_mv, shift_ax_mv, shift_p_mv | simulated shift of the pull-down, access and pull-up |
| predicted_n_mv, predicted_ax_mv, predicted_p_mv | the sizer's shift, uncorrected |
| error_n_pct, error_ax_pct, error_p_pct | \|predicted - simulated\| / simulated |
| shift_error_pct | the largest of the three errors, the figure of sizer_vth_shift_error |

At the present sizes (pull-down and access 1.47/0.25 um, pull-up 1.04/0.15 um) `signoff run signoff/dlc8x8.toml` on the tree of commit ac375ed gave the figures below, in mV and %. The pull-down and the access have the same size, so their rows are the same device.

| Corner | Pull-down, simulated / predicted | Access, simulated / predicted | Pull-up, simulated / predicted | shift_error_pct |
|---|---|---|---|---|
| tt, 25 C | 184.8 / 187.9 | 184.8 / 187.9 | 151.0 / 162.3 | 7.52 |
| ss, -40 C | 185.9 / 188.3 | 185.9 / 188.3 | 135.7 / 146.9 | 8.30 |
| ss, 100 C | 188.9 / 191.4 | 188.9 / 191.4 | 183.4 / 190.6 | 3.92 |
| ff, -40 C | 181.8 / 186.0 | 181.8 / 186.0 | 118.6 / 135.0 | 13.81 |
| ff, 100 C | 185.3 / 188.6 | 185.3 / 188.6 | 164.0 / 175.2 | 6.83 |

The prediction lies 2 to 17 mV above the simulation for every device at every corner, so the three-point fit bends too little between 0.5 V and 1.0 V. The error is largest for the pfet at ff and -40 C, where it is 13.8 % against the row's 25 %.
