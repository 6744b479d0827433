# Level shifters and well drivers

The cell dlc_welldrv holds a row's n-well and p-well drivers with their level shifters. Its netlist, cells/dlc_welldrv.spice, is written by `wellsizer netlist` from reusablewellsizer.drivers, at the default sizes of `DriverSizes`. This study records five topologies on the shifter bench at its 30 points, with their power-up and the reach of a 0.5 V pulse. The cell carries the mirror-outputs topology at the sizes of attempt a25. It switches both ways at all 30 points, meets the dormant power budget at every barred corner and the row's selected_bias at every corner on the bench's load, and its peak oxide voltage at the nominal point is 1.033 to 1.046 V, within the limit of 1.05 V at every corner. From discharged nodes it comes up dormant in the allowed power-up order at four corners, with the oxide within 1.05 V at all five. At ss and -40 C the n-well lags VNWELL over the ramps of 0.1 and 1 us, and the forward bias reaches 0.41 V, so the rows powerup_forward and powerup_state stay on signoff/pending.

## Bench

`benches/shifter_run.py` (reusablewellsizer.shifter) is the command of the bench shifter in signoff/dlc8x8.toml. It runs five ngspice decks per corner and point.

| Deck | What it gives |
|---|---|
| switch | RS rises at 5 ns, falls after a hold of 1 us and stays low for 1 us, with RBBALL low. NW and PW drive the well load through 0 V sources that measure its currents. Every driver net is written out. |
| dormant, selected | operating point of the drivers alone with RS low and high, and the power from VDD, VNWELL and VPWELL |
| tied, reverse | operating point of eight dlc6t_tile netlists (the extracted tile under signoff) in standby, WL low, both bitlines at VDD, Q low, wells tied or at VDD + pulse and -pulse |

The well load is the kit's three tub diodes with the areas and perimeters of `reusablewellsizer.layout.tub_junctions` times eight: p-well to deep n-well 78.8 um2 and 101.8 um, deep n-well to substrate 231.0 um2 and 172.4 um, n-well to substrate 74.1 um2 and 198.0 um. The cells' own source and drain junctions are not in it. This load is larger than the drawn row tub's (Design notes, Bitcell and row tub), so pulse_energy_fj and selected_bias_ratio below are those of eight tiles and not of the drawn row.

The p-well junction is the kit's model without series resistance (parasitics/sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor.model.spice), with the capacitance factors of the combined corner. The combined models' subcircuit of the same junction carries a series resistance that ngspice-45 turns into a conductance of about 1e11 S at this area, and the error currents that result stand for a resistor from the p-well to ground: in a test deck with the p-well fed through 1 kohm from -0.5 V it read -0.4965 V, 3.5 uA of error, against -0.5000 V with the no-resistor model (`tests/test_shifter.py`, test_pwell_load_holds_through_a_resistor). The n-well's two junctions have their anode on VSS, held by a source, and keep the combined models. Every figure of attempt 1 in an earlier version of this study was taken with the combined subcircuit, and the tables below were all run again on the present bench.

| Figure | Definition |
|---|---|
| unswitched | of the four edges (NW and PW to the selected level, then back), those whose level at the end of the 1 us hold lies more than 10% of the pulse from the target |
| peak_oxide_v | largest \|VGS\| or \|VGD\| of any device over the switching run, with the device named on stderr |
| dormant_over_budget | dormant power over min(C/3, C(2/3 - 1/r)), C the tied power of the eight cells and r = C over their reverse-biased power. The periphery's share is not subtracted, because the periphery is not built. A budget of zero or less is printed as a ratio of 1e12 |
| pulse_energy_fj | the project's pulse-energy equation (`reusablewellsizer.physics.pulse_energy`, Q_nw VNWELL + Q_pw \|VPWELL\|) on the charges that flow into the n-well load and out of the p-well load over the dormant hold, as printed in nw_charge_fc and pw_charge_fc. If either charge is zero or less the energy is 0 |
| selected_bias_ratio | selected power times 10 ns over the pulse energy, 1e12 when the energy is 0 |

The earlier pulse energy, the rail energy over 50 ns after each edge less the steady power, came out negative wherever the shifter's own bias took longer than 50 ns to settle, so it was replaced. At tt, VDD 1.0 V and a 1.0 V pulse the bench's charges are 294.7 fC and 90.2 fC and its energy 679.6 fJ, against 294.9 fC, 90.3 fC and 680.0 fJ from `physics.well_charge` of the same junctions (the p-well junction lies between both wells and moves by twice the pulse), in test_bench_charges_match_junctions. Where a well does not return, the charge that its driver supplies while the other well moves across the p-well junction still enters, so the ratio is taken over the part of the pulse that happened; such a point fails shifter_switching.

The eight-cell figure C was compared with a second simulation. The study Standby leakage of the bitcell (`benches/studies/leakage/run.py --out DIR` on the schematic at commit 1b953e6) gives 37.56 pW per tied cell at tt, and eight of them are 300.5 pW, against 300.9 pW from the bench on the same schematic. `tests/test_shifter.py` also checks the energy on a synthetic waveform (268 fJ by hand), a charge just above and just below zero in each well, the budget at four hand cases, and every count and peak at the limit and in both orders.

## Runs

Every 30-point table below was made by `benches/studies/driver-topologies/points.py --drivers NETLIST --folder F` on the schematic tile cells/dlc6t_tile.spice, so C is the schematic's. The netlists of the current-mode topology were cells/dlc_welldrv.spice of commits f2ffd4c (attempt 1), 2ccff3e (attempt 2) and 04fc697 (present sizes), which `benches/studies/driver-topologies/current_mode.py` writes again. Attempt B is the output of `benches/studies/driver-topologies/replica_cascode.py`, and the mirror-outputs rows are listed under Attempts below. `signoff run signoff/dlc8x8.toml` at commit 04fc697, on the extracted tile, gave the same 19 points outside shifter_switching, a selected bias of at most 0.701 and a dormant power of at most 0.123 of the budget.

| Topology | Points switched both ways of 30 | Edges missed of 120 | Dormant power within budget, barred corners of 4 | Selected bias within one pulse, corners of 5 | Peak oxide at nominal (V) |
|---|---|---|---|---|---|
| current-mode, attempt 1 | 6 | 45 | 0 | 3 | 1.69 |
| current-mode, attempt 2 | 10 | 37 | 4 | 3 | 1.59 |
| current-mode, present sizes | 11 | 36 | 4 | 5 | 1.35 |
| replica-biased cascode (attempt B) | 2 | 45 | 4 | 5 | 1.56 |
| mirror outputs, a9 | 29 | 1 | 4 | 5 | 1.16 |
| mirror outputs, a21 | 30 | 0 | 4 | 5 | 1.21 |
| mirror outputs, a24 (the cell) | 30 | 0 | 4 | 5 | 1.045 |

## Mirror-outputs topology

The cell carries this topology at the sizes of attempt a25, the defaults of `DriverSizes` in reusablewellsizer.drivers. `benches/studies/driver-topologies/mirror_outputs.py OUT --set NAME=VALUE` writes a variant with any size changed, and `--row PATH` also writes dlc_row8_drv with it. In a25 the n-side sink starts on RS itself, with rbn in series, and the p-side source on selb, one NAND after RS, so neither waits for sel and selp, which a25 leaves out (study Word-line pulse of a row, Attempts at well settling). `A24` in reusablewellsizer.drivers holds the sizes and gates of a24.

Every output device is the mirror of a diode in its own well's frame, so its drive is set by a core current and not by the pulse. The diode and the output device that pull a well towards the core rail sit in the row's own well (body NW or PW), so their source follows the well and a wide pulse does not raise their threshold. The selected level is held by a core current that flows for as long as the row is selected. The dormant level is held by a weak pfet on the n side and by a mirror biased by a core device's leakage on the p side, and is reached quickly through a one-shot core current after the row falls dormant. There is no latch, so both states are set by the levels of RS and RBBALL.

