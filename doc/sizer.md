# Sizer core

The sizer stands on device tables that ngspice measures at every corner, on written equations whose errors are tested, and on a batch runner that never turns a failed run into a number. `wellsizer calibrate` writes the tables, `wellsizer size` sizes the bitcell from them, predicts the threshold shift under reverse body bias and predicts how fast the well drivers settle a selected row's wells, and the vth testbench compares the threshold prediction with ngspice in every `signoff run`.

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

## Well settling

`wellsizer size` also writes build/sizing/wells.json: the settling of a selected row's wells that `reusablewellsizer.wellsettle` predicts for the drivers at the defaults of `DriverSizes`, at every corner of the specification, and two proposals of widths. The settling time is that of well_settling, from the 50 % point of WL's rise to the last time either well lies more than 10 % of its swing from its target (NW to VDD, PW to VSS), with RS and WL rising together and RBBALL low.

| Key | Content |
|---|---|
| sizes | the `DriverSizes` of the prediction |
| corners | per corner nw_settle_ns, pw_settle_ns, settle_ns (the larger), stages_ns and select_current_ua |
| proposal | widths of NSINK, NCAS, NDIODE, NPUSH, PSOURCE, PSOURCEB, PCAS, PDIODE and PPUSH, with the same figures per corner, met and the corners missed |
| proposal_with_core | the same with the core's select path (SAN, SBN, SLP, SLPB and STN, those that the drivers hold) free as well |

### Device curves

The calibration tables hold the 50 mV threshold, the weak-inversion fit and the current at \|VGS\| = \|VDS\| = VDD, which do not describe the moderate inversion and the low drain voltages in which the drivers' select paths settle. An EKV form fitted to i0, slope and ion alone (tried in a scratch script, not kept) was off from ngspice at gate voltages of 0.7 to 1.0 V by up to a factor of 5.4 for an nfet 1/0.15 um and 98 for a pfet 1/0.15 um, both at ss and -40 C. `wellsizer curves` therefore sweeps the drain current of the select paths' kinds and lengths at every corner of the specification, one ngspice process per corner, and writes data/curves/CORNER_currents.csv and CORNER_charges.csv.

| Kind | Length (um) | Widths (um) | Reverse body bias (V) |
|---|---|---|---|
| nfet | 0.15 | 0.5, 1, 5, 20 | 0, 0.25, 0.5 |
| nfet | 0.5 | 1, 4 | 0, 0.25, 0.5 |
| pfet | 0.15 | 1, 6, 20 | 0, 0.25, 0.5 |
| pfet | 0.18 | 2, 8, 20, 60 | 0 |
| pfet_lvt | 0.5 | 4, 12, 40 | 0, 0.25, 0.5 |

The current is tabulated per um at \|VGS\| from 0 to 1.5 V in 50 mV steps and 14 drain voltages from 25 mV to 2.0 V, with contacted ends as in the drivers. It is read in log between gate voltages, linearly between drain voltages (0 A at 0 V) and body biases, and between widths in 1/W on the log of the current per um, as the calibration tables are read. The length is an input of every reading, and a length without curves is refused. The charges give, for every kind, the gate capacitance per um2 and per um of width in each quarter of a swing to VDD (from a device of the shortest length and one 1 um long), a contacted drain's capacitance per um of width and per end (1 and 4 um wide), and the gate-to-body capacitance of a device without drawn diffusion, as the cells are.

At \|VGS\| = \|VDS\| = VDD the curves give the calibration tables' ion within 0.1 % at the widths that both hold. ngspice operating points of a pfet 8/0.18 um, a pfet_lvt 12/0.5 um at 0.3 V of body bias and an nfet 2/0.5 um, each between the grid's points, lie within 3 % of the curves, and the gate charge of an nfet 3/0.5 um within 5 % (tests/test_curves.py).

### Equations

The wells move after the core's select path has switched and the mirror's gate node has reached its operating point. Each stage is timed by `physics.settling_time`, t = integral of C(V)/I(V) dV from the stage's start to within 10 % of its swing, with C and I solved at 41 points of the path, and the stages add up.

| Stage | Node | Current from | Path |
|---|---|---|---|
| selb | selb | SBN and SAN in series, RS and rbn at VDD | VDD to VSS |
| sel | sel | SLPB and SLP in series, selb at VSS | VSS to VDD |
| selp | selp | STN, sel at VDD | VDD to VSS |
| nd | nd | NSINK and NCAS against the diode NDIODE, NW at VNWELL | VNWELL to where the sink's and the diode's currents agree |
| pd | pd | PSOURCEB, PSOURCE and PCAS against PDIODE, PW at VPWELL | VPWELL to where they agree |
| NW slew | NW | NPUSH and NDIODE | VNWELL to VDD |
| PW slew | PW | PPUSH and PDIODE | VPWELL to VSS |

