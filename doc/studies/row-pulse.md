# Word-line pulse of a row

The wells and stress benches drive one word-line pulse into dlc_row8_drv, the row of eight dlc6t cells in one tub with its well drivers dlc_welldrv, and time and bound the row's wells. `benches/wells_run.py` (reusablewellsizer.wells) gives the settling and return times, `benches/stress_run.py` (reusablewellsizer.stress) the peak oxide voltage of the drivers and the wells' overshoot. Both run the same deck, which reusablewellsizer.row_bench builds. On the schematic of cells/dlc_row8_drv.spice with the drawn row tub's junctions the peak oxide voltage is 1.038 to 1.046 V, within 1.05 V at every corner, but no corner settles within 3.0 ns (4.3 to 20.1 ns), and at ss and -40 C the wells do not return after a 20 ns pulse.

## Bench

| Part | Deck |
|---|---|
| rails | VDD 1.0 V, VNWELL VDD + pulse, VPWELL -pulse, RBBALL low |
| RS and WL | one source each, both rising at 5 ns with 0.1 ns edges, high for 20 ns, then low for 500 ns |
| bitlines | each held at VDD by its own source |
| cells | Q low in even cells and high in odd cells, set with .ic |
| wells | NW and PW start at VNWELL and VPWELL, set with .ic, and carry the three junctions of the drawn row tub dlc_row8 once (`shifter.well_load` of `layout.row_junctions`) |
| analysis | `tran 50p`, so no step is longer than 50 ps, with gmin 1e-15 S |

The word-line driver is not built, so a source drives WL together with RS. The pulse comes from `--pulse`, from SIGNOFF_PULSE, or from the corner's SIGNOFF_VNWELL and SIGNOFF_VPWELL, whose two pulse heights must agree within 1 mV. The benches read the netlist given for the subcircuits dlc_row8_drv, dlc_row8, dlc6t and dlc_welldrv, and name every driver net and every cell's Q and QB through the hierarchy (xdut.xdrv.nd, xdut.xrow.q0). The junctions are an argument of `row_bench.simulate`. The drawn row shares one tub between its cells, so its junctions are smaller than eight tiles' (a hole of 63.69 um2 and 53.29 um).

The wells start at their rails because the operating point does not put them there at every corner. At ss and -40 C with RS low the p-well rests at -0.695 V, because the femtoamperes that gmin draws at every junction outweigh the leakage-biased hold of the p side. With gmin at 1e-18 S the same operating point gives -0.99991 V.

## Figures

| Figure | Bench | Definition |
|---|---|---|
| nw_settle_ns, pw_settle_ns | wells | from WL's midpoint on its rise to the last moment, before RS begins to fall (90% of VDD), at which the well lies more than 10% of the pulse from its selected rail (NW from VDD, PW from VSS), taken where it crosses into that band |
| settle_ns | wells | the larger of the two |
| nw_return_ns, pw_return_ns, return_ns | wells | from RS's midpoint on its fall to the last moment at which the well lies more than 10% of the pulse from its dormant rail (VNWELL, VPWELL), and the larger of the two |
| nw_selected_v, pw_selected_v | wells | each well as RS begins to fall |
| flips | wells | cells whose stored state at the end of the run differs from the pattern |
| predicted_settle_ns, settle_error_pct | wells | the sizer's settling time at the corner from build/sizing/wells.json (`{"corners": {"tt": {"settle_ns": ...}}}`), and 100 \|predicted - settle_ns\| / settle_ns, printed only where both wells settle while RS is high |
| peak_v | stress | largest \|VGS\| or \|VGD\| of any device of dlc_welldrv over the whole run, with the device and the moment on stderr |
| nw_overshoot_v | stress | largest excursion of NW above VNWELL or below VDD, 0 if none |
| pw_overshoot_v | stress | largest excursion of PW above VSS or below VPWELL, 0 if none |

A well that still lies outside its band when RS begins to fall, or that is not within 10% of the pulse of its dormant rail at the start, is given the whole window, 20.06 ns, and a line on stderr says so. No settle_error_pct is printed then, because the end of the window is no settling time, so signoff finds no figure at that corner. A well that is not back at the end of the run is given the whole return window, 500.05 ns, with a line as well. A missing file, corner or key of the prediction, an unreadable netlist or supply, a cell that does not hold its pattern at the start, and a failed ngspice run end the bench with status 1 and one line on stderr.

The tests (`tests/test_wells.py`, `tests/test_stress.py`) check each figure on synthetic waveforms against a hand figure. A ramp of NW from 2.0 V at 6 ns to 1.0 V at 8 ns crosses VDD + 0.1 V at 7.8 ns, 2.75 ns after WL's midpoint at 5.05 ns. A return ramp from 1.0 V at 27 ns to 2.0 V at 37 ns is back at 36 ns, 10.85 ns after RS's midpoint. A fall of NW to 0.8 V gives 0.2 V of overshoot below VDD. A prediction of 2.0 ns against 2.75 ns is 27.27% off. The tests also take each limit from both sides and the worse well and device in both orders. The peak oxide voltage agrees with the second simulation of the study Level shifters and well drivers (Oxide voltage), which has the drivers on the same junctions without the cells and with a 1 us hold: 1.031, 1.045, 1.035, 1.038 and 1.035 V there against 1.035, 1.045, 1.035, 1.043 and 1.038 V below, in the same devices but at ff and 100 C (NRESET there, NPULL here).

## Runs