| Device | Type | W/L (um) | Drain, gate, source, body | Role |
|---|---|---|---|---|
| SAP, SBP, SAN, SBN, RBP, RBN | core | 2.0, 2.0, 2.0, 2.0, 0.84, 0.42 over 0.15 | | NAND decode selb = not (RS and not RBBALL), which starts the p side |
| CSELB, CRETB | nfet | 2.0/1.0 each | VSS, selb or retb, VSS | gate capacitors that damp what the RS edge couples onto selb and retb |
| LP, LN, LC, HP, HN | core | LN 2.0/0.15, the others 0.42/0.15, LC nfet 8/8 as a capacitor | late, hold | late falls within an access and charges slowly after RS falls, and hold = not late |
| RTP1, RTP2, RTN1, RTN2 | core | 2.0, 0.84, 0.84, 0.84 over 0.15 | retb | one-shot retb = not (selb and hold), low after each fall to dormant and at power-up |
| NSINK, NSINKB | nfet | 2.0/0.15 each | nx, RS, nxs and nxs, rbn, VSS | n-side select current, started by RS itself |
| NCAS | nfet | 1.0/0.5 | nd, VDD, nx, VSS | cascode that limits the select current |
| NDIODE | pfet | 9.0/0.18 | nd, nd, NW, NW | diode in the row's n-well |
| NPUSH | pfet | 20/0.18 | VDD, nd, NW, NW | pulls NW to VDD while selected |
| NRESET | pfet | 0.42/8 | nd, VDD, NW, NW | returns nd to NW |
| NHOLD | pfet | 0.42/16 | NW, VDD, VNWELL, VNWELL | holds NW at VNWELL while dormant |
| NRSINK, NRGATE, NRCAS | nfet | 2.0/0.3, 2.0/0.3, 2.0/0.15 | nr, selb and hold, VSS | one-shot current of the n side |
| NRDIODE, NPULL | pfet_lvt | 2.0/0.35, 20/0.35 | nr and NW, nr, VNWELL | mirror that returns NW to VNWELL |
| NRRESET | pfet | 0.42/8 | nr, VDD, VNWELL, VNWELL | returns nr to VNWELL |
| NRAMP | pfet | 7.0/7.0 | VDD, nr, VDD, VDD | gate capacitor that holds nr near VDD while VNWELL ramps at power-up, so that NPULL conducts |
| NCLEAR, NCLEARCAS | pfet_lvt, pfet | 1.0/0.35, 1.0/0.15 | nd, nr and VDD, VNWELL | lift nd to NW during the one-shot |
| PSOURCE, PSOURCEB | pfet | 6.0/0.15 each | px, selb, VDD, VDD | p-side select current |
| PCAS | pfet_lvt | 12/0.5 | pd, VSS, px, VDD | cascode into the p domain |
| PDIODE, PPUSH | nfet | 0.5/0.15, 20/0.15 | pd and VSS, pd, PW, PW | diode in the row's p-well and its mirror to VSS |
| PRSOURCE, PRSOURCEB, PRCAS | pfet, pfet_lvt | 4.0/0.15, 4.0/0.15, 12/0.5 | pr, retb, VDD | one-shot current of the p side |
| PRDIODE, PPULL | nfet_lvt | 0.5/0.15, 10/0.15 | pr and PW, pr, VPWELL | mirror that returns PW to VPWELL and holds it while dormant |
| PRCAP | nfet | 3.0/3.0 | VSS, pr, VSS, VSS | gate capacitor that holds pr near VSS while VPWELL ramps at power-up |
| PCLEAR, PCLEARCAS | nfet_lvt | 2.0/0.15 each | pd, pr and VSS, VPWELL | pull pd to PW during the one-shot and while dormant |

No gate of the p side sits on a rail, because at a 2.0 V pulse a device with its gate at VDD or VSS outdrives a core pfet at VDD 0.8 V. While dormant, the leakage of PRSOURCE biases PRDIODE, so PPULL holds PW and PCLEAR keeps pd below the leakage of the select path. The p-side cascodes are the kit's low-threshold pfet (sky130_fd_pr__pfet_01v8_lvt, 0.35 um at the shortest): at ss and -40 C with VDD 0.8 V and a 2.0 V pulse the standard pfet, with its body at VDD and its source near VSS, did not carry the select current. PCLEARCAS is the low-threshold nfet because its gate drive is the pulse, and at ss and -40 C with a 0.5 V pulse the standard nfet left pd uncleared. An lvt pfet 1/0.35 um with 0.8 V of gate drive carries 7.5 uA at ss and -40 C against 0.158 uA for a standard 1/0.15 um pfet, and leaks 302 nA/um at ff and 100 C against 9.8 nA/um (operating points of single devices, not kept). The return mirrors of both sides (NRDIODE, NPULL and NCLEAR; PRDIODE, PPULL and PCLEAR) are low-threshold devices as well, so that during a power-up they conduct while VDD is still below the threshold of the core devices that run the one-shot, and NRAMP and PRCAP hold their gates near the core rails while the well rails ramp twice as fast as VDD.

### Attempts

Attempts a1 to a9 were made with `mirror_outputs.py` as committed at c1a4c44 and its earlier states, and a10 to a22 with that generator at 9ef09d6, whose defaults were those of a9. Attempts a23 and a24 and the probes between them were made with `mirror_outputs.py` at 3cb24e5 and its uncommitted states before it. Only a9, a21, a22 and a24 can be written again from a commit (a9 from c1a4c44, a21 and a22 from `DriverSizes` at b5e9b67, a24 from `DriverSizes` at 3cb24e5). a25 was made with `mirror_outputs.py` at c55fc29 and is the default of `DriverSizes` from commit 8e2383e, where `A24` writes a24 again. The size lists of the others are not kept. Each row is `points.py` over the 30 points unless it names a subset.

| Attempt | Change | Points switched of 30 | Edges missed | Note |
|---|---|---|---|---|
| a1 to a8 | first sizes of the topology | 15, 6, 14, 16, 7, 19, 22, 23 | 27, 44, 27, 22, 30, 11, 10, 7 | |
| a9 | commit c1a4c44 | 29 | 1 | PW selected at -0.472 V at ss, -40 C, VDD 0.8 V, 2.0 V pulse, where the core pfets are in weak inversion. Dormant power at most 0.38 of the budget, selected bias at most 0.38. Peak oxide at nominal 1.062 to 1.161 V |
| a10 | sink of two 0.42/2 um devices in series, diode 8, NPUSH 32, PCAS 6 um | 12-point subset | | NW not selected at VDD 0.8 V, 2.0 V pulse, where NRESET outdrives the weak sink. The sink's enable device peaked at 1.2 V from the RS edge |
| a11 | sink gated by sel with the limiter NCAS 0.42/4, no NRESET | 10 of a 12-point subset | | the peak moved to NHOLD at 1.08 to 1.15 V: PW leads at select and couples NW up to 2.14 V through the p-well junction |
| a12, a13 | NHOLD as two devices in series | subset | | the n-well does not return without NRESET, and the one-shot at ff, -40 C is too short |
| a14, a15 | p-side sizes | subset | | PW selected at -0.200 V at ss, -40 C, VDD 0.8 V, 2.0 V pulse, exactly at the band; PW dormant -0.349 V at ff, -40 C, VDD 1.0 V, 0.5 V pulse |
| a16, a17 | stronger PPULL or PCLEAR | subset | | weaker p-side select at ss, -40 C, VDD 0.8 V, 2.0 V pulse, where pr sits about 0.6 V above VPWELL from leakage |
| a18 | PCAS and PRCAS lvt 8/0.35 um | subset | | fixes ss, -40 C, VDD 0.8 V, 2.0 V pulse |
| a20 | a18 with PCLEAR 2.0 um | 29 | | PW dormant -0.436 V at ss, -40 C, VDD 1.0 V, 0.5 V pulse: PCLEARCAS, gate at VSS, has only the pulse as gate drive and does not clear pd |
| a21 | a20 with PCLEARCAS lvt, NCAS 1.0/0.5, NRESET 0.42/8, diode 2, NPUSH 20, p-side sources 4, PCAS 8, PPUSH 20 um | 30 | 0 | peak oxide at nominal 1.11 to 1.21 V; not dormant after any power-up |
| a22 | a21 with NCLEARCAS lvt 1.0/0.35 um | 30 | 0 | the same figures as a21 |
| a23 | a21 with the start selp, the gate capacitors CSEL, CSELB and CRETB, low-threshold return mirrors with NRAMP 7/7 and PRCAP 3/3 um, NDIODE 8/0.18, NPUSH 20/0.18, return mirrors 0.35 um long, PSOURCE 6, PCAS and PRCAS 12/0.5 um | 30 | 0 | power-up dormant at four corners; at ss and -40 C the n-well lags over 0.1 and 1 us (extracted tile: forward bias 0.413 V, 2 wrong wells at each of these ramps) |
| probes | a23 with NRSINK, NRGATE and NRCAS at 1.5, 2.0 and 3.0 um | subset | | PW dormant at ss, -40 C, VDD 0.8 V, 2.0 V pulse -1.845, -1.810 and -1.735 V against a band edge of -1.8 V |
| a24 | a23 with NRSINK, NRGATE and NRCAS at 2.0 um and PRSOURCE and PRSOURCEB at 4.0 um | 30 | 0 | chosen; PW dormant -2.001 V at the same point |
| a25 | a24 with NSINK on RS and NSINKB on rbn in series, both 2.0 um, PSOURCE and PSOURCEB on selb, sel and selp left out, LN 2.0, SAN and SBN 2.0 and NDIODE 9.0 um (attempt 6 of the study Word-line pulse of a row) | 30 | 0 | chosen; settles faster than a24 at every corner (3.02 to 12.68 ns against 4.29 to 20.06 ns) and returns after a 20 ns access at ss and -40 C |

