# Design notes

## Bitcell and row tub

The bitcell is a 6T cell of `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` drawn to the logic rules. Its n-well side and p-well side run along the row: the two pull-ups sit in the long band of the row's n-well ring, and the two pull-downs and two access devices in the p-well hole, on one NMOS diffusion strip (BL, access, Q, pull-down, VSS, pull-down, QB, access, BLB). The gates cross the hole's edge as in a standard cell. BL and BLB run on met2, WL and the rails on met1.

| Device | W (um) | L (um) | Body |
|---|---|---|---|
| pull-down | 1.47 | 0.25 | PW |
| access | 1.47 | 0.25 | PW |
| pull-up | 1.04 | 0.15 | NW |

The sizes come from `wellsizer size`, which minimises the devices' active area under read and write conditions at the five corners of the specification and the kit's four skewed corners, at 1.0 V and 0.8 V (study Bitcell sizing), and are committed in data/sizes.json. The cell pitch is 2.83 um along the row and 4.715 um from rail to rail (`wellsizer layout` at commit ac375ed).

A row tub is a deep n-well whose n-well ring is the row's NW and whose p-well hole is the row's PW. The ring reaches 0.4 um outside the deep n-well (Magic's nwell.5 check) and 1.03 um inside it (nwell.6), so it is at least 1.43 um wide on every side. The test tile `dlc6t_tile` holds one bitcell in such a tub, with an n-tap in the ring, a p-tap in the hole and a substrate p-tap below the tub on VSS.

| Port | Layer | Net |
|---|---|---|
| BL, BLB | met2 | bitlines |
| WL | met1 | word line |
| Q, QB | met1 | storage nodes |
| VDD, VSS | met1 | cell supplies. VSS also taps the substrate around the tub |
| NW | met1 | the row's n-well ring |
| PW | met1 | the row's p-well hole |

Magic forms p-well only near diffusion (grown by 0.13 um and merged across gaps under about 0.84 um), so a p-tap must sit within about 1.1 um of the NMOS diffusion, or the NMOS bodies come apart from PW in the extraction. The tile keeps its p-tap 0.27 um from the strip.

The tile is 6.57 um by 6.45 um, with a deep n-well of 28.88 um2 (21.55 um of perimeter) and a p-well hole of 9.85 um2 (12.73 um) (`wellsizer layout` and `reusablewellsizer.layout.tub_junctions` at commit ac375ed). `reusablewellsizer.layout.tub_junctions` gives the areas and perimeters of the tub's three junctions, which later benches use to load the wells with the kit's diodes.

The row cell dlc_row8 holds eight bitcells in one tub. The cells abut at the 2.83 um pitch, so that neighbours share the rails and the NMOS implant and keep their NMOS diffusions 0.27 um apart (difftap.3). BL and BLB of cell i are the ports BLi and BLBi. Each end of the row has a p-tap in the hole and an n-tap in the ring, because Magic's full rules require every diffusion to lie within 15 um of a tap of its own well, counted through that well (LU.2.1 and LU.3). The two ends are joined only through the wells, and NW and PW are labelled at the left end. The substrate tap on VSS lies below the first cell. `reusablewellsizer.layout.draw_row` takes the number of cells and refuses a row whose middle the end taps do not reach, which at the present sizes is a row of 10 cells or more.

The row is 26.85 um by 6.45 um, and its tub has the junctions below (`wellsizer layout` and `reusablewellsizer.layout.row_junctions` at commit 388d7d7). It is clean in Magic's full rules and in the kit's KLayout deck, and matches its schematic with ports and device sizes (`signoff run signoff/dlc8x8.toml --only drc` and `--only lvs` at commit b01f081).

| Junction | Area (um2) | Perimeter (um) |
|---|---|---|
| p-well hole to deep n-well | 63.69 | 53.29 |
| deep n-well to substrate | 130.38 | 62.11 |
| n-well ring to substrate | 25.48 | 65.31 |

## Well drivers and level shifters

The drivers and shifters of a row are the cell dlc_welldrv (cells/dlc_welldrv.spice, written by `wellsizer netlist` from reusablewellsizer.drivers), so far as a schematic. The cell has no layout yet.

Each output device mirrors a diode-connected device in its own well's frame, so its drive is set by a core current and not by the pulse. While the row is selected, a core sink draws a current through a limiting cascode from a pfet diode whose source is NW, and a wide pfet mirror pulls NW to VDD. The p side is the mirror image, with a core pfet source and a low-threshold pfet cascode feeding an nfet diode on PW, mirrored by a wide nfet that pulls PW to VSS. The diode and its mirror sit in the row's own well, so their body follows their source. While the row is dormant, a weak long pfet with its gate at VDD holds NW at VNWELL, and on the p side the leakage of the one-shot's core source biases a diode that holds PW at VPWELL through its mirror. After every fall of the row to dormant, and at power-up, a one-shot core current drives mirrors that return both wells and clear the select diodes. The n-side sink starts on RS itself, with the decoded enable rbn in series, and the p-side source on selb, one NAND after RS, so that the p-well does not lead at select and couple the n-well past VNWELL. Gate capacitors on selb and retb damp what the RS edge couples onto them. During a power-up a gate capacitor on each return mirror's diode node holds it near the core rail while the well rail ramps, so that the mirror follows the ramp before the core can run the one-shot. No gate of the p side sits on a rail. There is no latch.

The p-side cascodes PCAS and PRCAS and the n-side return mirror (NRDIODE, NPULL, NCLEAR) are the kit's low-threshold pfet (sky130_fd_pr__pfet_01v8_lvt, 0.35 um at the shortest), and PCLEARCAS and the p-side return mirror (PRDIODE, PPULL, PCLEAR) the low-threshold nfet (sky130_fd_pr__nfet_01v8_lvt). The plan names only sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8. The low-threshold devices have the same gate oxide and draw with one more implant layer, and with the standard devices in their place the p-well was not selected at ss and -40 C with VDD 0.8 V and a 2.0 V pulse, nor cleared at a 0.5 V pulse, and the return mirrors of standard devices did not follow the well rails during a power-up (study Level shifters and well drivers, Attempts).

The shifter bench (study Level shifters and well drivers, Mirror-outputs topology) finds the cell switching both ways at all 30 points, within the dormant budget at every barred corner and within one well pulse of selected bias at every corner on its load of eight tiles' tub junctions, so the topology is chosen under the first rule of the table below. Its peak oxide voltage at the nominal point is 1.033 to 1.046 V, within 1.05 V at every corner (attempt a25). At 2.0 V pulses the peak is 2.012 to 2.175 V (study Level shifters and well drivers, Oxide voltage), so row 1's limit is met at the nominal rails only, and a disturb test at 2.0 V pulses overstresses these devices. It comes up dormant in the allowed power-up order at every corner but ss and -40 C, where the n-well lags VNWELL over the ramps of 0.1 and 1 us with up to 0.41 V of forward bias, so the rows powerup_forward and powerup_state stay on signoff/pending (study Level shifters and well drivers, Power-up of a25).

The cell dlc_row8_drv is the drawn row's schematic with its drivers, and the wells and stress benches drive one word-line pulse into it with the drawn row tub's junctions on NW and PW (study Word-line pulse of a row). With the drivers of a25 its peak oxide voltage during a pulse is 1.040 to 1.049 V, so oxide_stress is met on the schematic. Its wells settle in 3.02 to 12.68 ns, so well_settling is missed at every corner, and they return to their dormant bands within 25.3 ns of RS's fall at every corner. At ss and -40 C the n side's pfets are held back by the oxide limit on their gate drive, and the p side by its core pfets' drive of VDD at most (study Word-line pulse of a row, Attempts at well settling). Row oxide_stress assumes RS and WL inputs that stay within the rails and a word line that falls in 1 ns or more. With the drawn row's extraction a word-line fall of 0.1 ns, as in the stress bench, takes NPULL over 1.05 V at ff and -40 C, and an overshoot of RS adds to SAP, SAN, LP and LN.

A row's well state follows the levels of RS and RBBALL alone. While RS is low or RBBALL is high, a DC path brings the row to its dormant state, whatever state any internal latch holds. While RS is high and RBBALL is low, the row stays selected for as long as RS stays high. No edge is needed to reach or hold either state. These hold for a power-up from discharged nodes. A power-down with the rails ramped together, and a power-up 0.5 to 50 us after it, fails powerup_state and powerup_forward at tt as well, because LC keeps its charge and the one-shot does not fire. At VDD 0.8 V the wells select far more slowly than at 1.0 V, at ss and -40 C for much of the shifter bench's 1 us hold, so an access there must wait for them and for their return before the row is accessed again. A 20 ns access reads with the wells reverse-biased and fails at -40 C.

In the dormant state the drivers and shifters carry no standing bias current, because seven of the eight rows are dormant at any time and every row is dormant in sleep. The static power that a dormant row's drivers and shifters draw from all rails is held to a budget at each corner. The budget is the smaller of C/3 and C(2/3 - 1/r), less the periphery's share, where C is the static power of the row's eight cells with their wells tied to the rails and r is the array's reduction under reverse bias at that corner. At ss and -40 C the budget is a few femtowatts, close to the gmin floor, so the figure is reported there without a bar.

The selected row may draw a bias current while RS is high, since only one row is selected and only for the length of an access. The energy that its drivers and shifters draw over a 10 ns access, beyond the charge that moves the wells, must not exceed one well pulse of the row (row selected_bias), and the datasheet states it.

The well rails must track VDD through a power-up. At every instant VNWELL lies between VDD - 0.3 V and VDD + 1.05 V, and VPWELL between VSS - 1.05 V and VSS + 0.3 V. Past the 0.3 V bound the cells' PMOS sources and the driver tubs' junctions forward-bias, and past the 1.05 V bound a driver domain is wider than VDD while its inputs are still at 0 V, so its devices are overstressed. The datasheet states this order. Every row must be in its dormant state once VDD has reached 0.8 V. The power-up bench ramps the allowed order and the two wrong ones (well rails first, VDD first), always from discharged nodes, so it does not run a power-up that follows a power-down.

The runs of the study Second review cases add the rules below.

| Rule | Checked by |
|---|---|
| The chosen shifter switches both ways, to 90% of its span, at every corner and at every disturb point (pulses 0.5 to 2.0 V, VDD 0.8 to 1.0 V, including the `make disturb` points). No topology is chosen before that holds. A PMOS cascode with its gate at VDD is usable only where the keeper flips with its input at VDD plus the cascode's threshold at the slowest corner, and capacitor coupling alone only where twice VDD times the coupling ratio exceeds the pulse. | the shifter bench |
| Every shifter reaches the state that the levels of RS and RBBALL set after any allowed power-up through a DC path, never through an edge alone. | the power-up bench, from both keeper states |
| Both wells return to a band of 10% of their swing around the dormant levels within a maximum time at every corner, which the sizer holds and the datasheet states. The device that returns a well is sized against that time as well as against leakage. | the wells bench |

## Testbenches not built yet or not complete

| Bench | Rule |
|---|---|
| wells | the bench of dlc_row8_drv times the return of both wells to their dormant bands from RS's midpoint on its fall, with WL falling at the same moment, but no row bounds that time and the sizer predicts none. At ss and -40 C the wells do not return after a 20 ns pulse (study Word-line pulse of a row) |
| disturb | a run fails when either well of a row is outside its dormant band as the row's next pulse starts, and the pulse spacing at each point follows the return time |
| power-up | the bench of dlc_welldrv ramps the allowed order over 0.1, 1 and 10 us, a range that the datasheet does not state yet. The rule asks for the shortest and the longest ramp that the datasheet states, with RS and RBBALL driven through the block's own gates |
| pattern | always runs on the full extracted dlc8x8. A trimmed array may be an extra quick test, never the judged one |

## The project's own rows

Besides the specification's rows, signoff/dlc8x8.toml holds the rows below, which the specification does not name and the plan requires. The shifter bench (benches/shifter_run.py, reusablewellsizer.shifter) judges the first three on the well load of eight tiles' tub junctions. The power-up bench (benches/powerup_run.py, reusablewellsizer.powerup) judges the next three. The standby bench is not built. Every row that fails stands on signoff/pending.

| Row | Figure | Bound | Bench | Corners and points |
|---|---|---|---|---|
| shifter_switching | well edges of a row's drivers, both directions, that end outside 10% of the span around their target | 0 | shifter | five corners, VDD 0.8 and 1.0 V, pulses 0.5, 1.0 and 2.0 V |
| shifter_dormant_power | a dormant row's driver and shifter power from every rail, over the smaller of C/3 and C(2/3 - 1/r) | at most 1 | shifter | every corner but ss and -40 C, where it is printed without a bar |
| selected_bias | energy of the selected row's drivers and shifters while RS is high for 10 ns, beyond moving the wells, over one well pulse, which is the charge that flows into the well load as both wells return, times VNWELL and \|VPWELL\|. The bench takes it against the pulse energy of eight tiles' tub junctions, which are larger than the drawn row's. Against the drawn row's own well pulse the selected bias exceeds one pulse at ff and 100 C | at most 1 | shifter | five corners |
| powerup_oxide | peak \|VGS\| and \|VGD\| of every driver and shifter device in the allowed supply order | 1.05 V | powerup | five corners |
| powerup_forward | peak forward bias of every tub and well junction in the allowed supply order | 0.3 V | powerup | five corners |
| powerup_state | wells not at the level that RS and RBBALL set once VDD has reached 0.8 V, from both states of every latch | 0 | powerup | five corners |
| standby_ratio | static power of the whole block with every RS low, tied (VNWELL at VDD, VPWELL at VSS) over DLC | at least 1.5 | standby | five corners |

C and r are defined under Well drivers and level shifters. The faults driver_shrunk_4x and driver_gate_on_nwell_rail are entries of the same configuration, whose patches come with the drivers.