nw_settle_ns is n_core + nd + NW slew and pw_settle_ns is p_core + pd + PW slew, where the core's share follows the gates of NSINK and PSOURCE: n_core is selb + sel for a sink on sel (a24) and nothing for a sink on RS with NSINKB on rbn in series (a25), and p_core is selb + sel + selp for a source on selp (a24) and selb for a source on selb (a25). A stage whose node the drivers do not hold is 0, and a device group of the proposals that the drivers do not hold is left out. A stack's current at a far-end voltage comes from solving each device's drain voltage in turn from the rail, with its gate and body at their selected levels and its body bias taken from the node below it. A well's current is the stack's current through the diode, at the well's own level, plus the output device's current at the diode's gate voltage and the well's distance from its rail. select_current_ua is the sink's and the source's current with NW at VDD and PW at VSS.

A core node's load is every gate on it at its voltage to its source, and every drawn drain and source on it. The input's edge first kicks the node the wrong way by the overlap (half the gate's edge term) of every device that the input drives on the node, times VDD, over the node's load. A well's load is

- the tub junctions from the kit's cards at the corner's process and temperature, cj and cjsw scaled by (1 + cta dT) and (1 + ctp dT) and pb and php lowered by tpb dT and tphp dT, dT above 27 C, with the areas and perimeters of the drawn row tub of eight cells (`row_junctions`), as the wells bench loads them. The p-well junction lies between both wells and is opposed in both loads, its bias running from VNWELL - VPWELL to VDD as both wells move by the same share of their swings,
- the drawn junctions of the drivers' devices on the well, and the gate-to-body capacitance of the cells' devices,
- the mirror gate node's capacitance to nets that stay still (the output device's overlap to its drain and the node's junctions over other bodies) times the mirror's gain, the well's current over the diode's, because the stack charges that node while it follows the well.

Not modeled are the slope of a stage's input (each stage starts from its input's 10 % point with the input at its final level), the coupling of the first well to move onto the other through the p-well junction while the other's driver is still off, NRESET, NHOLD and the return mirrors, the intermediate nodes of the stacks and WL's coupling onto PW (0.15 V at tt in ngspice).

### Comparison with ngspice

`benches/studies/well-settling/settle.py --folder F` runs the row with its drivers (cells/dlc_row8_drv.spice) on the drawn row tub's junctions, VDD 1.0 V, VNWELL 2.0 V and VPWELL -1.0 V, RBBALL low, every bitline at VDD and every cell's Q low. Both wells start on their dormant rails (.ic), and RS and WL rise together from 0 to 1.0 V in 0.1 ns. The deck is run to 60 ns with a step of 5 ps, one ngspice process per corner. At commit db1e260 (`--workers 3`) it gave the figures below in ns. The error is \|predicted - simulated\| / simulated.

| Corner | NW simulated / predicted | PW simulated / predicted | settle simulated / predicted | Error of settle (%) | Larger error of one well (%) |
|---|---|---|---|---|---|
| tt | 6.54 / 7.03 | 4.63 / 4.51 | 6.54 / 7.03 | 7.6 | 7.6 |
| ss_cold | 15.80 / 16.72 | 23.30 / 20.98 | 23.30 / 20.98 | 10.0 | 10.0 |
| ss_hot | 7.44 / 8.02 | 4.15 / 4.37 | 7.44 / 8.02 | 7.9 | 7.9 |
| ff_cold | 6.55 / 6.79 | 6.47 / 6.00 | 6.55 / 6.79 | 3.7 | 7.2 |
| ff_hot | 4.28 / 4.72 | 2.34 / 2.63 | 4.28 / 4.72 | 10.4 | 12.1 |

The drivers of a24, the defaults of `DriverSizes` until commit 8e2383e, settle in 4.3 to 23.3 ns, above the 3.0 ns of well_settling at every corner. The core alone takes 1.5 to 10.5 ns before NSINK is fully on (sel at 90 %), simulated and predicted within 10 % of each other at every corner. The select current is predicted at 26.2 uA at tt, against 24.8 uA that ngspice draws from VDD with the drivers selected and unloaded (tests/test_wellsettle.py). Before the drawn row existed, the same study at commit 5bc1055 loaded the wells with eight tiles' tub junctions, which are larger than the drawn row's, and gave 6.1 to 23.5 ns with errors of settle within 9.4 %.

With the drivers of a25 (commit 8e2383e), `settle.py --folder F --workers 4` at commit 0cf02e1 gave the figures below in ns. The n-well at ss and -40 C is predicted 30 % late, past the 25 % of sizer_settling_error for one well, while the larger of the two wells is within 13 % at every corner; `signoff run signoff/dlc8x8.toml --only spec -j 4` at 8e2383e gave sizer_settling_error 5.96 to 13.0 %.