The changes from a21 to a23 answer the causes that the waveforms of a21's runs showed (those runs and the probes of single changes are not kept). The peak at NRESET and NHOLD came from the p-well leading at select and coupling the n-well above VNWELL, so the p side now starts from selp, one gate after sel. NDIODE peaked because its threshold at -40 C needs more gate-source voltage than the cascode's headroom left, and the shorter diode and NPUSH (0.18 um) and the wider diode lower it. The p-side cascode, low-threshold and 0.35 um long, leaked enough to pull px below VSS; at 12/0.5 um it does not. The RS edge coupled bumps onto sel and selb that opened NSINK for a moment after deselect, which the gate capacitors damp. For power-up, sizes alone did not bring the n-well up dormant: the return mirror must conduct before the core does, hence its low-threshold devices, and its gate must stay near VDD while VNWELL ramps. With NRAMP at 5/5 um the n-well left its band at the end of a ramp, at 6/6 um it kept 28 mV of margin, and 7/7 um was taken.

### Figures of a24

`points.py --drivers cells/dlc_welldrv.spice --folder F --workers 4` at commit 3cb24e5 gave the following on the schematic tile.

| Corner | VDD (V) | Pulse (V) | NW selected (V) | PW selected (V) | NW dormant (V) | PW dormant (V) | Edges missed | Peak oxide (V) | Device |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.8 | 0.5 | 0.778 | 0.001 | 1.302 | -0.500 | 0 | 0.826 | XSLPB |
| tt | 0.8 | 1.0 | 0.778 | 0.001 | 1.800 | -1.000 | 0 | 1.022 | XNPULL |
| tt | 0.8 | 2.0 | 0.791 | 0.001 | 2.800 | -2.000 | 0 | 2.010 | XNPULL |
| tt | 1.0 | 0.5 | 0.969 | 0.002 | 1.503 | -0.500 | 0 | 1.029 | XSLPB |
| tt | 1.0 | 1.0 | 0.969 | 0.002 | 2.000 | -1.000 | 0 | 1.031 | XNPULL |
| tt | 1.0 | 2.0 | 0.971 | 0.002 | 3.000 | -2.000 | 0 | 2.029 | XNPULL |
| ss_cold | 0.8 | 0.5 | 0.783 | 0.000 | 1.300 | -0.499 | 0 | 0.899 | XNDIODE |
| ss_cold | 0.8 | 1.0 | 0.785 | 0.000 | 1.800 | -1.000 | 0 | 1.093 | XPCLEARCAS |
| ss_cold | 0.8 | 2.0 | 0.900 | 0.000 | 2.800 | -2.001 | 0 | 2.028 | XPCLEARCAS |
| ss_cold | 1.0 | 0.5 | 0.979 | 0.001 | 1.497 | -0.500 | 0 | 1.039 | XNDIODE |
| ss_cold | 1.0 | 1.0 | 0.979 | 0.001 | 2.000 | -1.000 | 0 | 1.045 | XNDIODE |
| ss_cold | 1.0 | 2.0 | 0.986 | 0.001 | 3.000 | -2.000 | 0 | 2.020 | XPCAS |
| ss_hot | 0.8 | 0.5 | 0.778 | 0.001 | 1.300 | -0.500 | 0 | 0.826 | XSTN |
| ss_hot | 0.8 | 1.0 | 0.778 | 0.001 | 1.800 | -1.000 | 0 | 1.065 | XNRESET |
| ss_hot | 0.8 | 2.0 | 0.785 | 0.001 | 2.800 | -2.000 | 0 | 2.186 | XNRESET |
| ss_hot | 1.0 | 0.5 | 0.969 | 0.002 | 1.500 | -0.500 | 0 | 1.035 | XSTN |
| ss_hot | 1.0 | 1.0 | 0.970 | 0.002 | 1.999 | -1.000 | 0 | 1.035 | XSTN |
| ss_hot | 1.0 | 2.0 | 0.971 | 0.002 | 2.999 | -2.000 | 0 | 2.140 | XNRESET |
| ff_cold | 0.8 | 0.5 | 0.772 | 0.001 | 1.302 | -0.500 | 0 | 0.854 | XNDIODE |
| ff_cold | 0.8 | 1.0 | 0.772 | 0.001 | 1.800 | -1.000 | 0 | 1.039 | XPCLEARCAS |
| ff_cold | 0.8 | 2.0 | 0.819 | 0.001 | 2.800 | -2.000 | 0 | 2.010 | XPCLEARCAS |
| ff_cold | 1.0 | 0.5 | 0.962 | 0.002 | 1.502 | -0.501 | 0 | 1.030 | XSTP |
| ff_cold | 1.0 | 1.0 | 0.962 | 0.002 | 2.000 | -1.000 | 0 | 1.038 | XNPULL |
| ff_cold | 1.0 | 2.0 | 0.966 | 0.002 | 3.000 | -2.000 | 0 | 2.034 | XNPULL |
| ff_hot | 0.8 | 0.5 | 0.781 | 0.003 | 1.300 | -0.500 | 0 | 0.829 | XSTN |
| ff_hot | 0.8 | 1.0 | 0.790 | 0.003 | 1.800 | -1.000 | 0 | 1.077 | XNRESET |
| ff_hot | 0.8 | 2.0 | 0.819 | 0.001 | 2.800 | -2.000 | 0 | 2.148 | XNRESET |
| ff_hot | 1.0 | 0.5 | 0.963 | 0.004 | 1.500 | -0.500 | 0 | 1.034 | XSTN |
| ff_hot | 1.0 | 1.0 | 0.966 | 0.004 | 2.000 | -1.000 | 0 | 1.035 | XNRESET |
| ff_hot | 1.0 | 2.0 | 0.973 | 0.003 | 3.000 | -2.000 | 0 | 2.111 | XNRESET |

At ss and -40 C with VDD 0.8 V and a 2.0 V pulse NW selected is 0.900 V, the tightest of the selected levels, 0.100 V inside the band's edge of 1.0 V. At ff and -40 C with VDD 0.8 V and a 2.0 V pulse it is 0.819 V. Every dormant level lies within 5 mV of its rail.

| Corner | Drivers dormant (pW) | Cells tied C (pW) | Budget (pW) | Over budget | Selected power (uW) | Pulse energy (fJ) | Selected bias ratio |
|---|---|---|---|---|---|---|---|
| tt | 18.45 | 300.9 | 100.3 | 0.1839 | 24.81 | 698.8 | 0.355 |
| ss_cold | 0.0448 | 0.4559 | -1.287 | 1e+12 | 5.188 | 796.7 | 0.06512 |
| ss_hot | 1092 | 5674 | 1891 | 0.5774 | 25.08 | 837.8 | 0.2994 |
| ff_cold | 0.2697 | 10.87 | 3.623 | 0.07442 | 18.26 | 555.9 | 0.3284 |
| ff_hot | 2.539e+04 | 1.162e+05 | 3.873e+04 | 0.6556 | 49.84 | 578.3 | 0.8618 |

points switched both ways 30 of 30, edges missed 0 of 120, dormant power within budget at 4 of 4 barred corners, selected bias within one pulse at 5 of 5 corners. The dormant power is at most 0.66 of the budget (ff and 100 C) and the selected bias at most 0.86 of a well pulse (ff and 100 C). `signoff run signoff/dlc8x8.toml --only spec` at commit 3cb24e5, whose shifter bench takes C from eight extracted tiles, gave no edge missed at the 30 points, 0.655 for the dormant power and 0.862 for the selected bias.

### Figures of a25

`points.py --drivers cells/dlc_welldrv.spice --folder F --workers 4` at commit 8e2383e gave the following on the schematic tile.