`benches/studies/row-pulse/corners.py --folder F --workers 3 --prediction build/sizing/wells.json` at commit cbcc069 ran both benches at the five corners on cells/dlc_row8_drv.spice (drivers of attempt a24) with the drawn row tub's junctions, VDD 1.0 V and a 1.0 V pulse, one ngspice thread a run. Each run took 6.8 to 8.4 s. `signoff run signoff/dlc8x8.toml --only spec` at commit db1e260, on the same drivers and load, gave the same settling times and a settle_error_pct of 7.1, 7.5, 3.7 and 10.1 % at tt, ss and 100 C, ff and -40 C and ff and 100 C. At ss and -40 C it printed 4.6 %, against the end of the window, which the bench no longer prints (commit cbcc069). The study of the sizer's prediction, which holds the pulse for 60 ns, gives 23.30 ns simulated and 20.98 ns predicted there, 10.0 % (Sizer core, Comparison with ngspice).

| Corner | settle_ns | nw_settle_ns | pw_settle_ns | return_ns | nw_return_ns | pw_return_ns | nw_selected_v | pw_selected_v | flips |
|---|---|---|---|---|---|---|---|---|---|
| tt | 6.57 | 6.57 | 4.63 | 8.23 | 8.23 | 4.20 | 0.965 | -0.009 | 0 |
| ss_cold | 20.06 | 15.80 | 20.06 | 500.05 | 500.05 | 500.05 | 1.014 | -0.786 | 0 |
| ss_hot | 7.46 | 7.46 | 4.15 | 14.35 | 14.35 | 7.42 | 0.966 | -0.009 | 0 |
| ff_cold | 6.55 | 6.55 | 6.47 | 7.29 | 7.29 | 6.75 | 0.958 | -0.011 | 0 |
| ff_hot | 4.29 | 4.29 | 2.34 | 4.58 | 4.58 | 1.90 | 0.962 | -0.008 | 0 |

| Corner | peak_v | Device, moment | nw_overshoot_v | pw_overshoot_v |
|---|---|---|---|---|
| tt | 1.038 | XNPULL, 25.14 ns | 0.161 below VDD at 29.4 ns | 0.007 below VPWELL |
| ss_cold | 1.042 | XNDIODE, 19.13 ns | 0.026 above VNWELL at 5.1 ns | 0.178 below VPWELL at 21.9 ns |
| ss_hot | 1.038 | XNPULL, 25.14 ns | 0.189 below VDD at 32.7 ns | 0.007 below VPWELL |
| ff_cold | 1.046 | XNPULL, 25.14 ns | 0.047 below VDD at 25.1 ns | 0.003 above VSS |
| ff_hot | 1.040 | XNPULL, 25.14 ns | 0.086 below VDD at 27.1 ns | 0.009 below VPWELL |

The first runs of the benches, at commit e4cd4f9, loaded the wells with eight tiles' junctions and settled in 6.09 to 20.06 ns, the n-well 2.7 ns later at tt than on the drawn row.

The n-well is the slower well at every corner but ss and -40 C. At tt sel reaches 0.9 VDD 2.7 ns after WL's midpoint (study Sizer core), and NW then falls from 1.9 to 1.2 V in 2.4 ns (study Sizer core, run at db1e260) before it slows near VDD. At ss and -40 C sel reaches 0.9 VDD only 10.5 ns after WL's midpoint, NW settles at 15.8 ns, and when RS begins to fall PW is still at -0.786 V. PW then falls to 0.178 V below VPWELL at 21.9 ns as NW returns, and rises to VSS after RS has fallen.

At ss and -40 C the wells do not return. The one-shot needs the node late to fall while RS is high, and in 20 ns it falls only to 0.52 V, so hold does not rise after RS falls, retb stays at VDD, and the wells stay at 1.007 V and 0.000 V to the end of the run. At tt late is at 0 V by the fall and the one-shot fires. The shifter bench holds RS high for 1 us, which is why it did not show this. During the return NW dips below VDD by up to 0.189 V (ss and 100 C), which forward-biases the cells' pull-up sources to the n-well by as much.

## Faults

Each patch, as committed in 5181204, was applied with `patch -p1` to a copy of commit 3752ad7, whose sources differ from 5181204 only by the patches, and built with `make cells layout`, and `corners.py --netlist COPY/cells/dlc_row8_drv.spice` at commit e4cd4f9 ran it at the five corners.

| Fault | Change | Result |
|---|---|---|
| driver_gate_on_nwell_rail | PPULL's gate on VNWELL | peak_v 3.001 to 3.003 V in XPPULL at every corner; PW is held near VPWELL while selected (settle_ns 20.06) |
| driver_shrunk_4x | NPUSH, PPUSH, PSOURCE and PSOURCEB a quarter of their width | settle_ns 13.29, 20.06, 16.75, 11.23 and 9.55 ns at tt, ss_cold, ss_hot, ff_cold and ff_hot, against 9.23, 20.06, 10.97, 8.55 and 6.09 ns without it; peak_v 1.047 to 1.100 V |

NSINK is not shrunk. At 0.25 um the kit has no model for it, so ngspice stops, and the n side's select current is limited by NCAS and not by NSINK. `signoff run signoff/dlc8x8.toml --only faults -j 2` in a copy of commit 5181204, with the wells and stress benches and a [[cell]] entry for dlc_row8_drv added to its configuration, found driver_gate_on_nwell_rail caught and reported that driver_shrunk_4x cannot catch anything while well_settling fails without it.
