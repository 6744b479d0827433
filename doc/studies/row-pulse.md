# Word-line pulse of a row

The wells and stress benches drive one word-line pulse into dlc_row8_drv, the row of eight dlc6t cells in one tub with its well drivers dlc_welldrv, and time and bound the row's wells. `benches/wells_run.py` (reusablewellsizer.wells) gives the settling and return times, `benches/stress_run.py` (reusablewellsizer.stress) the peak oxide voltage of the drivers and the wells' overshoot. Both run the same deck, which reusablewellsizer.row_bench builds. On the schematic of cells/dlc_row8_drv.spice, with the drivers of attempt a25, the peak oxide voltage is 1.040 to 1.049 V, within 1.05 V at every corner, but no corner settles within 3.0 ns (3.02 to 12.68 ns). The wells return after a 20 ns pulse at every corner, at ss and -40 C in 25.3 ns. The sections Runs and Faults were run on the drivers of a24, Runs with the drawn row tub's junctions and Faults with eight tiles' junctions.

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

## Attempts at well settling

Each attempt is a variant of `DriverSizes`, written with `benches/studies/driver-topologies/mirror_outputs.py D --row R --set NAME=VALUE ...` and run with `benches/studies/row-pulse/corners.py --folder F --workers 4 --netlist R --prediction build/sizing/wells.json` and `benches/studies/driver-topologies/points.py --drivers D --folder F --workers 4`, each run with one ngspice thread per process, at the commit in the table. A variant is kept only if it switches at all 30 points of `points.py` with no edge missed, stays within the dormant budget and within one well pulse of selected bias (both printed at VDD 1.0 V with a 1.0 V pulse), keeps the peak oxide voltage at the nominal point within 1.05 V on both benches, powers up no worse than a24, and settles faster than a24 at every corner. The a24 row is the committed cell of c55fc29 run on the same benches. Settling times are in ns at tt, ss and -40 C, ss and 100 C, ff and -40 C and ff and 100 C, and the return is timed after the 20 ns pulse at ss and -40 C.