| Corner | VDD (V) | Pulse (V) | NW selected (V) | PW selected (V) | NW dormant (V) | PW dormant (V) | Edges missed | Peak oxide (V) | Device |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.8 | 0.5 | 0.776 | 0.001 | 1.302 | -0.500 | 0 | 0.834 | XNCAS |
| tt | 0.8 | 1.0 | 0.776 | 0.001 | 1.800 | -1.000 | 0 | 1.024 | XNPULL |
| tt | 0.8 | 2.0 | 0.789 | 0.001 | 2.800 | -2.000 | 0 | 2.012 | XNPULL |
| tt | 1.0 | 0.5 | 0.967 | 0.002 | 1.503 | -0.500 | 0 | 1.032 | XRTP1 |
| tt | 1.0 | 1.0 | 0.967 | 0.002 | 2.000 | -1.000 | 0 | 1.033 | XNPULL |
| tt | 1.0 | 2.0 | 0.969 | 0.002 | 3.000 | -2.000 | 0 | 2.031 | XNPULL |
| ss_cold | 0.8 | 0.5 | 0.782 | 0.000 | 1.300 | -0.498 | 0 | 0.920 | XNDIODE |
| ss_cold | 0.8 | 1.0 | 0.783 | 0.000 | 1.800 | -1.000 | 0 | 1.152 | XPCLEARCAS |
| ss_cold | 0.8 | 2.0 | 0.890 | 0.000 | 2.800 | -2.002 | 0 | 2.060 | XPCLEARCAS |
| ss_cold | 1.0 | 0.5 | 0.977 | 0.001 | 1.497 | -0.500 | 0 | 1.042 | XNDIODE |
| ss_cold | 1.0 | 1.0 | 0.977 | 0.001 | 2.000 | -1.000 | 0 | 1.045 | XNDIODE |
| ss_cold | 1.0 | 2.0 | 0.984 | 0.001 | 3.000 | -2.000 | 0 | 2.022 | XPCAS |
| ss_hot | 0.8 | 0.5 | 0.776 | 0.001 | 1.300 | -0.500 | 0 | 0.826 | XRTP1 |
| ss_hot | 0.8 | 1.0 | 0.776 | 0.001 | 1.800 | -1.000 | 0 | 1.062 | XNRESET |
| ss_hot | 0.8 | 2.0 | 0.782 | 0.001 | 2.799 | -2.000 | 0 | 2.175 | XNRESET |
| ss_hot | 1.0 | 0.5 | 0.967 | 0.002 | 1.500 | -0.500 | 0 | 1.031 | XRTP1 |
| ss_hot | 1.0 | 1.0 | 0.967 | 0.002 | 1.999 | -1.000 | 0 | 1.046 | XNRESET |
| ss_hot | 1.0 | 2.0 | 0.969 | 0.002 | 2.999 | -2.000 | 0 | 2.148 | XNRESET |
| ff_cold | 0.8 | 0.5 | 0.769 | 0.001 | 1.302 | -0.500 | 0 | 0.858 | XNDIODE |
| ff_cold | 0.8 | 1.0 | 0.770 | 0.001 | 1.800 | -1.000 | 0 | 1.076 | XPCLEARCAS |
| ff_cold | 0.8 | 2.0 | 0.816 | 0.001 | 2.800 | -2.000 | 0 | 2.042 | XPCLEARCAS |
| ff_cold | 1.0 | 0.5 | 0.959 | 0.002 | 1.502 | -0.501 | 0 | 1.034 | XRTP1 |
| ff_cold | 1.0 | 1.0 | 0.959 | 0.002 | 2.000 | -1.000 | 0 | 1.040 | XNPULL |
| ff_cold | 1.0 | 2.0 | 0.963 | 0.002 | 3.000 | -2.000 | 0 | 2.037 | XNPULL |
| ff_hot | 0.8 | 0.5 | 0.779 | 0.003 | 1.300 | -0.500 | 0 | 0.825 | XCSELB |
| ff_hot | 0.8 | 1.0 | 0.787 | 0.003 | 1.800 | -1.000 | 0 | 1.064 | XNRESET |
| ff_hot | 0.8 | 2.0 | 0.816 | 0.001 | 2.800 | -2.000 | 0 | 2.134 | XNRESET |
| ff_hot | 1.0 | 0.5 | 0.961 | 0.004 | 1.500 | -0.500 | 0 | 1.025 | XCSELB |
| ff_hot | 1.0 | 1.0 | 0.963 | 0.004 | 2.000 | -1.000 | 0 | 1.037 | XNPULL |
| ff_hot | 1.0 | 2.0 | 0.971 | 0.003 | 3.000 | -2.000 | 0 | 2.106 | XNRESET |

| Corner | Drivers dormant (pW) | Cells tied C (pW) | Budget (pW) | Over budget | Selected power (uW) | Pulse energy (fJ) | Selected bias ratio |
|---|---|---|---|---|---|---|---|
| tt | 17.52 | 300.9 | 100.3 | 0.1747 | 25.33 | 700.1 | 0.3618 |
| ss_cold | 0.04299 | 0.4559 | -1.287 | 1e+12 | 5.367 | 797.9 | 0.06727 |
| ss_hot | 996.5 | 5674 | 1891 | 0.5269 | 25.76 | 839.5 | 0.3068 |
| ff_cold | 0.2774 | 10.87 | 3.623 | 0.07657 | 18.58 | 557.1 | 0.3335 |
| ff_hot | 2.378e+04 | 1.162e+05 | 3.873e+04 | 0.614 | 50.46 | 579.6 | 0.8707 |

points switched both ways 30 of 30, edges missed 0 of 120, dormant power within budget at 4 of 4 barred corners, selected bias within one pulse at 5 of 5 corners. The dormant power is at most 0.614 of the budget and the selected bias at most 0.871 of a well pulse, both at ff and 100 C. `signoff run signoff/dlc8x8.toml --only spec -j 4` at the same commit, with eight extracted tiles, gave no edge missed at the 30 points, 0.6136 for the dormant power and 0.8707 for the selected bias. At ss and -40 C with VDD 0.8 V and a 2.0 V pulse NW selected is 0.890 V, 10 mV below a24's. Every dormant level lies within 5 mV of its rail.

### Oxide voltage

The peak oxide voltage at the nominal point (VDD 1.0 V, 1.0 V pulse) of a24 is 1.031 V at tt (NPULL), 1.045 V at ss and -40 C (NDIODE), 1.035 V at ss and 100 C (STN), 1.038 V at ff and -40 C (NPULL) and 1.035 V at ff and 100 C (NRESET), within 1.05 V at every corner but with only 5 mV to spare at ss and -40 C. A core device such as STN exceeds VDD because the RS edge, 0.1 ns in the bench, couples its nodes past the rails for a moment; the gate capacitors that damp this were sized on that edge, and a slower edge from a real word-line driver was not run. Away from the nominal point the peak exceeds 1.05 V at VDD 0.8 V with a 1.0 V pulse at ss and -40 C (1.093 V, PCLEARCAS), ss and 100 C (1.065 V, NRESET) and ff and 100 C (1.077 V, NRESET), because the domains then span 1.8 V and the devices whose gate sits on a core rail see VNWELL - VDD or more. At 0.5 V pulses the peak is at most 1.039 V. At 2.0 V pulses it is 2.01 to 2.19 V, in the devices with a gate on a rail of the other domain (NPULL, NRESET, PCAS, PCLEARCAS).

The peak of a25 at the nominal point is 1.033 V at tt (NPULL), 1.045 V at ss and -40 C (NDIODE), 1.046 V at ss and 100 C (NRESET), 1.040 V at ff and -40 C (NPULL) and 1.037 V at ff and 100 C (NPULL), within 1.05 V at every corner, and on the row's stress bench 1.040 to 1.049 V (study Word-line pulse of a row). Away from the nominal point, at VDD 0.8 V with a 1.0 V pulse, it is higher than a24's: 1.152 V at ss and -40 C (PCLEARCAS), 1.062 V at ss and 100 C and 1.064 V at ff and 100 C (NRESET), and 1.076 V at ff and -40 C (PCLEARCAS), where a24 had 1.039 V. No limit applies there, but the figure is worse. At 2.0 V pulses the peak is 2.012 to 2.175 V (Figures of a25 above, 2.175 V in NRESET at ss and 100 C with VDD 0.8 V), in the same four devices as for a24, whose gates sit on a rail of the other domain. Row 1's limit is therefore met at the nominal rails only, and a disturb test at 2.0 V pulses overstresses these devices. The stress bench runs the corners' nominal rails only (VDD 1.0 V, VNWELL 2.0 V, VPWELL -1.0 V).

For a21 the peak at the nominal point was 1.11 to 1.21 V, in NDIODE at tt and at -40 C, in NRESET at ss and 100 C and in PSOURCE at ff and 100 C. The causes and the changes that answer them are under Attempts above.

