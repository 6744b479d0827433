# Standby leakage of the bitcell

One `dlc6t` cell is held in the standby state of the leakage_ratio row (WL low, both bitlines at VDD) and its static power is simulated with its wells tied to the rails and with its wells reverse-biased. The two figures give a first estimate of the specification's leakage_ratio for the 8-row array, split the leakage of every device by mechanism, and show the share that gmin carries (Design review of the DLC row segment plan, R1).

## Testbench

The deck `standby.sp` includes the cell netlist by path as instance `xbit` and drives every port from an ideal source.

| Port | Tied | Reverse-biased |
|---|---|---|
| VDD | 1.0 V | 1.0 V |
| VSS | 0 V | 0 V |
| NW | 1.0 V | 2.0 V |
| PW | 0 V | -1.0 V |
| WL | 0 V | 0 V |
| BL, BLB | 1.0 V | 1.0 V |

A `.nodeset` sets Q low and QB high, and `op` finds the operating point. Corners, supply and well levels are read from the specification, and gmin is the 1e-15 S of its [spice] options. The model section of each corner is the one that `signoff sim` writes (parameters_fet of the process, the resistor and capacitor parameters of the corner, the continuous models, corners/PROCESS.spice with its specialized cells, and the rescap pair), with $PDK_ROOT resolved by the script. The .spiceinit of every run folder carries the sign-off settings (`num_threads=1`, `ng_nomodcheck`, `norefvalue`, `numdgt=10`, `ngbehavior=hsa`).

The study is run with

```
benches/studies/leakage/run.py [NETLIST] [--cell NAME] [--out DIR]
```

NETLIST defaults to cells/dlc6t.spice and DIR to /tmp/leakage-study. `--cell` names the subcircuit when the netlist holds more than one with the ports BL BLB WL Q QB VDD VSS NW PW. The script reads the devices and their sizes from the netlist, writes one folder per run with the model section, the state and one `print` line of probes per device, runs ngspice with at most two processes at a time, and passes the folder to `post.py`, which prints the Markdown tables. `post.py DIR` prints them again from finished runs. A study has 14 runs: both well states at the five corners, both states at tt with ngspice's default gmin, and both states at tt with Q high. Run A below took 1.7 s.

A run fails, and the script stops with an error and no table, when ngspice exits with an error, when its log has an error, a convergence message or ngspice's fallback to a transient op, when a printed value is missing, doubled or not a number, when the cell is not in the state that the nodeset asked for (low node above 0.1 VDD or high node below 0.9 VDD), when a junction is forward-biased by more than 50 mV, or when the device terms below do not add up to the power of the sources within 0.1% plus 0.5 fW. The last check caught a flipped sign of one source current in a trial. In every run below the two sums agreed within 0.21 fW, or within 5e-6 of the total where that is more (13 fW of 2.8 nW at ff, 100 C tied). In run B at ss and ff, -40 C reverse-biased, the difference did not change with abstol = 1e-18, reltol = 1e-8 and vntol = 1e-12. In a trial deck of the ff case with a zero-volt source on every device terminal, the four terminal currents of each device missed zero by 0.009 to 0.026 fA. The kit's models place a network of 50 ohm body resistors in every device (rbodymod = 1), and the double-precision round-off of a current through 50 ohm at 1 V to 2 V is of that size, so the difference is taken as the round-off of the solution.

## Figures

The static power is the sum of -V I over the seven sources. A source can sink power. In the reverse-biased state VDD takes in current from NW through the pull-up source junctions, so its share is negative at the cold corners.

The array figure assumes that every cell of the 8 x 8 array leaks like this cell, in either stored state, with WL low and the bitlines at VDD as the leakage_ratio row states. The reference has all 64 cells tied (64 T), the DLC state has row 3 tied and seven rows reverse-biased (8 T + 56 R), so per cell-equivalent

    ratio = 8 T / (T + 7 R)

It reaches the limit of 1.5 when R/T is at most (8/1.5 - 1)/7 = 0.619, that is, when one tied cell leaks at least 1.615 times one reverse-biased cell. The bench has no tub junctions (p-well to deep n-well, deep n-well to substrate) and no wiring, which the specification's bench on the extracted dlc_array8x8 has.