| Attempt | Commit | Change | settle_ns | Return at ss and -40 C (ns) | peak_v, corners.py (V) | 30 points | Result |
|---|---|---|---|---|---|---|---|
| a24 | c55fc29 | the cell | 6.57, 20.06, 7.46, 6.55, 4.29 | none (500.05) | 1.038 to 1.046 | 30 switched, 0 missed, dormant 0.656 of budget, bias 0.862, nominal peak 1.031 to 1.045 | reference |
| 1 | c55fc29 | proposal_with_core of build/sizing/wells.json: sink_w 1.41, cas_w 1.41, diode_w 2.0, out_w 20, p_source_w 16.97, p_cas_w 4.24, p_diode_w 0.5, p_out_w 5.0, decode_n_w 19.01, select_p_w 16.0, start_n_w 1.41 | 2.15, 7.07, 2.47, 2.13, 1.58 | none (500.05) | 1.107 to 1.157 | 29 switched, 1 missed (ss and -40 C, VDD 0.8 V, 2.0 V pulse: PW dormant -1.093 V), dormant 1.417 at ff and 100 C, bias 0.851, nominal peak 1.095 to 1.170 (STP, NDIODE, SLPB) | not kept: oxide, dormant power, an edge |
| 2 | c55fc29 | sink_gate RS (NSINK on RS, NSINKB on rbn), source_gate selb, late_n_w 2.0 | 5.50, 13.99, 6.99, 4.46, 3.90 | 25.04 | 1.036 to 1.045 | 29 switched, 1 missed (ss and -40 C, VDD 0.8 V, 2.0 V pulse: NW selected 2.531 V), dormant 0.610, bias 0.800, nominal peak 1.028 to 1.043 | not kept: an edge |
| 3 | c55fc29 | 2 with sink_w 2.0 and decode_n_w 2.0 | 3.90, 12.68, 4.89, 3.26, 2.88 | 25.29 | 1.038 to 1.049 | 30, 0, dormant 0.614, bias 0.868, nominal peak 1.032 to 1.051 (NDIODE at ss and -40 C) | not kept: 1.051 V |
| 4 | c55fc29 | 3 with diode_w 10 and out_w 30 | 3.98, 12.68, 4.91, 3.37, 2.94 | 25.29 | 1.032 to 1.041 | 30, 0, dormant 0.632, bias 0.885, nominal peak 1.032 to 1.067 (NRESET at ss and 100 C) | not kept: 1.067 V |
| 5 | c55fc29 | 4 with p_out_w 5 | 3.97, 9.81, 4.91, 3.28, 2.94 | 24.60 | 1.039 to 1.047 | 30, 0, dormant 0.640, bias 0.860, nominal peak 1.032 to 1.077 (NRESET at ss and 100 C) | not kept: 1.077 V |
| 6 | c55fc29 | 3 with diode_w 9 | 4.09, 12.68, 5.14, 3.40, 3.02 | 25.29 | 1.040 to 1.049 | 30, 0, dormant 0.614, bias 0.871, nominal peak 1.033 to 1.046 | kept as a25 |
| 7 | 8e2383e | proposal_with_core of `make size` at 8e2383e on a25: sink_w 2.83, cas_w 1.41, diode_w 2.25, out_w 14.14, p_source_w 16.97, p_cas_w 4.24, p_out_w 3.54, decode_n_w 4.0 | 1.85, 4.38, 2.29, 1.53, 1.45 | 26.56 | 1.040 to 1.162 | 30, 0, dormant 1.059 at ff and 100 C, bias 0.850, nominal peak 1.030 to 1.170 (NDIODE) | not kept: oxide, dormant power |
| 8 | 8e2383e | a25 with sink_w 2.83, cas_w 1.41, p_source_w 12, p_cas_w 4.24, p_out_w 3.54, decode_n_w 4.0 | 2.85, 5.13, 3.53, 2.32, 2.15 | 25.28 | 1.052 to 1.068 (NPULL, NDIODE) | not run | not kept: oxide |
| 9 | 8e2383e | a25 with p_source_w 12, p_cas_w 4.24, p_out_w 3.54, decode_n_w 4.0 | 4.05, 6.20, 5.13, 3.20, 3.01 | 25.28 | 1.049 to 1.099 (NRESET) | the five nominal points only (`--only`): 0 missed, dormant 0.859, bias 0.812, peak 1.040 to 1.109 (NRESET) | not kept: oxide |

Attempt 6 was run again as the committed cell at 8e2383e with `corners.py --folder F --workers 4 --prediction build/sizing/wells.json` and `points.py --drivers cells/dlc_welldrv.spice --folder F --workers 4`, and gave the same figures to the last printed digit. Its power-up is under Power-up of a25 in the study Level shifters and well drivers.

Probes between the attempts, at c55fc29, were run on the nominal points with `points.py --only` or on `corners.py` and are not kept. With attempt 3's change and diode_w 10 the nominal peak was 1.035 to 1.051 V (NRESET at ss and 100 C), and on `corners.py` that variant settled in 5.26 ns at ss and -40 C on the n side. diode_w 12 gave 1.038 and 1.043 V at the nominal points of ss and -40 C and ff and 100 C, and with out_w 40 as well it settled slower than attempt 4 (4.19 ns at tt). With sink_w 1.41 and diode_w 8 the ss and -40 C point at VDD 0.8 V and a 2.0 V pulse passed, but NRESET reached 1.053 to 1.073 V at the warm corners (1.059 to 1.081 V with out_w 25). cas_w 1.2 with diode_w 10 raised the selected bias to 0.914 and PCLEARCAS to 1.050 V. p_source_w 9 with p_cas_w 18 and diode_w 10 raised the selected bias to 0.952 and left PW dormant at -1.846 V at ss and -40 C, VDD 0.8 V and a 2.0 V pulse. p_out_w 10 on attempt 4 gave 10.36 ns at ss and -40 C and 1.049 V in NRESET at ss and 100 C. PCAS in an n-well of its own on px (a field tried on an uncommitted state of drivers.py) put 1.10 to 1.19 V across PSOURCE at the RS edge.