### Power-up of a25

`signoff run signoff/dlc8x8.toml --only spec -j 4` at commit 8e2383e, with eight extracted tiles on the wells, gave the following in the same form as for a24 below: peak oxide (V), peak forward bias (V) and wrong wells, summed over the two RBBALL levels for the allowed order and the larger of the two for the wrong orders.

| Corner | 0.1 us | 1 us | 10 us | wells first, 1 us, RBBALL low | VDD first, 1 us, RBBALL low |
|---|---|---|---|---|---|
| tt | 1.008, 0.218, 0 | 1.006, 0.198, 0 | 1.000, 0.163, 0 | 2.000, 0.326, 0 | 1.001, 0.608, 1 |
| ss, -40 C | 1.015, 0.412, 2 | 1.006, 0.337, 2 | 1.000, 0.275, 0 | 2.000, 0.453, 0 | 1.006, 0.710, 2 |
| ss, 100 C | 1.010, 0.210, 0 | 1.000, 0.198, 0 | 1.000, 0.127, 0 | 2.000, 0.269, 0 | 1.001, 0.518, 1 |
| ff, -40 C | 1.006, 0.226, 0 | 1.003, 0.221, 0 | 1.000, 0.198, 0 | 2.000, 0.329, 0 | 1.002, 0.652, 2 |
| ff, 100 C | 1.004, 0.214, 0 | 1.001, 0.149, 0 | 1.000, 0.068, 0 | 2.000, 0.154, 0 | 1.001, 0.583, 1 |

The rows powerup_oxide, powerup_forward and powerup_state read 1.0148 V, 0.4122 V and 4 wrong wells at ss and -40 C, as for a24 to the millivolt: the return mirrors and their ramp capacitors are those of a24, and a25 changes only the select path, LN and the decode's nfets, which RS keeps off while it is low. Against a24 the peak oxide voltage is 1 mV lower at ss and -40 C over 0.1 us and 1 mV higher at tt over 0.1 us. `benches/powerup_run.py --netlist cells/dlc6t_tile.spice --drivers D --vdd 1.0 --pulse 1.0` on the schematic tile at c55fc29, with D the a24 cell and the variant of attempt 6, gave at ss and -40 C over 0.1 us 0.405626 V and 0.405636 V of forward bias, 10 uV more for a25, with the same wrong wells. powerup_forward and powerup_state stay on signoff/pending.

### Power-up of a24

`signoff run signoff/dlc8x8.toml --only spec` at commit 3cb24e5, whose power-up bench loads the wells with eight extracted tiles, gave the following at VDD 1.0 V and a 1.0 V pulse as peak oxide (V), peak forward bias (V) and wrong wells over the two RBBALL levels.

| Corner | 0.1 us | 1 us | 10 us | wells first, 1 us, RBBALL low | VDD first, 1 us, RBBALL low |
|---|---|---|---|---|---|
| tt | 1.007, 0.218, 0 | 1.006, 0.198, 0 | 1.000, 0.163, 0 | 2.000, 0.326, 0 | 1.001, 0.612, 1 |
| ss, -40 C | 1.016, 0.412, 2 | 1.006, 0.337, 2 | 1.000, 0.275, 0 | 2.000, 0.453, 0 | 1.006, 0.710, 2 |
| ss, 100 C | 1.010, 0.219, 0 | 1.000, 0.203, 0 | 1.000, 0.128, 0 | 2.000, 0.269, 0 | 1.001, 0.519, 1 |
| ff, -40 C | 1.006, 0.226, 0 | 1.003, 0.222, 0 | 1.000, 0.198, 0 | 2.000, 0.329, 0 | 1.002, 0.655, 2 |
| ff, 100 C | 1.004, 0.214, 0 | 1.001, 0.149, 0 | 1.000, 0.068, 0 | 2.000, 0.154, 0 | 1.000, 0.584, 1 |

`benches/powerup_run.py --netlist cells/dlc6t_tile.spice --drivers cells/dlc_welldrv.spice --vdd 1.0 --pulse 1.0` at each corner, at the same commit, with the schematic tile, gave the same wrong wells in every run, figures within 0.04 V of these in the allowed order and within 0.11 V in the wrong orders (at ss and -40 C 0.406 V and 2 wrong wells over 0.1 us, 0.333 V and 2 over 1 us, 0.271 V and none over 10 us).

In the allowed order the wells come up dormant at tt, at 100 C and at ff and -40 C over every ramp, with at most 1.016 V of oxide voltage and 0.226 V of forward bias. At ss and -40 C the n-well is the wrong well in both runs of the 0.1 and 1 us ramps: when VDD first reaches 0.8 V it lies 0.67 V (0.1 us) and 0.32 V (1 us) below VNWELL, and the p-well within 0.045 V of VPWELL. Over 10 us it comes within 0.052 V. The return mirror, NPULL, carries the charge that follows the ramp of VNWELL and the p-well junction's coupling, and at ss and -40 C its low-threshold devices with nr held near VDD by NRAMP do not keep up with a ramp of 20 V/us. The forward bias of 0.41 V is that lag, from the cells' pull-up sources at VDD to the n-well. Faster return at this corner needs a larger NPULL or a gate held further below VNWELL during the ramp, at the price of the oxide voltage (NPULL already peaks at 1.031 to 1.038 V at nominal) and of area; neither was run. The rows powerup_forward and powerup_state stay on signoff/pending with this figure.

In the wrong orders, wells first puts the full VNWELL - VDD of 2.0 V across the gates that sit on VDD while VDD is still 0 V, and VDD first forward-biases the cells' pull-up sources to the n-well by 0.52 to 0.71 V until VNWELL follows. The plan allows neither order, so the bench prints them and no row bars them.

The power-up of a21 (commit b5e9b67, extracted tile) left the n-well wrong in every run of the allowed order, with up to 1.46 V of oxide voltage and up to 0.80 V of forward bias: nothing pulled NW up until VDD reached about 0.5 V, because NHOLD's gate drive during the ramp is only VDD, and at ff and 100 C the one-shot did not fire.

### Energy of the one-shot

The figures below are those of a24. The script was not run on a25, whose one-shot is timed by LP as in a24 but now also fires after a 20 ns access at ss and -40 C.

`benches/studies/driver-topologies/deselect_energy.py` integrates the rail power of each switch run over the microsecond after RS falls, less the power at the end of the run, and times the one-shot. On the folder of the a24 run above it gave the following at a 1.0 V pulse, against the pulse energy of the same point.

| Corner | VDD 1.0 V (fJ) | Over the pulse energy | One-shot (ns) | VDD 0.8 V (fJ) | One-shot (ns) |
|---|---|---|---|---|---|
| tt | 4094 | 5.86 | 32.2 | 2902 | 146.8 |
| ss, -40 C | 9976 | 12.5 | 194.1 | one-shot not over | over 900 |
| ss, 100 C | 4619 | 5.51 | 31.5 | 3291 | 96.8 |
| ff, -40 C | 3719 | 6.69 | 32.4 | 2958 | 245.8 |
| ff, 100 C | 3298 | 5.70 | 11.9 | 2247 | 24.9 |

One pulse energy of it is the wells' return, so the one-shot costs 4.5 to 11.5 well pulses per access at VDD 1.0 V, against 3.5 to 5.5 for a21 (the same script on the a21 run). NRSINK is twice as wide as in a21 and PRCAS wider, and at ss and -40 C the one-shot lasts 194 ns; the share of each change was not separated. Its current is set only by the sizes of NRSINK and PRSOURCE, with no limiter. At ss and -40 C with VDD 0.8 V the one-shot is still on when the run ends, 1 us after the fall, so the script gives no figure there. No row of the specification or of the project bounds this energy yet (finding D2 of the review table).

## Current-mode topology

The core decodes sel = RS and not RBBALL with a NAND and two inverters. Each well has one shifter and one output stage.

| Device | Type | W/L (um), present | Drain, gate, source, body | Role |
|---|---|---|---|---|
| NSINK | nfet | 0.84/1.0 | nx, sel, VSS, VSS | core current while selected |
| NCAS | nfet | 0.84/0.15 | nd, VDD, nx, VSS | cascode that keeps nx below VDD |
| NDIODE | pfet | 4.0/0.25 | nd, nd, VNWELL, VNWELL | diode of the n-domain |
| NLOAD | pfet | 0.42/8.0 | nd, VDD, VNWELL, VNWELL | always-on return of nd |
| NMIRROR | pfet | 8.0/0.25 | ne, nd, VNWELL, VNWELL | mirror of the diode |
| NRESET | nfet | 0.42/2.0 | ne, nd, VDD, VDD | holds ne at VDD while nd is high |
| NB1, NB2 | inverters | 0.84, 0.42 over 0.15 and 2.0/0.5, 1.0/0.15 | VNWELL to VDD | buffer ne to ng |
| NPULL | pfet | 10/0.15 | NW, ng, VNWELL, VNWELL | dormant level |
| NPUSH | nfet | 10/0.25 | NW, ng, VDD, VDD | selected level |