| Corner | NW simulated / predicted | PW simulated / predicted | settle simulated / predicted | Error of settle (%) | Larger error of one well (%) |
|---|---|---|---|---|---|
| tt | 4.09 / 4.45 | 2.07 / 1.95 | 4.09 / 4.45 | 8.9 | 8.9 |
| ss_cold | 5.06 / 6.59 | 12.68 / 11.03 | 12.68 / 11.03 | 13.0 | 30.2 |
| ss_hot | 5.12 / 5.48 | 1.71 / 1.84 | 5.12 / 5.48 | 7.1 | 7.4 |
| ff_cold | 3.40 / 3.60 | 3.24 / 2.78 | 3.40 / 3.60 | 5.9 | 14.1 |
| ff_hot | 3.01 / 3.38 | 1.02 / 1.19 | 3.01 / 3.38 | 12.3 | 17.1 |

### Proposals

The search moves one group of devices at a time by one step of a ladder of ratio 1.414 through the drawn width, within the curves' widths, and takes the step that most lowers the summed excess of settle_ns over 3.0 ns at the corners still in reach. A corner at which no single step helps is left out of reach, and no later step may slow it again. Once every corner in reach is within 3.0 ns, steps that keep it so and lower the largest select current are taken. Lengths stay as drawn. `make size` at commit db1e260, on the drivers of a24, gave the widths below (um), and the same study run with `--proposal proposal` and `--proposal proposal_with_core` on that build/sizing/wells.json gave the simulated figures.

| Devices | Drawn | proposal | proposal_with_core |
|---|---|---|---|
| NSINK (sink_w) | 1.0 | 1.0 | 1.41 |
| NCAS (cas_w) | 1.0 | 4.0 | 1.41 |
| NDIODE (diode_w) | 8.0 | 2.0 | 2.0 |
| NPUSH (out_w) | 20 | 14.14 | 20 |
| PSOURCE and PSOURCEB (p_source_w) | 6.0 | 12.0 | 16.97 |
| PCAS (p_cas_w) | 12 | 4.24 | 4.24 |
| PDIODE (p_diode_w) | 0.5 | 0.5 | 0.5 |
| PPUSH (p_out_w) | 20 | 5.0 | 5.0 |
| SAN and SBN (no field) | 0.84 | | 19.01 |
| SLP and SLPB (select_p_w) | 1.0 | | 16.0 |
| STN (start_n_w) | 0.5 | | 1.41 |

| Corner | proposal: settle simulated / predicted (ns) | select current (uA) | proposal_with_core: settle simulated / predicted (ns) | select current (uA) |
|---|---|---|---|---|
| tt | 4.43 / 4.18 | 26.5 | 2.15 / 2.24 | 25.9 |
| ss_cold | 16.90 / 14.33 | 6.4 | 7.08 / 5.27 | 7.5 |
| ss_hot | 4.52 / 4.46 | 27.4 | 2.47 / 2.55 | 25.4 |
| ff_cold | 5.27 / 4.66 | 22.9 | 2.13 / 2.11 | 24.4 |
| ff_hot | 2.62 / 2.67 | 50.7 | 1.58 / 1.71 | 45.9 |

The select path alone cannot meet 3.0 ns. At the four corners other than ff and 100 C the core takes 2.6 to 10.3 ns before NSINK is fully on (predicted, sel at 90 %), which leaves at most 0.4 ns for the mirrors, so the proposal meets the target at ff and 100 C only. With the core free as well, the proposal meets 3.0 ns at four corners in both the prediction and ngspice. At ss and -40 C no single step within the curves' widths brought it closer, and it settles in 7.08 ns simulated: there the pfets of the select pull-up and of the p-side source have a threshold near VDD, and sel and selp take 2.7 and 3.2 ns in ngspice. With these widths the p-well's prediction is 26 % early at ss and -40 C and at ff and -40 C. In ngspice pd starts to rise only once selp is near VSS, while the n-well, falling at the same time, pulls the p-well down through their junction. The proposals' dormant power and oxide voltage are not predicted; their runs on the shifter and row benches are attempts 1 and 7 of the study Word-line pulse of a row.

For a25, `make size` at 8e2383e proposes with the core NSINK and NSINKB 2.83, NCAS 1.41, NDIODE 2.25, NPUSH 14.14, PSOURCE and PSOURCEB 16.97, PCAS 4.24, PDIODE 0.5, PPUSH 3.54 and SAN and SBN 4.0 um, predicted to meet 3.0 ns at every corner (2.99 ns at ss and -40 C). In ngspice it settles in 1.85, 4.38, 2.29, 1.53 and 1.45 ns at tt, ss and -40 C, ss and 100 C, ff and -40 C and ff and 100 C, but puts 1.170 V across NDIODE and draws 1.06 of the dormant budget at ff and 100 C (attempt 7 of the study Word-line pulse of a row), neither of which the search sees.