### The kept drivers

| Corner | settle_ns | nw_settle_ns | pw_settle_ns | return_ns | nw_return_ns | pw_return_ns | nw_selected_v | pw_selected_v | flips | peak_v | Device | nw_overshoot_v | pw_overshoot_v |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4.086 | 4.086 | 2.065 | 8.502 | 8.502 | 4.422 | 0.963 | -0.009 | 0 | 1.041 | NPULL | 0.166 | 0.007 |
| ss_cold | 12.68 | 5.061 | 12.68 | 25.29 | 17.77 | 25.29 | 0.973 | -0.013 | 0 | 1.043 | NDIODE | 0.036 | 0.183 |
| ss_hot | 5.143 | 5.143 | 1.710 | 9.501 | 9.501 | 3.499 | 0.963 | -0.009 | 0 | 1.040 | NPULL | 0.190 | 0.007 |
| ff_cold | 3.397 | 3.397 | 3.235 | 7.652 | 7.652 | 7.074 | 0.955 | -0.011 | 0 | 1.049 | NPULL | 0.050 | 0.004 |
| ff_hot | 3.019 | 3.019 | 1.017 | 4.704 | 4.704 | 1.996 | 0.960 | -0.008 | 0 | 1.043 | NPULL | 0.080 | 0.008 |

These are the runs of `corners.py` at 8e2383e above. a25 is faster than a24 at every corner, by 2.5 ns at tt and by at least 7.4 ns at ss and -40 C, where a24 did not settle within the pulse, and at ss and -40 C the one-shot now fires: LN at 2.0 um brings late to 0 V 4 ns after RS rises, so hold is at VDD when RS falls. NPULL's peak at ff and -40 C (1.049 V) is VNWELL less the selected n-well as RS falls, and it leaves 1 mV to the limit.

### What stands in the way

No attempt settles within 3.0 ns at every corner. Among the attempts that hold every other figure, the best is a25, at 3.02 ns at ff and 100 C and 12.68 ns at ss and -40 C. The fastest of all at ss and -40 C is attempt 7, at 4.38 ns, with 1.170 V across NDIODE and 1.06 of the dormant budget. The waveforms of the a25 run at ss and -40 C show what limits each well.

- n-well. NPUSH and NDIODE are standard pfets whose threshold at ss and -40 C lies near VDD (Sizer core, Proposals), and their gate-source voltage is bounded by the oxide. In a25 NDIODE carries the select current at up to 1.043 V, 7.9 ns into the run, and NW still needs 5.06 ns. The attempts that move NW faster at this corner (1, 7 and 8, 4.05 to 4.94 ns) do it with more gate drive, 1.068 to 1.170 V. With diode_w 10, NPUSH at 30 um instead of 20 um (attempt 4 against the probe with diode_w 10) gained 0.22 ns there, since nd must then move a larger gate.
- p-well. The p side's current comes from core pfets with at most VDD of gate drive. px rises to 0.68 V and stops, so PCAS, a low-threshold pfet with its gate at VSS and its body at VDD, has no more than that as gate drive, and pd rises at about 0.1 V/ns. Meanwhile the n-well's fall pulls PW through the tub's p-well junction to -1.18 V at 11 ns, and PW reaches its band at 17.7 ns. A smaller PCAS and PPUSH (attempt 9) brings PW at this corner to 5.1 ns, but at the warm corners PW then reaches VSS while NW is still at VNWELL: at ss and 100 C PW is within 0.2 V of VSS at 6.0 ns with NW 0.086 V above VNWELL, which puts 1.08 to 1.11 V across NRESET. A wider source buys speed at ss and -40 C with dormant power at ff and 100 C (attempt 1: 1.42 of the budget, attempt 7: 1.06) or with selected bias (the probe with p_source_w 9: 0.952).

3.0 ns at ss and -40 C would need an n side whose gate drive is held just under the oxide limit while NW moves, at every corner, and a p side whose current does not rest on a core pfet with VDD of gate drive and that cannot lead the n side at the warm corners. No such circuit was built or run.