The p-well side mirrors it between VPWELL and VSS. Its source is a core mirror: PREFSINK (nfet 0.42/4.0, gate sel) draws a reference current through the diode PREF (pfet 4.0/0.25 from VDD), and PSOURCE (pfet 16/0.25, gate pm, the diode's node) and PCAS (pfet 16/0.15, gate VSS) carry its copy into the diode PDIODE (nfet 1.0/0.5); PREFRESET (pfet 0.42/0.15, gate sel) holds pm at VDD while the row is dormant. PLOAD (nfet 0.42/16) returns the diode, PMIRROR (nfet 4.0/0.5) and PRESET (pfet 0.42/8) form the first stage, PB1 (pfet 0.84/0.5, nfet 0.42/0.15) and PB2 buffer it, and PPULL (nfet 5/0.15) and PPUSH (pfet 20/0.25) drive PW. The select inverter's pfet is 0.84/0.25. Every device of a driver domain has its body at a rail of that domain, and every device carries the drain and source areas of a single-contact finger (0.29 um of diffusion).

The topology has no latch. With the row dormant no core current flows, the diode nodes sit at their domain's outer rail, and every always-on load has no voltage across it, so the dormant state costs no standing current and is set by the levels of RS and RBBALL alone. With the row selected the core currents flow as long as RS stays high, which is the selected row's bias.

### Attempt 1: the first sizes

The sizes of commit f2ffd4c (NDIODE 2.0/0.5, NMIRROR 4.0/0.5, NRESET 0.42/8, PSOURCE 2.0/0.5 with its gate on selb, every inverter pfet 0.15 um long) switch both ways at 6 points: tt, ss_hot and ff_hot at 1.0 V with a 1.0 V pulse, ss_hot and ff_hot at 1.0 V with 2.0 V, and ff_hot at 0.8 V with 1.0 V.

| Corner | Drivers dormant (pW) | Cells tied C (pW) | Budget (pW) | Over budget | Selected power (uW) | Pulse energy (fJ) | Selected bias ratio |
|---|---|---|---|---|---|---|---|
| tt | 108.2 | 300.9 | 100.3 | 1.079 | 21.07 | 679.6 | 0.31 |
| ss_cold | 0.03382 | 0.4559 | -1.287 | 1e+12 | 14.59 | 3.0e-06 | 4.8e+07 |
| ss_hot | 2063 | 5674 | 1891 | 1.091 | 22.47 | 815.5 | 0.2755 |
| ff_cold | 4.059 | 10.87 | 3.623 | 1.12 | 24.77 | 1.3e-05 | 1.9e+07 |
| ff_hot | 4.67e+04 | 1.162e+05 | 3.873e+04 | 1.206 | 33.19 | 561 | 0.5915 |

The dormant power is 1.08 to 1.21 times the budget at the four barred corners. An operating point with each device's drain current (`@m.xd.x<name>...[id]` of ngspice) shows where it goes: at tt, 1.0 V and a 1.0 V pulse, the pfets that are off while the row is dormant and 0.15 um long, NB2P (2.0 um), PB1P and the select inverter's SLP (0.84 um each), carry 42.6, 32.2 and 32.2 pA of the 108 pA, and at ff and 100 C 24.0, 11.5 and 11.5 nA. The nfets that are off at the same time, such as NPUSH at 10 um, carry under 1 pA at tt. At -40 C with a 1.0 V pulse (ss and ff) the n-well reaches VDD but does not return and the p-well is never selected, so the pulse energy there is nearly zero.

### Attempt 2

Three changes led from attempt 1 to attempt 2 (commit 2ccff3e). The pfets that are off while dormant became longer (NB2P and PB1P 0.5 um, SLP 0.25 um): at 0.5 um the same devices leak about a hundredth as much, and the dormant power fell to 0.008 to 0.09 of the budget. PSOURCE became 4.0/0.25 um, so that the p-side source, whose cascode PCAS has its gate at VSS and conducts only while px lies a pfet threshold above VSS, still selects the p-well at -40 C. NDIODE and NMIRROR became 8.0/0.5 and 16.0/0.5 um. A coordinate search over twelve sizes of this topology (sink, diode, mirror, loads, resets and sources, one size at a time over two to four values each, 11 evaluations of the 30 points), starting from attempt 1's sizes with NB2P and PB1P at 0.5 um, found no size step that lowered the edges missed below 41; these changes were found by reading the waveforms of the failing points. The runs of the search are not kept.

Attempt 2 switched both ways at 10 points. Its n-well did not return at -40 C with VDD 1.0 V: after the sink stops, nd rises only as fast as the diode charges its own gate, about 100 fF for the 8 and 16 um devices at 0.5 um, and NLOAD adds to it, so NRESET (gate nd) stayed below its threshold for the whole hold (at ss, -40 C, nd was 1.33 V 1 us after RS fell). Its selected bias was 2.63 of a well pulse at ff, -40 C (over that incomplete pulse) and 1.56 at ff, 100 C, where the p-side source alone drew 31.5 uA (operating point with RS high).

### Present sizes

Attempt 3 (commit 04fc697) is the present cell. A grid over the n side at the 12 points of tt, ss and ff at -40 C with VDD 0.8 and 1.0 V and pulses of 1.0 and 2.0 V (36 sets: NLOAD 0.42/8, 0.42/2 and 1.0/1.0 um; NRESET 0.42/8 and 0.42/2 um; diode and mirror 8/16 at 0.5, 4/8 at 0.5 and 4/8 at 0.25 um; sink 0.84/1.0 and 0.84/0.5 um) gave the fewest edges missed, 11 against 15 for attempt 2, with NRESET at 0.42/2 and the diode and mirror at 4.0/0.25 and 8.0/0.25 um: the lighter diode node and the stronger reset return the n-well at -40 C. The p-side source became a mirror of a core reference that flows only while the row is selected, so that its current no longer follows the pfet's drive at ff and 100 C (6.2 uA there against 31.5 uA, operating point with RS high) while a 16 um PSOURCE and PCAS still select the p-well at VDD 0.8 V at tt. Five further probes of the present cell (`points.py` on netlists with one or two sizes changed, not kept) are not taken: a sink of 1.68 um switched 12 points but drew 1.11 and 1.14 well pulses of selected bias at ff; a mirror of 16 um switched 9; NLOAD at 0.42/16 um switched 9, with NRESET at 0.42/4 um as well 10, and NRESET at 0.42/4 um alone 11 with 37 edges missed and 1.01 well pulses of selected bias at ss, -40 C.

| Corner | VDD (V) | Pulse (V) | NW selected (V) | PW selected (V) | NW dormant (V) | PW dormant (V) | Edges missed | Peak oxide (V) | Device |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.8 | 0.5 | 1.300 | -0.500 | 1.300 | -0.500 | 2 | 0.892 | XSLN |
| tt | 0.8 | 1.0 | 0.800 | -0.000 | 1.800 | -1.000 | 0 | 1.204 | XPB1N |
| tt | 0.8 | 2.0 | 2.800 | -2.000 | 2.800 | -2.000 | 2 | 2.016 | XPB1P |
| tt | 1.0 | 0.5 | 1.500 | -0.500 | 1.500 | -0.500 | 2 | 1.100 | XSLN |
| tt | 1.0 | 1.0 | 1.000 | -0.000 | 2.000 | -1.000 | 0 | 1.346 | XPB1N |
| tt | 1.0 | 2.0 | 1.000 | 0.000 | 3.000 | -2.000 | 0 | 2.110 | XPB1P |
| ss_cold | 0.8 | 0.5 | 1.300 | -0.500 | 1.300 | -0.500 | 2 | 0.948 | XNDIODE |
| ss_cold | 0.8 | 1.0 | 1.800 | -1.000 | 1.800 | -1.000 | 2 | 1.103 | XNB1P |
| ss_cold | 0.8 | 2.0 | 2.800 | -2.000 | 2.800 | -2.000 | 2 | 2.000 | XNB1P |
| ss_cold | 1.0 | 0.5 | 1.500 | -0.500 | 1.500 | -0.500 | 2 | 1.117 | XNDIODE |
| ss_cold | 1.0 | 1.0 | 1.000 | -0.000 | 2.000 | -1.000 | 0 | 1.304 | XPB1N |
| ss_cold | 1.0 | 2.0 | 1.000 | -2.000 | 3.000 | -2.000 | 1 | 2.052 | XNPUSH |
| ss_hot | 0.8 | 0.5 | 1.300 | -0.503 | 1.300 | -0.000 | 3 | 0.897 | XSLN |
| ss_hot | 0.8 | 1.0 | 0.800 | -0.000 | 1.800 | -1.000 | 0 | 1.261 | XPB1N |
| ss_hot | 0.8 | 2.0 | 2.800 | -2.000 | 2.800 | -2.000 | 2 | 2.048 | XPB1N |
| ss_hot | 1.0 | 0.5 | 1.500 | -0.504 | 1.500 | -0.000 | 3 | 1.099 | XSLN |
| ss_hot | 1.0 | 1.0 | 1.000 | -0.000 | 2.000 | -1.000 | 0 | 1.338 | XPB1N |
| ss_hot | 1.0 | 2.0 | 1.000 | -0.000 | 3.000 | -2.000 | 0 | 2.186 | XPB1N |
| ff_cold | 0.8 | 0.5 | 1.300 | -0.500 | 1.300 | -0.500 | 2 | 0.992 | XNDIODE |
| ff_cold | 0.8 | 1.0 | 0.800 | -1.000 | 1.800 | -1.000 | 1 | 1.123 | XNB1P |
| ff_cold | 0.8 | 2.0 | 2.800 | -2.000 | 2.800 | -2.000 | 2 | 2.004 | XPB1P |
| ff_cold | 1.0 | 0.5 | 1.500 | -0.500 | 1.500 | -0.500 | 2 | 1.098 | XSLN |
| ff_cold | 1.0 | 1.0 | 1.000 | -0.000 | 2.000 | -1.000 | 0 | 1.323 | XPB1N |
| ff_cold | 1.0 | 2.0 | 1.000 | -2.000 | 3.000 | -2.000 | 1 | 2.046 | XPB1P |
| ff_hot | 0.8 | 0.5 | 1.300 | -0.000 | 1.262 | -0.001 | 2 | 0.989 | XPSOURCE |
| ff_hot | 0.8 | 1.0 | 0.800 | -0.000 | 1.800 | -1.000 | 0 | 1.285 | XPB1P |
| ff_hot | 0.8 | 2.0 | 2.800 | -0.000 | 2.800 | -2.000 | 1 | 2.086 | XPB1N |
| ff_hot | 1.0 | 0.5 | 1.500 | -0.000 | 1.461 | -0.001 | 2 | 1.192 | XPSOURCE |
| ff_hot | 1.0 | 1.0 | 1.000 | -0.000 | 2.000 | -1.000 | 0 | 1.352 | XPB1N |
| ff_hot | 1.0 | 2.0 | 1.000 | -0.000 | 3.000 | -2.000 | 0 | 2.244 | XPB1N |

At the specification's nominal point (VDD 1.0 V, pulse 1.0 V) the figures of each corner are as below.

| Corner | Drivers dormant (pW) | Cells tied C (pW) | Budget (pW) | Over budget | Selected power (uW) | Pulse energy (fJ) | Selected bias ratio |
|---|---|---|---|---|---|---|---|
| tt | 1.203 | 300.9 | 100.3 | 0.01199 | 27.64 | 679.6 | 0.4067 |
| ss_cold | 0.03112 | 0.4559 | -1.287 | 1e+12 | 16.93 | 782.3 | 0.2164 |
| ss_hot | 236.2 | 5674 | 1891 | 0.1249 | 25.59 | 815.5 | 0.3138 |
| ff_cold | 0.04042 | 10.87 | 3.623 | 0.01116 | 30.16 | 537.8 | 0.5608 |
| ff_hot | 409.7 | 1.162e+05 | 3.873e+04 | 0.01058 | 39.35 | 561 | 0.7013 |

The points that fail, by group:

- Every 0.5 V point (10 of 10) misses two or three edges: the n-well does not leave VNWELL within the hold at any of them, and the p-well is selected only at ff, 100 C and reaches VSS at ss, 100 C only after RS has fallen, so it is not back at VPWELL at the end of the run. The reach of these points is under Reach of a 0.5 V pulse.
- At VDD 0.8 V with a 2.0 V pulse (all five corners) the n-well is never selected: NLOAD, with 2.0 V of gate drive, and the diode take the sink's current with nd well above VDD, and NRESET, whose gate drive is nd - VDD, holds ne below the first inverter's threshold (at tt nd is 1.97 V and ne 0.89 V at the end of the hold). At four of these corners the p-well is not selected either. At ss, -40 C with VDD 0.8 V and a 1.0 V pulse neither well is selected, the n-well for the same reason and the p-well because its source's pfets have at most 0.8 V of gate drive.
- At -40 C with VDD 1.0 V and a 2.0 V pulse (ss and ff) and at ff, -40 C with VDD 0.8 V and a 1.0 V pulse the p-well is not selected.
- The peak oxide voltage at the nominal point is 1.30 to 1.35 V, in PB1's nfet at every corner: when the row is selected pd rises from VPWELL in a few nanoseconds, and its rise couples into pe through PMIRROR's gate-to-drain capacitance while PRESET turns off, so pe rises above VSS. In attempt 2 the same dip of ne in the n-domain gave 1.43 to 1.59 V in NB1's pfet. Keepers from VDD to ne and from VSS to pe, gated by the next stage (0.42/2 um, tried on a variant of attempt 2 with a 0.42/0.5 um sink), moved the peak to the p-side buffer at 1.22 to 1.32 V but raised the edges missed to 47 of 120, so they are not in the cell.

## Replica-biased cascode (attempt B)

`benches/studies/driver-topologies/replica_cascode.py` writes the second topology. The sink pulls the n-domain node nd through an nfet cascode and a pfet cascode NPCAS whose gate vb is set, while the row is selected, one pfet gate-source voltage below VDD by a diode NBIAS (pfet 4.0/0.5 um from VDD) and its own small sink (nfet 0.42/1.0 um), so that NPCAS stops nd at VDD. While the row is dormant vb is reset to VDD and no current flows. NPCAS has its body on nd and NBIAS on VDD, so that both have no body bias. nd drives three inverters and the output stage of the current-mode topology. The p side is its mirror image with an nfet cascode whose gate vbp sits one nfet gate-source voltage above VSS.

| Corner | Drivers dormant (pW) | Cells tied C (pW) | Budget (pW) | Over budget | Selected power (uW) | Pulse energy (fJ) | Selected bias ratio |
|---|---|---|---|---|---|---|---|
| tt | 1.413 | 300.9 | 100.3 | 0.01409 | 3.283 | 536.7 | 0.06116 |
| ss_cold | 0.03088 | 0.4559 | -1.287 | 1e+12 | 0.2667 | 615.5 | 0.004333 |
| ss_hot | 135.3 | 5674 | 1891 | 0.07154 | 6.632 | 815.5 | 0.08132 |
| ff_cold | 0.05434 | 10.87 | 3.623 | 0.015 | 0.5274 | 429.2 | 0.01229 |
| ff_hot | 387.8 | 1.162e+05 | 3.873e+04 | 0.01001 | 10.05 | 561 | 0.1791 |

It switches both ways at 2 of 30 points, ss and ff at 100 C with VDD 1.0 V and a 1.0 V pulse, and misses 45 edges. The bias fails for a reason of the kit: the pfet's threshold is close to VDD (0.955 V at ss and -40 C in the calibration tables, study Bitcell sizing, Skewed sections and 0.8 V), so VDD less a pfet gate-source voltage lies near VSS and the sink pulls vb to 28 mV at tt (operating point with RS high). NPCAS's source nd then sits a pfet gate-source voltage above VSS, below VDD, which is the overstress that the cascode was meant to prevent (peak 1.56 V at nominal) and leaves the n-domain inverter's input below its rail. A replica bias of this kind needs a supply well above the pfet threshold. Its dormant power and selected bias are the lowest of the three because its currents are set by small bias devices; at -40 C its n-well switches both ways with VDD 1.0 V, but its p-well is never selected.

## Topologies with metal capacitors

Two more topologies add the kit's metal capacitor (sky130_fd_pr__cap_mim_m3_1, taken at 2 fF/um2) to kick driver-domain nodes from core edges. `points.py` ran each once at the sizes of its generator, on the schematic tile, and neither was sized further.

| Topology | Generator | Points switched of 30 | Edges missed | Dormant power, worst over budget | Selected bias, worst | Peak oxide at nominal (V) |
|---|---|---|---|---|---|---|
| coupled keeper | `coupled_keeper.py` | 7 | 32 | 0.504 (ff and 100 C) | 2.62 of a pulse (ff and -40 C), over at 3 corners | 1.07 to 1.16 |
| bootstrapped current-mode | `bootstrap_hybrid.py` | 19 | 14 | 0.292 (ss and 100 C) | 0.671 (ff and 100 C) | 1.13 to 1.15 |

The coupled keeper holds each domain's state in a weak latch, flipped by capacitors from the select edges and pulled by a current-mode level path. At tt and at -40 C its n-well does not return to VNWELL after a 1.0 V pulse (NW dormant 1.0 V at VDD 1.0 V), and at ss and -40 C it switches at no point. The cause was not studied further. At tt and at ff and -40 C its pulse energy is small because the n-well does not return, and its selected bias is taken over that part of a pulse. The bootstrapped current-mode topology adds to the current-mode shifters of the present cell a parallel output device for each well edge whose gate is bootstrapped past the rail by a capacitor, as in a DRAM word-line driver. It switches at 19 points against 11 for the current-mode cell. It misses at every 2.0 V pulse but at 100 C with VDD 1.0 V, and at ss and -40 C with 0.5 and 1.0 V pulses at VDD 0.8 V and a 0.5 V pulse at VDD 1.0 V. At 2.0 V pulses its peak oxide voltage is 2.4 to 2.6 V, in PMIRROR and in the bootstrap's precharge device PPRE.

## Reach of a 0.5 V pulse

`benches/studies/driver-topologies/drive.py` gives the current of a 1/0.15 um kit device with the gate drive of a driver domain and half of it across the channel.

| Corner | nfet 0.5 V (nA/um) | pfet 0.5 V (nA/um) | nfet 1.0 V (uA/um) | pfet 1.0 V (uA/um) |
|---|---|---|---|---|
| tt | 15 | 29.5 | 54.6 | 15.1 |
| ss_cold | 0.333 | 0.258 | 35.7 | 3 |
| ss_hot | 41.8 | 220 | 44.7 | 19.7 |
| ff_cold | 5.12 | 2.42 | 71.1 | 10.8 |
| ff_hot | 152 | 1.21e+03 | 72.3 | 33.5 |

With a 0.5 V pulse every device of a driver domain has at most 0.5 V of gate drive, unless its gate comes from another domain, which at the nominal pulse would put more than 1.05 V across its oxide. The n-well's charge over half the nominal swing is about half of the 295 fC above, some 150 fC. Moving it in the bench's 1 us needs 150 nA, which at ss and -40 C takes 450 um of nfet or 580 um of pfet in the output stage alone, and every stage before it shrinks its load by the same current density. At ff and -40 C the same charge needs 30 to 60 um, and at the other corners 1 to 10 um. The 0.5 V points at ss and -40 C are therefore out of reach of a driver whose devices keep within one domain's drive at the size of a row's periphery; at ff and -40 C and at the warm corners they are not, and the present sizes miss them because the shifter's own stages, sized for the nominal pulse, do not switch (nd is held by a diode that needs about a pfet threshold, more than the 0.5 V domain, to carry the sink current). This analysis rests on the table above and on the bench's well charge at tt; no driver sized for 0.5 V was run.

## Power-up

`benches/powerup_run.py` (reusablewellsizer.powerup) is the command of the bench powerup. It holds RS low and ramps the rails from 0 V in three orders: the allowed order (VDD, VNWELL and VPWELL together to 1.0, 2.0 and -1.0 V) over 0.1, 1 and 10 us, and the two wrong orders, wells first (VNWELL and VPWELL, then VDD) and VDD first, over 1 us each; every order runs with RBBALL low and with RBBALL ramped with VDD, and every run then settles for 2 us with a step of at most 1 ns. The deck loads the wells with the tub diodes above and with eight dlc6t_tile netlists in standby, whose pull-up sources sit at VDD. The topology has no latch, so there is no latch state to start from, and the transient starts from 0 V on every node (uic).

| Figure | Definition |
|---|---|
| peak_oxide_v | largest \|VGS\| or \|VGD\| of any driver device, over the six runs of the allowed order |
| peak_forward_v | largest forward bias over the six runs of the allowed order, of every source and drain junction of the drivers and of the row's junctions (p-well to n-well, substrate to n-well, VDD to n-well through the cells' pull-up sources, p-well to VSS) |
| wrong_wells | wells that lie more than 10% of the pulse from their dormant rail at any time after VDD first reaches 0.8 V, summed over the six runs; each ramp's own figures carry the suffix _ramp_0p1us, _ramp_1us or _ramp_10us |

