# Bitcell sizing

The cell is a 6T cell of `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8`. Its sizes come from `wellsizer size` (`reusablewellsizer.sizer`), which chooses the three widths and, among the calibrated lengths 0.15, 0.25 and 0.5 um, the three lengths, on a numeric estimate of the read butterfly and the write trip whose device currents are read from the calibration tables. The sizes are written to build/sizing/sizes.json and committed as data/sizes.json, which the netlist and layout generators read. signoff's rebuilt check holds the two files equal, so a change of the equations or the tables shows until `make sizes` copies the new sizes.

| Device | W (um) | L (um) |
|---|---|---|
| pull-down | 1.47 | 0.25 |
| access | 1.47 | 0.25 |
| pull-up | 1.04 | 0.15 |

The cell holds at the five corners of the specification and at the kit's skewed sections (sf, the fast nfet with the slow pfet, and fs, the reverse, each at -40 C and 100 C), at VDD 1.0 V and 0.8 V, as described under Skewed sections and 0.8 V. It is 2.83 um along the row and 4.715 um from rail to rail, against 2.58 um by 3.855 um for the sizes of attempt 14, so the cell's area grew by 34 % and the tile's from 33.59 to 42.38 um2. Earlier sizes and the reasons for leaving them are recorded under Attempts.

## Read SNM testbench

The snm testbench holds the cell in the selected state of a read: NW at VDD, PW at VSS, WL and both bitlines at VDD. Q is forced through 1 mOhm and swept from 0 to VDD in 0.5 mV steps while QB is read, then `alter` opens that resistor to 1 TOhm, closes the one on QB, and QB is swept while Q is read. Both sweeps run in one ngspice process on one instance, so they share one mismatch draw. Swapping the order of the two sweeps in the deck of one run (tt, seed 5) gave the same lobes to the last printed digit, so `alter` does not draw again.

The post script passes the run folder to `reusablewellsizer.snm`. It turns both curves by 45 degrees, so that every inscribed square has its diagonal along the new u axis with one corner on each curve, and takes the side of the square as the gap in u over sqrt(2). The lobes are the stretches between the places where the curves meet, and the pair on either side of the metastable crossing is taken. The figure is the smaller side.

| Printed | Meaning |
|---|---|
| read_mv | smaller of the two squares, the figure of the read_snm row |
| lobe_low_mv | square of the lobe with Q low and QB high |
| lobe_high_mv | square of the lobe with Q high and QB low |

A missing, empty, short or unparsable sweep, a sweep column that does not rise, a sweep that stops short of 0 to VDD, and a pair of curves without two lobes all end the script with an error and no figure. The same search is `wellsizer snm FOLDER`.

Curves with sharp kinks sampled at 0.5 mV off the kinks lose about 0.3 mV of square (the margin_79 and margin_81 test cases). On simulated curves the result changed by less than 0.01 mV between steps of 0.25 mV and 1 mV.

## Write testbench

The write testbench holds the cell in the selected state (NW at VDD, PW at VSS, WL at VDD) and lowers one bitline from VDD to 0 in 0.5 mV steps of a dc sweep while the other bitline stays at VDD. A `.nodeset` picks the state at the first point, with Q high while BL is lowered, and the sweep follows that state from point to point until it no longer exists. The bitline voltage at which Q falls below QB is the trip point of writing a 0 into Q. `alterparam` then turns the nodeset round, `reset` rebuilds the circuit, and BLB is lowered with QB high. Both sweeps run on one instance in one ngspice process. Swapping the order of the two sweeps in the deck (tt, 3 samples) gave the same trip points to the last printed digit, so `reset` does not draw the mismatch again.

The post script passes the run folder to `reusablewellsizer.write`, which interpolates the crossing of Q and QB between the last row that holds and the first that has flipped. A higher trip point is an easier write.

| Printed | Meaning |
|---|---|
| trip_q_mv | BL at which a 0 is written into Q |
| trip_qb_mv | BLB at which a 0 is written into QB |
| trip_mv | smaller of the two, the figure of the cell |

The high node must lead the other by at least half the starting bitline voltage on the first row, and trail it by as much on the last. A sweep that starts in the other state, a cell that never flips, flips back or does not end in the written state, and a missing, empty, short or unparsable file, or one whose bitline does not fall from VDD to 0, all end the script with an error and no figure. The same search is `wellsizer write FOLDER`. Every run below started in the intended state on both sweeps.

On tt samples 1 to 3, dc steps of 1, 0.5, 0.25 and 0.1 mV gave trip points within 0.5 mV of each other (`ngspice -b` on copies of the run decks with the step changed). A transient in which BL falls from VDD to 0 in 4 us and in 16 us flipped sample 1 at 263.3 mV and 264.2 mV, which approach the 264.8 mV of the dc sweep from below as the ramp slows.