Each device's leakage is split with the BSIM4 instance quantities of its kit subcircuit, `@m.xbit.INSTANCE.msky130_fd_pr__nfet_01v8[...]` and likewise for the pfet.

| Term | Quantities | Power |
|---|---|---|
| channel | id | id x VDS |
| GIDL | igidl, igisl | igidl x VDB + igisl x VSB |
| Isub | isub | isub x VDB, isub x VSB in reverse mode |
| junction | ibd, ibs less the gmin current | (ibd - gmin VBD) VBD + (ibs - gmin VBS) VBS |
| gmin | gmin VBD, gmin VBS | gmin (VBD^2 + VBS^2) |

The quantities are in n-type polarity, so the same products hold for the pfets. A device with VDS below 0 runs in reverse mode, where id is reported from its source side, and its sign is turned. In reverse mode BSIM4 puts isub on the source junction, while igidl stays on the drain and igisl on the source. The kit's nfet and pfet models set igcmod and igbmod to 0, so the gate currents igs, igd and igb are 0. The script checks this and stops otherwise. The kit's nfet has agidl = 0, so only the pfets show GIDL.

BSIM4 gives a junction whose device has neither area nor perimeter a saturation current of exactly 10 fA, whatever the corner and temperature (`SourceSatCurrent = 1.0e-14` in ngspice's BSIM4 code). cells/dlc6t.spice gives no ad, as, pd or ps, so every reverse-biased junction of the schematic cell carries 10 fA. The extracted tile gives them.

## Runs

| Run | Command | Netlist | Pull-down, access, pull-up W/L (um) | Date |
|---|---|---|---|---|
| A | `benches/studies/leakage/run.py --out DIR` | cells/dlc6t.spice of commit cd5fd27, no junction areas | 0.955/0.15, 0.735/0.15, 0.42/0.15 | 2026-12-24 |
| B | `benches/studies/leakage/run.py FILE --out DIR` | Magic extraction of dlc6t_tile with junction areas, written to build/signoff/dlc8x8.sim.snm/netlists/dlc6t_tile.spice by `signoff sim signoff/dlc8x8.toml snm` on commit cd5fd27 and run from a copy | 0.955/0.15, 0.735/0.15, 0.42/0.15 | 2026-12-24 |

Both ran on ngspice 45. Figures without a run letter below are from run A.

## Results

| Corner | Tied T (pW) | Reverse-biased R (pW) | T/R | 8-row ratio | Ratio over 1.5 | R for 1.5 (pW) |
|---|---|---|---|---|---|---|
| tt, 25 C | 5.276 | 0.2514 | 20.99 | 5.999 | 3.999 | 3.266 |
| ss, -40 C | 0.05552 | 0.2014 | 0.276 | 0.303 | 0.202 | 0.03437 |
| ss, 100 C | 86.28 | 1.596 | 54.04 | 7.083 | 4.722 | 53.41 |
| ff, -40 C | 0.2183 | 0.1993 | 1.095 | 1.082 | 0.722 | 0.1351 |
| ff, 100 C | 2805 | 153.8 | 18.24 | 5.782 | 3.854 | 1737 |

"R for 1.5" is the reverse-biased power at which the 8-row ratio would reach 1.5 with the same T. At the earlier sizes of commit 4c66400 (1.02/0.15, 0.68/0.15 and 0.42/0.15 um) the schematic netlist gave 6.000, 0.303, 7.083, 1.082 and 5.782 (`benches/studies/leakage/run.py FILE --out DIR`, FILE written out with `git show 4c66400:cells/dlc6t.spice`), so the resize moved no ratio by more than 0.04%.

Share of each source in the total. VSS sits at 0 V and draws no power, and nor does PW in the tied state.

| Corner | Wells | Total (pW) | VDD | NW | PW | BL | BLB |
|---|---|---|---|---|---|---|---|
| tt, 25 C | tied | 5.276 | 98.2% | 0.2% | 0 | 1.4% | 0.2% |
| tt, 25 C | reverse-biased | 0.2514 | 17.0% | 36.7% | 36.6% | 5.0% | 4.8% |
| ss, -40 C | tied | 0.05552 | 40.0% | 20.4% | 0 | 19.8% | 19.8% |
| ss, -40 C | reverse-biased | 0.2014 | -4.5% | 46.9% | 45.7% | 6.0% | 6.0% |
| ss, 100 C | tied | 86.28 | 98.2% | 0.0% | 0 | 1.8% | 0.0% |
| ss, 100 C | reverse-biased | 1.596 | 85.5% | 5.9% | 5.8% | 2.1% | 0.8% |
| ff, -40 C | tied | 0.2183 | 84.1% | 5.1% | 0 | 5.8% | 5.0% |
| ff, -40 C | reverse-biased | 0.1993 | -4.0% | 45.8% | 46.2% | 6.0% | 6.0% |
| ff, 100 C | tied | 2805 | 99.3% | 0.0% | 0 | 0.7% | 0.0% |
| ff, 100 C | reverse-biased | 153.8 | 99.5% | 0.1% | 0.1% | 0.4% | 0.0% |

With Q high instead of Q low, the total at tt changed by 6.6e-7 of itself tied and by 1.4e-4 reverse-biased (0.04 fW, within the round-off), so one state stands for both.

## Mechanisms at -40 C

Power of each term summed over the six devices (fW). Isub is below 1e-4 fW in these four runs.

| Corner | Wells | Channel | GIDL | Junction | gmin | Total |
|---|---|---|---|---|---|---|
| ss, -40 C | tied | 0.2201 | 0.2779 | 50 | 5 | 55.52 |
| ss, -40 C | reverse-biased | 0.0004 | 4.346 | 170 | 27 | 201.4 |
| ff, -40 C | tied | 163.2 | 0.0735 | 50 | 5 | 218.3 |
| ff, -40 C | reverse-biased | 1.004 | 1.149 | 170 | 27 | 199.3 |

The junction column is the 10 fA floor of the schematic netlist on every reverse-biased junction: five junctions at 1 V tied (50 fW) and twelve junctions with 17 V in all reverse-biased (170 fW). Except at ff tied, the largest single term is then the pair of junctions of the access device on the QB side, whose drain and source both sit at VDD, with 20 fW tied and 40 fW reverse-biased.

Of the channel and GIDL terms, the largest at ss and -40 C is GIDL in the off pull-up (xpu1, drain at Q = 0), 0.278 fW tied and 4.35 fW reverse-biased. Its current rises from 0.278 fA to 2.17 fA (7.8 times) when its drain-to-body voltage goes from 1 V to 2 V, while the channel leakage that the reverse bias removes is only 0.22 fW at this corner. At ff and -40 C the largest is the channel of the same pull-up, 157.9 fW tied (72% of the total), which the reverse bias cuts to 0.98 fW. GIDL in that device is then 1.15 fW.

With the junction and gmin terms left out, the channel, GIDL and Isub terms alone give an 8-row ratio of 0.129 at ss and -40 C and 7.32 at ff and -40 C.

## gmin

ngspice puts gmin across every junction, so a junction reverse-biased by V carries gmin V and draws gmin V^2. Tied, five junctions sit at 1 V (gmin current 5 fA, power 5 fW at 1e-15 S). Reverse-biased, twelve junctions sit at 17 V in all (17 fA), and the sum of V^2 is 27 V^2 (nfet junctions 1 + 1, 4 + 1, 4 + 1, 4 + 4 and pfet junctions 1 + 4, 1 + 1), so gmin draws 27 fW. The gmin column of the split matches these sums to the printed digits.

| Corner | gmin share tied | gmin share reverse-biased | Run B tied | Run B reverse-biased |
|---|---|---|---|---|
| tt, 25 C | 0.09% | 10.7% | 0.10% | 30.1% |
| ss, -40 C | 9.0% | 13.4% | 90.4% | 85.6% |
| ss, 100 C | 0.01% | 1.7% | 0.01% | 0.15% |
| ff, -40 C | 2.3% | 13.5% | 3.0% | 92.0% |
| ff, 100 C | 0.00% | 0.02% | 0.00% | 0.02% |

Once the 10 fA floor is gone (run B), gmin at 1e-15 S carries 86% to 92% of the cold figures, ff tied excepted, so the ss and -40 C figure of a netlist with junction areas is mainly gmin.

At tt with ngspice's default gmin of 1e-12 S, the same bench gives the following.

| Wells | gmin 1e-15 S (pW) | default gmin (pW) | Default over 1e-15 S | gmin share at default |
|---|---|---|---|---|
| tied | 5.276 | 10.27 | 1.95 | 48.7% |
| reverse-biased | 0.2514 | 27.22 | 108.3 | 99.2% |
| 8-row ratio | 5.999 | 0.409 | 0.068 | |

## Junction areas

Run B is the same study on the Magic extraction of the tile, whose devices carry their drawn junction areas and the sizes of run A.

| Corner | Tied T (pW) | Reverse-biased R (pW) | 8-row ratio | Ratio over 1.5 |
|---|---|---|---|---|
| tt, 25 C | 5.229 | 0.08959 | 7.143 | 4.762 |
| ss, -40 C | 0.005528 | 0.03153 | 0.195 | 0.130 |
| ss, 100 C | 92.24 | 18.53 | 3.324 | 2.216 |
| ff, -40 C | 0.1682 | 0.02936 | 3.601 | 2.401 |
| ff, 100 C | 2811 | 170.7 | 5.614 | 3.742 |

At -40 C the drawn junctions leak less than 0.001 fW, against 10 fA each in the schematic netlist. At ss and 100 C they leak 17.1 pW of the reverse-biased 18.53 pW, which lowers the ratio from 7.08 to 3.32 there.

## Calibration tables

The calibration tables (data/calibration/ at commit cd5fd27, written by `wellsizer calibrate`) give per um of width the gidl column, the body current of the off device at |VDS| = VDD less its junction currents, and the floor column, the leakage of one drain junction reverse-biased by VDD + VSB. They are simulated on single devices with drawn junction areas at gmin 1e-15 S, so their gidl is a second simulation of the study's GIDL of the off pull-up at the same bias (VGS = 0, |VDS| = 1.0 V). At ss_cold the row pfet 0.42/0.15 gives 6.61709e-16 A/um at VSB = 0 (the tied state) and 5.19178e-15 A/um at VSB = 1.0 V (the reverse-biased state), that is 0.2779 fA and 2.181 fA for W = 0.42 um. The study's GIDL of xpu1, 0.2779 fW tied and 4.346 fW reverse-biased at a drain-body voltage of 1.0 V and 2.0 V, is 0.2779 fA and 2.173 fA. The two agree within a factor of 2, and within 0.4% (table over study 1.000 and 1.004). The floor of the same row, 1.000 fA and 2.002 fA for 0.42 um, is gmin times the junction's reverse bias within 0.1%, so at ss_cold the table holds the gmin terms of the study (1 fA and 2 fA) and no counterpart of the 10 fA floor of run A.

## Reach of 1.5 at -40 C

At ss and -40 C a ratio of 1.5 is out of reach with this cell at VNWELL = 2.0 V and VPWELL = -1.0 V. The bench gives 0.303, which is 0.202 of the limit, and the reverse-biased cell would have to leak at most 34.4 fW against the 201.4 fW simulated. The shortfall is no artefact of the bench. Without the junction floor and gmin the ratio is 0.129, and on the extracted tile it is 0.195, because the 2.0 V n-well raises GIDL in the off pull-up by 4.07 fW while the reverse bias can remove only 0.22 fW of channel leakage.

At ff and -40 C the schematic netlist gives 1.082, which is 0.722 of the limit (R would have to be at most 135.1 fW against 199.3 fW). The shortfall is set by the 10 fA junction floor of a netlist without junction areas, which is 170 fW of R. On the extracted tile (run B) the same bench gives 3.601, and the channel, GIDL and Isub terms alone give 7.32, so 1.5 is reachable at ff and -40 C for a cell whose netlist carries its junction areas, as the extracted array does.