`signoff sim -j 5 signoff/dlc8x8.toml powerup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` at commit 04fc697 (extracted tile, about 30 s on seven CPUs) gave the following for the allowed order, as peak oxide (V), peak forward bias (V) and wrong wells of the two runs at each ramp.

| Corner | 0.1 us | 1 us | 10 us |
|---|---|---|---|
| tt | 1.190, 0.410, 4 | 1.033, 0.330, 4 | 1.000, 0.257, 2 |
| ss, -40 C | 1.207, 0.465, 4 | 1.121, 0.399, 4 | 1.004, 0.342, 4 |
| ss, 100 C | 1.113, 0.372, 4 | 1.008, 0.270, 2 | 1.000, 0.175, 2 |
| ff, -40 C | 1.209, 0.434, 4 | 1.093, 0.371, 4 | 1.002, 0.316, 2 |
| ff, 100 C | 1.146, 0.281, 4 | 1.147, 0.158, 2 | 1.153, 0.155, 0 |

The faster the ramp, the more wells are wrong and the higher the peaks: at 0.1 us both wells are wrong in both runs at every corner, and at 1 us at every corner but the two at 100 C. At 10 us and tt the n-well follows VNWELL from VDD 0.8 V, but the p-well stays at VSS until VDD nears 1.0 V: PRESET, whose gate drive is the p-well rail's depth, only 0.8 V at that moment and below the pfet's threshold at that length, cannot lift pe to VSS (pe is -0.79 V at VDD 0.8 V and -0.38 V at 0.9 V), so the chain holds the p-well selected. At ff and 100 C, where the pfet is strongest, the 10 us ramp comes up dormant, but its oxide peak of 1.15 V lies over the limit. RBBALL changes nothing, because it acts through the same core current. In the wrong orders the peak oxide voltage at tt is 2.0 V (wells first) and 1.02 V (VDD first), and the peak forward bias 0.41 and 0.57 V. The earlier sizes of attempt 2 (commit 2ccff3e) gave the same picture within 0.03 V.