The specification has no write row, so `signoff run` lists the bench as not run and CI does not run it. `make write` runs it on the extracted tile at every corner at 1.0 V and 0.8 V. Mean and sigma (n - 1) below are taken over the trip_mv lines of the runs' post logs. Each sample has the same seed at every corner.

## Estimate

`wellsizer size` evaluates the estimate at nine corners (the specification's five and the four skewed ones) and at VDD 1.0 V and 0.8 V. Each device's current is a smooth form that runs from weak to strong inversion and from the linear region to saturation, Is (ln^2(1 + e^((VGS - VT)/2S)) - ln^2(1 + e^((VGS - VT - n VDS)/2S))), with its threshold, slope, drain-induced shift and specific current taken from the device's own row of the corner's table (`reusablewellsizer.cellmodel`). The two half-cell transfer curves under read (WL and both bitlines at VDD) are solved by bisection and measured with the project's own SNM search (`reusablewellsizer.snm`), so a butterfly with a third stable state gives the small lobe beside it, as the testbench does. The write trip is the bitline voltage at which the stable state with the written node high vanishes. The sigma of each figure is the root sum of its sensitivities to the devices' thresholds times their Pelgrom sigmas (Mismatch, below).

At every corner and supply the sizer requires

    read square - 3 sigma >= read limit + 10 mV      (80 mV at 1.0 V, 0 mV at 0.8 V)
    write trip - 3 sigma  >= 15 mV
    three crossings of the butterfly, and a loop gain of at least one where both nodes are equal

where the read square less 3 sigma is also taken no higher than the square with every threshold moved three sigma down the square's gradient, which shows a third stable state that a sigma from slopes would smooth over.

The allowances are the largest excess of the estimate over ngspice on the schematic cell without mismatch at the nine corners and both supplies (6.1 mV for the read and 11.0 mV for the write), rounded up to the next 5 mV. The objective is the active area of the six devices (width times length plus one contacted diffusion end each). The search takes each combination of lengths, widens the pull-up in fixed steps and, for each, finds the least access and pull-down widths on the 5 nm grid that meet every condition, and keeps the least area. On the committed tables it ended in 25 to 36 s on one core, by machine load.

### Mismatch

The pfet has sigma VT = AVT/sqrt(WL), with AVT = 5.856 mV um (`sw_mm_vth0_sky130_fd_pr__pfet_01v8` in combined/continuous/models_global.spice). The nfet (AVT = 3.356 mV um, `sw_mm_vth0_sky130_fd_pr__nfet_01v8`) has the same term multiplied in its `sky130_fd_pr__nfet_01v8` subcircuit in combined/continuous/models_fet.spice by `(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)`, which is 4.15 at 0.42/0.15 um. A minimum access therefore has a sigma of 55 mV, the 0.735 um access 28.1 mV and the 0.955 um pull-down 21.4 mV, and the access is the largest contributor to both margins.

## Estimate against simulation

The estimate at the present sizes (build/sizing/estimates.json, written by `make size` at commit ac375ed) against the extracted tile with 30 mismatch samples, from `signoff run signoff/dlc8x8.toml` (read at 1.0 V at the specification's corners) and `signoff run signoff/dlc6t_skew.toml` (every other figure), both on the tree of commit ac375ed. Figures are mean / sigma / mean - 3 sigma in mV, the estimate's mean being its figure without mismatch.

| Corner | VDD (V) | Read, estimate | Read, extracted | Write, estimate | Write, extracted |
|---|---|---|---|---|---|
| tt, 25 C | 1.0 | 237.0 / 7.2 / 215.4 | 237.8 / 4.5 / 224.1 | 235.8 / 9.2 / 208.2 | 231.8 / 8.2 / 207.3 |
| tt, 25 C | 0.8 | 194.9 / 7.2 / 173.4 | 202.9 / 4.5 / 189.4 | 149.8 / 10.0 / 119.7 | 143.8 / 8.8 / 117.5 |
| ss, -40 C | 1.0 | 225.5 / 7.4 / 203.5 | 225.1 / 4.6 / 211.5 | 262.2 / 10.5 / 230.8 | 265.6 / 9.6 / 236.9 |
| ss, -40 C | 0.8 | 186.2 / 7.2 / 164.8 | 189.0 / 4.8 / 174.4 | 185.2 / 10.2 / 154.5 | 186.3 / 8.4 / 161.2 |
| ss, 100 C | 1.0 | 251.4 / 7.1 / 230.0 | 247.2 / 4.6 / 233.5 | 206.9 / 9.3 / 179.1 | 215.7 / 7.9 / 192.0 |
| ss, 100 C | 0.8 | 209.5 / 7.5 / 187.1 | 210.2 / 4.4 / 196.9 | 121.4 / 9.8 / 91.9 | 117.4 / 8.2 / 92.8 |
| ff, -40 C | 1.0 | 226.9 / 7.0 / 205.8 | 230.1 / 4.5 / 216.7 | 260.7 / 9.7 / 231.7 | 250.1 / 9.0 / 223.0 |
| ff, -40 C | 0.8 | 189.2 / 7.1 / 167.8 | 196.6 / 4.5 / 183.1 | 174.7 / 9.9 / 144.8 | 173.3 / 8.6 / 147.5 |
| ff, 100 C | 1.0 | 262.3 / 7.2 / 240.8 | 253.9 / 4.2 / 241.2 | 197.4 / 9.4 / 169.2 | 212.9 / 7.7 / 189.9 |
| ff, 100 C | 0.8 | 222.8 / 6.7 / 202.8 | 215.5 / 3.9 / 203.8 | 109.2 / 9.4 / 80.9 | 106.3 / 7.7 / 83.0 |
| sf, -40 C | 1.0 | 186.1 / 7.1 / 164.8 | 189.8 / 4.6 / 176.1 | 358.9 / 10.3 / 328.1 | 358.0 / 8.9 / 331.2 |
| sf, -40 C | 0.8 | 150.4 / 7.1 / 129.1 | 154.5 / 4.8 / 140.1 | 271.8 / 10.2 / 241.3 | 264.0 / 8.2 / 239.5 |
| sf, 100 C | 1.0 | 219.9 / 7.6 / 197.3 | 213.6 / 4.6 / 199.7 | 277.0 / 9.8 / 247.7 | 285.5 / 8.2 / 261.0 |
| sf, 100 C | 0.8 | 178.6 / 6.8 / 158.2 | 179.3 / 4.5 / 165.7 | 192.5 / 10.1 / 162.3 | 189.6 / 8.5 / 164.2 |
| fs, -40 C | 1.0 | 265.2 / 7.2 / 243.6 | 263.1 / 4.5 / 249.7 | 173.3 / 9.1 / 146.1 | 169.9 / 8.2 / 145.3 |
| fs, -40 C | 0.8 | 222.7 / 7.1 / 201.3 | 229.4 / 4.4 / 216.2 | 88.3 / 10.1 / 58.1 | 93.5 / 9.2 / 66.0 |
| fs, 100 C | 1.0 | 288.4 / 6.6 / 268.5 | 280.5 / 3.9 / 269.0 | 129.9 / 9.3 / 101.9 | 151.5 / 7.6 / 128.7 |
| fs, 100 C | 0.8 | 230.8 / 6.1 / 212.6 | 223.6 / 4.0 / 211.7 | 43.0 / 9.3 / 15.1 | 44.9 / 7.6 / 22.1 |

The read estimate lies between 8.0 mV below (tt, 0.8 V) and 8.4 mV above (ff and 100 C, 1.0 V) the extracted mean, inside its 10 mV allowance, and its sigma lies 2 to 3 mV above the simulated one. The write estimate lies between 21.6 mV below (fs and 100 C, 1.0 V) and 10.6 mV above (ff and -40 C, 1.0 V) the extracted mean, inside its 15 mV allowance, and its sigma about 1.5 mV above. The binding conditions are the write at fs and 100 C and 0.8 V (estimate 43.0 mV, 15.1 mV less 3 sigma against an allowance of 15 mV) and the loop gain at sf and -40 C and 1.0 V, which the estimate puts at 1.0008 where both nodes are equal. The threshold shift that the same tables predict is compared with ngspice by the row sizer_vth_shift_error (Sizer core).

## Attempts

Attempts 1 to 4 and 6 to 12 used a copy of the project with a netlist of the listed sizes, run on the schematic with `signoff sim signoff/dlc8x8.toml snm --schematic --samples 30` and the same for the write bench, and with `--at vdd=0.8` where the last column has a figure. Attempts 6, 7, 8 and 11 ran at tt, ss and -40 C, ss and 100 C, and ff and -40 C, the others at all five corners. Attempt 5 is the write bench on the first sizes. Lengths are 0.15 um unless given. Read is the worst mean - 3 sigma of read_mv, write the lowest trip_mv of any sample (the worst corner was ss and 100 C in every attempt), both in mV.

| Attempt | Pull-down W | Access W | Pull-up W/L | Cause | Read at 1.0 V | Lowest write at 1.0 V | Lowest write at 0.8 V |
|---|---|---|---|---|---|---|---|
| 1 | 0.84 | 0.42 | 0.42/0.15 | the first drawn sizes | 142.4 | | |
| 2 | 0.45 | 0.42 | 0.42/0.15 | read estimate with a 40 mV margin | 107.2 (82.1 at 0.8 V) | | |
| 3 | 0.63 | 0.42 | 0.42/0.15 | probe between 1 and 2 | 130.3 | | |
| 4 | 0.65 | 0.42 | 0.42/0.15 | read estimate with a 70 mV margin, the first sizes | 131.9 | | |
| 5 | 0.65 | 0.42 | 0.42/0.15 | write bench on the first sizes | | 0.8, and one extracted sample not written | 7 of 150 not written |
| 6 | 0.65 | 0.42 | 0.42/0.30 | weaker pull-up | 13.9 | 55 | |
| 7 | 0.65 | 0.42 | 0.42/0.50 | weaker pull-up | -60.8 | 94 | |
| 8 | 1.0 | 0.65 | 0.42/0.30 | wider access, weaker pull-up | -87.7 | 188 | |
| 9 | 0.84 | 0.55 | 0.42/0.15 | wider access, cell ratio 1.53 | 146.5 | 95 | |
| 10 | 1.0 | 0.65 | 0.42/0.15 | wider access, cell ratio 1.54 | 156.4 | 137 | 39.8 |
| 11 | 1.3 | 0.84 | 0.42/0.15 | wider access, cell ratio 1.55 | 171.0 | 177 | |
| 12 | 1.02 | 0.68 | 0.42/0.15 | the write estimate with a least cell ratio at tt | 158.0 | 146.3 | 48.8 |
| 13 | 0.975 | 0.71 | 0.42/0.15 | `wellsizer size` on the first calibration tables | 169.3, extracted | 167.3, extracted | 70.8, extracted |
| 14 | 0.955 | 0.735 | 0.42/0.15 | `wellsizer size` after the slope fit moved next to the off state, described under Sizes of attempt 14 | 155.3 (151.6 extracted) | 163.8 (159.3 extracted) | 53.3, extracted |
| 15 | 0.955 to 3.0, L 0.15 | 0.42 to 2.0, L 0.15 to 0.5 | 0.42 to 0.6 / 0.15 to 0.5 | 72 sizes without mismatch on the schematic at the skewed sections and 0.8 V (`python3 benches/studies/skew/probe.py benches/studies/skew/grid.json`, report in benches/studies/skew/grid.txt) | at sf and -40 C at most 27.3 | | at fs and 100 C, without mismatch: from not written to 127.3 |
| 16 | 1.47, L 0.25 | 1.47, L 0.25 | 1.04/0.15 | `wellsizer size` on the numeric estimate at nine corners and both supplies, the present sizes | 211.5 extracted (176.1 at sf and -40 C) | 207.3 extracted | 22.1 at fs and 100 C, extracted |

Attempt 2 met the aim of 100 mV at 1.0 V but left only 82 mV at 0.8 V, so the read margin was raised to include the supply allowance. Attempt 5 showed that the first write estimate, the level of the high node with BL at 0, said nothing of the trip point, whose spread follows the access threshold. A longer pull-up (attempts 6 to 8) eased the write but collapsed the read margin at ff and -40 C, where the weak pfet lowers the trip point of the inverter. In the write bench some of their samples at ff and -40 C (2, 5 and 1 of 30) and one of attempt 7 at tt flipped and flipped back, which the post script refuses, so their write column counts only the samples that gave a figure. The pull-up therefore stays at the minimum and the access is widened instead. Attempts 9 to 11 bracket the access width, and attempt 12 is the closed-form choice at tt constants that the optimiser replaced.

Attempts 2 to 12 used closed forms with device constants from one dc sweep of 0.42/0.15 um devices at tt and 25 C (VTn 0.70 V, VTp 0.745 V, nfet over pfet gain ratio 2.5), which the calibration tables have replaced.

Attempts 13 and 14 are the optimiser's results on the calibration tables. Between them the fit of the weak-inversion slope in the tables moved from the whole range below the threshold to 150 mV next to the off state (so that the leakage equation holds at VGS = 0, design review R11), and the write estimate's pull-up sensitivity follows that slope. Attempt 13 ran on the extracted tile with `signoff run` (read_snm) and `signoff sim -j 4 signoff/dlc8x8.toml write --samples 30 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` with and without `--at vdd=0.8`. Its read sigma of 30 samples at ff and -40 C was 9.9 mV, against 16.5 mV at attempt 12 and 16.7 mV at attempt 14 on the same seeds. The cause was not traced. Attempt 14 is described under Sizes of attempt 14. Attempts 15 and 16 are described under Skewed sections and 0.8 V.

The first sizes are recorded in full below, because they were signed off on read_snm before the write bench existed.

### First sizes: read SNM

Pull-down 0.65 um, access and pull-up 0.42 um, all at 0.15 um. Schematic, `signoff sim -j 4 signoff/dlc8x8.toml snm --schematic --samples 30`:

| Corner | Mean (mV) | Sigma (mV) | Mean - 3 sigma (mV) |
|---|---|---|---|
| tt, 25 C | 217.6 | 26.9 | 137.0 |
| ss, -40 C | 228.7 | 27.0 | 147.7 |
| ss, 100 C | 239.3 | 26.6 | 159.4 |
| ff, -40 C | 200.4 | 27.0 | 119.5 |
| ff, 100 C | 207.0 | 26.9 | 126.4 |

The extracted tile gave 113.5 mV at ff and -40 C, which `.ci/run` at commit 1115eaa reproduced.

### First sizes: write


    signoff sim -j 3 signoff/dlc8x8.toml write --schematic --samples 30 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot

| Corner | Written | Mean (mV) | Sigma (mV) | Mean - 3 sigma (mV) | Lowest (mV) |
|---|---|---|---|---|---|
| tt, 25 C | 30 of 30 | 196.1 | 54.2 | 33.6 | 49.3 |
| ss, -40 C | 30 of 30 | 172.5 | 53.5 | 11.9 | 26.8 |
| ss, 100 C | 30 of 30 | 143.0 | 52.7 | -15.0 | 0.8 |
| ff, -40 C | 30 of 30 | 234.6 | 55.2 | 68.9 | 84.8 |
| ff, 100 C | 30 of 30 | 219.2 | 53.9 | 57.4 | 73.3 |

Sample 15 is the lowest at every corner. At ss and 100 C it flips only with BL at 0.5 to 1.0 mV. With 300 samples at that corner (`signoff sim -j 3 signoff/dlc8x8.toml write --schematic --samples 300 --corner ss_hot`) every sample writes, the mean is 144.6 mV, sigma 46.9 mV and mean - 3 sigma 3.9 mV, and the three lowest samples are 0.8, 8.3 and 17.8 mV.

#### Extracted tile at 1.0 V

The layout built by `make all` in a copy of the project at commit b66e31d, simulated on Magic's extraction with

    signoff sim -j 3 signoff/dlc8x8.toml write --samples 30 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot

| Corner | Written | Mean (mV) | Sigma (mV) | Mean - 3 sigma (mV) | Lowest (mV) |
|---|---|---|---|---|---|
| tt, 25 C | 30 of 30 | 193.2 | 52.4 | 35.9 | 44.3 |
| ss, -40 C | 30 of 30 | 169.6 | 50.8 | 17.1 | 23.3 |
| ss, 100 C | 29 of 30 | 145.3 | 44.2 | 12.7 | not written (sample 15) |
| ff, -40 C | 30 of 30 | 231.2 | 53.0 | 72.3 | 79.8 |
| ff, 100 C | 30 of 30 | 216.3 | 52.6 | 58.4 | 67.8 |

Sample 15 at ss and 100 C does not write a 0 into Q. With BL at 0 its Q stays at 0.833 V and QB at 0.067 V, and its QB side trips at 46.8 mV. The figures of that row are over the 29 samples that wrote, whose lowest is 73.8 mV, so they flatter the corner.

#### Schematic at 0.8 V

    signoff sim -j 3 signoff/dlc8x8.toml write --schematic --samples 30 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at vdd=0.8

| Corner | Written | Mean (mV) | Sigma (mV) | Mean - 3 sigma (mV) | Lowest (mV) |
|---|---|---|---|---|---|
| tt, 25 C | 29 of 30 | 116.8 | 47.7 | -26.2 | not written (sample 15) |
| ss, -40 C | 29 of 30 | 104.5 | 44.9 | -30.4 | not written (sample 15) |
| ss, 100 C | 26 of 30 | 67.1 | 40.6 | -54.8 | not written (samples 1, 15, 24, 26) |
| ff, -40 C | 30 of 30 | 154.6 | 55.3 | -11.2 | 4.8 |
| ff, 100 C | 29 of 30 | 120.3 | 47.0 | -20.7 | not written (sample 15) |

The unwritten samples keep their high node between 0.72 V and 0.80 V with the bitline at 0. Sample 15 fails on the Q side at every one of these corners and on both sides at ss and 100 C, and samples 1 and 26 fail on the QB side. Means and sigmas are again over the samples that wrote.

## Skewed sections and 0.8 V

The project holds the tile at the kit's skewed sections and at 0.8 V in a configuration of its own, signoff/dlc6t_skew.toml, which `make test` runs whole after the specification's. Its corners are sf and fs at -40 C and 100 C and the specification's five, and its benches are the snm and write benches with 30 fixed-seed samples.

| Row | Figure | Bound | Corners and supply |
|---|---|---|---|
| read_snm_skewed | read SNM, mean - 3 sigma | at least 80 mV | sf and fs at -40 C and 100 C, 1.0 V |
| read_snm_low_supply | read SNM, mean - 3 sigma | at least 0 mV | all nine, 0.8 V |
| write_every_sample | write trip of every sample | at least 0 mV | all nine, 0.8 V and 1.0 V |

These rows are the project's own and leave the specification's rows unchanged. A sample that is not written, or that flips into a third state, gives no figure and fails the run.

On the sizes of attempt 14 the configuration failed (`signoff run signoff/dlc6t_skew.toml` at commit 7b1d092). At sf and -40 C the read gave a mean of 106.9 mV with a sigma of 64.2 mV (-85.8 mV less 3 sigma, lowest sample 7.1 mV), and -34.5 mV less 3 sigma at 0.8 V, because some samples had a third stable state. At 0.8 V, 3 of 30 samples at fs and -40 C and 7 of 30 at fs and 100 C were not written, and one sample at sf and -40 C at each supply ended the write in a third state.

The kit's skewed sections are not inside the range that ss and ff span for each device type. In the calibration tables at -40 C, the 0.42/0.15 um nfet at sf has a threshold of 0.645 V and 107 uA/um of on-current, against 0.707 V and 96 uA/um at ff, and the pfet at sf has 1.045 V and 1.0 uA/um, against 0.955 V and 3.2 uA/um at ss. With the pfet's threshold above the supply, the pull-up of the high node holds only by weak-inversion current. As the input of a half-cell rises, the pull-down overcomes it early, and the output falls to the level at which the access device, gate at VDD and source on the node, supplies the pull-down's current. Both devices are then in weak inversion, where the gain of that divider is about 1/n whatever the widths, so the two curves meet a third time near mid-rail. The probe of attempt 15 confirms that the widths of the earlier cell cannot remove it. With the pull-up at 0.42/0.15 um no size gave more than 10.6 mV at sf and -40 C, and at 0.6/0.15 um no more than 5.8 mV. A longer pull-up raised it to 27.3 mV at most, but brought the third state to tt, ff and -40 C and sf and 100 C (3.0 to 20.2 mV).

A wider pull-up removes it, because at sf and -40 C the table's weak-inversion current factor i0 of the 0.42 um pfet is 17 times lower per um than that of the 1 um one (the kit's narrow-width terms). The numeric estimate found this, and `wellsizer size` picked the present sizes (attempt 16). The longer access (L 0.25 um) has a lower threshold than at 0.15 um in the kit's nfet (0.650 V against 0.711 V at 1 um width at fs and 100 C), and its larger area lowers its mismatch, so the write at fs and 0.8 V holds. On the present sizes `signoff run signoff/dlc6t_skew.toml` passes (commit ac375ed, SIGNOFF PASS), with the figures of the table under Estimate against simulation. Its least margins are a read of 140.1 mV less 3 sigma at sf and -40 C and 0.8 V, and a write of 22.1 mV less 3 sigma (lowest sample 26.8 mV) at fs and 100 C and 0.8 V. Every sample of every point gave a figure, so every sample wrote.

The cell stands close to a third state at sf and -40 C and 1.0 V. There the estimate puts the loop gain where both nodes are equal at 1.00 without mismatch, and ngspice on the schematic at 1.20, and the estimate gives the logarithm of that gain a sigma of about 0.56 under mismatch. Requiring the gain to clear one by three of those sigmas found no sizes with widths up to 3 um, so the sizer requires a gain of at least one without mismatch and reports the sigma. The 30 extracted samples there all gave two lobes, with a read of 189.8 mV mean and 4.6 mV sigma. With 300 samples (`signoff sim signoff/dlc6t_skew.toml snm --samples 300 --corner sf_cold` at commit 7b6cf1f) one sample, number 142, had a third stable state and a read of 0.6 mV, while the other 299 read 172.6 mV or more. The row still holds (154.6 mV less 3 sigma over 300 samples, 140.8 mV at 0.8 V, where every sample had two lobes), but that sample is a failed cell, and the cell does not yet meet the rule that no sample has a third state at that corner. The skew configuration holds that rule as its own row, read_snm_every_sample (every one of 300 samples at sf and -40 C reads at least 80 mV), which stays on signoff/pending with the figure above.

A cell with a third stable state is a failed cell. The snm search reports the small lobe beside the third state, which fails every read row, and `tests/test_snm.py::test_third_stable_state_gives_the_small_lobe` holds that reading on a five-crossing butterfly whose square is 50 mV by hand.

## Sizes of attempt 14

The runs below were made on the sizes and layout of commit 12ff026 (pull-down 0.955 um, access 0.735 um, pull-up 0.42 um), the extracted tile's layout built by `make`, using `signoff sim -j 4 signoff/dlc8x8.toml snm --samples 30 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` and the same for `write`, with `--schematic` for the schematic columns and `--at vdd=0.8` for the low supply. Every sample wrote and every read had two lobes. Figures are mean / sigma / mean - 3 sigma / lowest sample, in mV.

### Read SNM

| Corner | Schematic, 1.0 V | Extracted, 1.0 V | Extracted, 0.8 V |
|---|---|---|---|
| tt, 25 C | 210.4 / 14.5 / 166.7 / 174.7 | 213.1 / 16.5 / 163.5 / 166.2 | 182.1 / 16.8 / 131.8 / 133.4 |
| ss, -40 C | 210.1 / 14.8 / 165.7 / 173.4 | 212.8 / 16.7 / 162.8 / 165.0 | 181.6 / 17.0 / 130.5 / 132.7 |
| ss, 100 C | 220.4 / 14.6 / 176.6 / 184.4 | 223.1 / 16.4 / 173.8 / 176.4 | 190.0 / 16.5 / 140.6 / 142.5 |
| ff, -40 C | 198.9 / 14.5 / 155.3 / 163.1 | 201.6 / 16.7 / 151.6 / 154.0 | 171.7 / 17.0 / 120.6 / 122.0 |
| ff, 100 C | 209.8 / 14.6 / 165.9 / 173.4 | 212.4 / 16.1 / 164.2 / 166.6 | 182.5 / 16.2 / 133.9 / 135.3 |

### Write trip

| Corner | Schematic, 1.0 V | Extracted, 1.0 V | Extracted, 0.8 V |
|---|---|---|---|
| tt, 25 C | 250.6 / 26.9 / 169.9 / 179.3 | 243.9 / 29.2 / 156.3 / 172.3 | 148.7 / 30.2 / 58.3 / 71.3 |
| ss, -40 C | 259.1 / 27.7 / 175.9 / 188.8 | 251.0 / 30.6 / 159.1 / 169.8 | 172.1 / 29.8 / 82.7 / 95.3 |
| ss, 100 C | 234.3 / 26.6 / 154.5 / 163.8 | 228.2 / 28.7 / 141.9 / 159.3 | 126.9 / 29.3 / 39.0 / 53.3 |
| ff, -40 C | 269.5 / 27.3 / 187.7 / 197.8 | 262.4 / 29.7 / 173.2 / 188.3 | 173.1 / 30.9 / 80.3 / 91.8 |
| ff, 100 C | 251.5 / 26.5 / 171.9 / 181.3 | 245.8 / 28.3 / 160.8 / 179.3 | 131.8 / 28.8 / 45.4 / 61.3 |

The cell writes at every corner with mean - 3 sigma of at least 141.9 mV at 1.0 V and 39.0 mV at 0.8 V, and reads with mean - 3 sigma of at least 151.6 mV at 1.0 V and 120.6 mV at 0.8 V. Against attempt 12 the worst extracted read at 1.0 V fell by 1.0 mV and the lowest written sample at 0.8 V rose from 44.8 to 53.3 mV, while mean - 3 sigma of the write at 0.8 V fell from 40.7 to 39.0 mV because the sigma grew from 27.8 to 29.3 mV.

### 300 samples

The extracted tile on the sizes of commit 12ff026, with `signoff sim -j 5 signoff/dlc8x8.toml snm --samples 300 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` and the same for `write`, at 1.0 V. Every sample wrote and every read had two lobes. Figures are mean / sigma / mean - 3 sigma / lowest sample, in mV.

| Corner | Read SNM | Write trip |
|---|---|---|
| tt, 25 C | 213.8 / 14.2 / 171.1 / 166.2 | 249.0 / 26.1 / 170.6 / 172.3 |
| ss, -40 C | 213.5 / 14.3 / 170.5 / 165.0 | 256.4 / 28.2 / 171.9 / 169.8 |
| ss, 100 C | 223.8 / 14.2 / 181.1 / 176.4 | 233.1 / 25.5 / 156.5 / 159.3 |
| ff, -40 C | 202.3 / 14.2 / 159.6 / 154.0 | 267.6 / 26.9 / 187.0 / 188.3 |
| ff, 100 C | 213.1 / 14.0 / 171.0 / 166.6 | 250.7 / 25.0 / 175.7 / 179.3 |

## Sizes of attempt 12

The runs below were made in copies of the project at commit 4c66400 with the sizes of attempt 12 (pull-down 1.02 um, access 0.68 um, pull-up 0.42 um), the extracted tile's layout built by `make all`, using `signoff sim -j 3 signoff/dlc8x8.toml snm --samples 30 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` and the same for `write`, with `--schematic` for the schematic columns and `--at vdd=0.8` for the low supply. Every sample wrote and every read had two lobes. Figures are mean / sigma / mean - 3 sigma / lowest sample, in mV.

#### Read SNM

| Corner | Schematic, 1.0 V | Extracted, 1.0 V | Extracted, 0.8 V |
|---|---|---|---|
| tt, 25 C | 214.2 / 14.9 / 169.5 / 178.4 | 213.8 / 16.6 / 164.1 / 182.6 | 181.3 / 16.9 / 130.7 / 149.0 |
| ss, -40 C | 213.7 / 15.3 / 167.8 / 176.5 | 213.3 / 16.9 / 162.7 / 181.4 | 180.8 / 16.6 / 130.9 / 148.3 |
| ss, 100 C | 225.0 / 15.0 / 180.0 / 188.8 | 224.8 / 16.7 / 174.8 / 193.7 | 190.2 / 16.5 / 140.6 / 158.8 |
| ff, -40 C | 202.6 / 14.9 / 158.0 / 166.9 | 202.1 / 16.5 / 152.6 / 170.6 | 170.4 / 17.0 / 119.5 / 137.7 |
| ff, 100 C | 212.7 / 14.9 / 167.8 / 176.4 | 212.6 / 16.5 / 162.9 / 182.3 | 181.2 / 16.3 / 132.3 / 149.9 |

#### Write trip

| Corner | Schematic, 1.0 V | Extracted, 1.0 V | Extracted, 0.8 V |
|---|---|---|---|
| tt, 25 C | 241.2 / 29.2 / 153.6 / 162.8 | 239.0 / 27.9 / 155.4 / 159.8 | 148.0 / 28.1 / 63.8 / 67.8 |
| ss, -40 C | 250.6 / 29.8 / 161.1 / 173.3 | 249.0 / 27.6 / 166.3 / 169.8 | 172.5 / 27.5 / 90.0 / 94.3 |
| ss, 100 C | 224.2 / 29.0 / 137.3 / 146.3 | 222.1 / 27.8 / 138.6 / 143.3 | 124.2 / 27.8 / 40.7 / 44.8 |
| ff, -40 C | 261.3 / 29.5 / 172.8 / 182.3 | 259.1 / 28.0 / 175.1 / 178.8 | 173.7 / 28.4 / 88.4 / 92.8 |
| ff, 100 C | 244.9 / 28.9 / 158.3 / 167.8 | 243.0 / 28.0 / 158.9 / 164.3 | 131.4 / 27.8 / 47.9 / 52.3 |

The cell writes at every corner with mean - 3 sigma of at least 138 mV at 1.0 V and 40 mV at 0.8 V, and reads with mean - 3 sigma of at least 152 mV at 1.0 V and 119 mV at 0.8 V. Without mismatch at tt (`signoff sim signoff/dlc8x8.toml write --schematic --corner tt`) both trip points are 250.8 mV against 173.3 mV from the estimate, which is 77 mV (31 %) low, as it was for the first sizes. The estimate's write sigma of 32.7 mV compares with 27.6 to 29.8 mV simulated, and its read S - 3 sigma of 188.0 mV with 169.5 mV simulated at tt.

#### 300 samples

The extracted tile at commit 52f6d14, with `signoff sim -j 6 signoff/dlc8x8.toml snm --samples 300` and `signoff sim -j 6 signoff/dlc8x8.toml write --samples 300 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`, at 1.0 V. Every sample wrote and every read had two lobes. Figures are mean / sigma / mean - 3 sigma / lowest sample, in mV.

| Corner | Read SNM | Write trip |
|---|---|---|
| tt, 25 C | 217.0 / 13.8 / 175.7 / 177.0 | 240.7 / 25.9 / 162.9 / 159.8 |
| ss, -40 C | 216.6 / 14.0 / 174.6 / 177.0 | 249.4 / 27.5 / 166.9 / 169.3 |
| ss, 100 C | 227.9 / 13.8 / 186.5 / 188.0 | 224.0 / 25.5 / 147.5 / 143.3 |
| ff, -40 C | 205.4 / 13.8 / 164.1 / 165.5 | 260.5 / 26.4 / 181.2 / 178.8 |
| ff, 100 C | 215.5 / 13.6 / 174.8 / 176.7 | 245.3 / 25.2 / 169.7 / 164.3 |

The figures of read_snm that the specification judges are those of `signoff run` in CI, which the README gives with the run that made them.