## What would be needed

- A p-side return that does not rest on a pfet gated by the p-domain node, whose threshold lies near the domain's span at 1.0 V and above it at 0.8 V: the same holds for PRESET during a power-up and for the p-side source PCAS at -40 C.
- An n-side return whose strength does not depend on the pulse: NRESET and NLOAD are gated by nd and VDD, so a size that returns the n-well at a 1.0 V pulse at -40 C is overpowered by the load at 2.0 V and VDD 0.8 V. A second, selb-driven current path that turns itself off once the dormant state is reached would do it, but every way of cutting it that was worked through needs either a pfet conducting with its gate at VDD (which stops a node a pfet threshold, about 1 V, above VDD) or a signal of the n-domain in the core domain, which an nfet cascode delivers only up to VDD less an nfet threshold. No such circuit was simulated.
- A way to stop the mirror's edge from pushing the first stage's output past its rail (ne below VDD in attempt 2, pe above VSS now) without a keeper that fights the mirror.
- A sink strong enough to select the n-well at VDD 0.8 V against NLOAD and NRESET with a 2.0 V pulse, without a selected bias over one well pulse at ff: a 1.68 um sink did the first at one more point and failed the second.

## Stand-in topologies

The study Second review cases ran two other topologies as stand-ins of kit devices with ideal capacitors and sources, at ss and -40 C and at tt only, and read the state 100 ns after each edge. They were not run on this bench.

| Topology | Result there |
|---|---|
| cascoded cross-coupled shifter, PMOS cascodes with their gates at VDD | flipped at no pulse at ss and -40 C, and at tt only from 1.5 V, because the cascode stops its node 0.32 to 1.14 V above VDD |
| coupling capacitor with a keeper latch | flipped at 0.5 and 1.0 V pulses and at none from 1.5 V; its power-up state followed the core drive and the ramp, not RS |
| both combined | flipped at 0.5 V pulses only at ss and -40 C, and powered up selected with RS low when VNWELL led |
