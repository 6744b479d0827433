# Level shifters and well drivers

The cell dlc_welldrv holds a row's n-well and p-well drivers with their level shifters. Its netlist, cells/dlc_welldrv.spice, is written by `wellsizer netlist` from reusablewellsizer.drivers, at the default sizes of `DriverSizes`. This study records the first topology on the shifter bench and the two stand-in topologies of the study Second review cases. No topology meets the project's rows yet, so none is chosen, and the rows shifter_switching, shifter_dormant_power and selected_bias stay on signoff/pending.

## Current-mode topology

The core decodes sel = RS and not RBBALL with a NAND and two inverters. Each well has one shifter and one output stage.

| Device | Type | W/L (um) | Drain, gate, source, body | Role |
|---|---|---|---|---|
| NSINK | nfet | 0.84/1.0 | nx, sel, VSS, VSS | core current while selected |
| NCAS | nfet | 0.84/0.15 | nd, VDD, nx, VSS | cascode that keeps nx below VDD |
| NDIODE | pfet | 2.0/0.5 | nd, nd, VNWELL, VNWELL | diode of the n-domain |
| NLOAD | pfet | 0.42/8.0 | nd, VDD, VNWELL, VNWELL | always-on return of nd |
| NMIRROR | pfet | 4.0/0.5 | ne, nd, VNWELL, VNWELL | mirror of the diode |
| NRESET | nfet | 0.42/8.0 | ne, nd, VDD, VDD | holds ne at VDD while nd is high |
| NB1, NB2 | inverters | 0.84, 0.42 and 2.0, 1.0 over 0.15 | VNWELL to VDD | buffer ne to ng |
| NPULL | pfet | 10/0.15 | NW, ng, VNWELL, VNWELL | dormant level |
| NPUSH | nfet | 10/0.25 | NW, ng, VDD, VDD | selected level |

The p-well side mirrors it between VPWELL and VSS: PSOURCE (pfet 2.0/0.5, gate selb) and PCAS (pfet, gate VSS) feed the diode PDIODE (nfet 1.0/0.5), PLOAD (nfet 0.42/16) returns it, PMIRROR (nfet 4.0/0.5) and PRESET (pfet 0.42/8) form the first stage, and PPULL (nfet 5/0.15) and PPUSH (pfet 20/0.25) drive PW. Every device of a driver domain has its body at a rail of that domain, and every device carries the drain and source areas of a single-contact finger (0.29 um of diffusion).

The topology has no latch. With the row dormant no core current flows, the diode nodes sit at their domain's outer rail, and every always-on load has no voltage across it, so the dormant state costs no standing current and is set by the levels of RS and RBBALL alone. With the row selected the core current flows as long as RS stays high, which is the selected row's bias.

## Bench

`benches/shifter_run.py` (reusablewellsizer.shifter) is the command of the bench shifter in signoff/dlc8x8.toml. It runs five ngspice decks per corner and point.

| Deck | What it gives |
|---|---|
| switch | RS rises at 5 ns, falls after a hold of 1 us and stays low for 1 us, with RBBALL low. NW and PW drive the row's well load. Every driver net is written out. |
| dormant, selected | operating point of the drivers alone with RS low and high, and the power from VDD, VNWELL and VPWELL |
| tied, reverse | operating point of eight dlc6t_tile netlists (the extracted tile under signoff) in standby, WL low, both bitlines at VDD, Q low, wells tied or at VDD + pulse and -pulse |

The well load is the kit's three tub diodes with the areas and perimeters of `reusablewellsizer.layout.tub_junctions` times eight: p-well to deep n-well 78.8 um2 and 101.8 um, deep n-well to substrate 231.0 um2 and 172.4 um, n-well to substrate 74.1 um2 and 198.0 um. The cells' own source and drain junctions are not in it.

| Figure | Definition |
|---|---|
| unswitched | of the four edges (NW and PW to the selected level, then back), those whose level at the end of the 1 us hold lies more than 10% of the pulse from the target |
| peak_oxide_v | largest \|VGS\| or \|VGD\| of any device over the switching run, with the device named on stderr |
| dormant_over_budget | dormant power over min(C/3, C(2/3 - 1/r)), C the tied power of the eight cells and r = C over their reverse-biased power. The periphery's share is not subtracted, because the periphery is not built. A budget of zero or less is printed as a ratio of 1e12 |
| selected_bias_ratio | selected power times 10 ns over the pulse energy. The pulse energy is the energy from the three rails over 50 ns after each edge, less the steady power of that state (the mean of the last 50 ns of its hold) over the same 50 ns. A pulse energy of zero or less is printed as a ratio of 1e12 |

The eight-cell figure C was compared with a second simulation. The study Standby leakage of the bitcell (`benches/studies/leakage/run.py --out /tmp/leak-now` on the schematic at commit 1b953e6) gives 37.56 pW per tied cell at tt, and eight of them are 300.5 pW, against 300.9 pW from the bench on the same schematic. This is about six times the 49 pW of the earlier sizes, because the pull-up is now 1.04 um wide at L = 0.15 um. `tests/test_shifter.py` checks the pulse energy against a hand calculation on a synthetic waveform (200 fJ), the budget at four hand cases, and every count and peak at the limit and in both orders.

## Attempt 1: the default sizes

`signoff run signoff/dlc8x8.toml` at commit 1b953e6, on eight CPUs (the whole run 1 min 9 s). The table of the 30 points follows.

| Corner | VDD (V) | Pulse (V) | NW selected (V) | PW selected (V) | NW dormant (V) | PW dormant (V) | Edges missed | Peak oxide (V) | Device |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.8 | 0.5 | 0.994 | -0.523 | 0.801 | -0.715 | 4 | 1.043 | XNDIODE |
| tt | 0.8 | 1.0 | 0.800 | -0.997 | 1.800 | -1.000 | 1 | 1.467 | XNB1P |
| tt | 0.8 | 2.0 | 2.800 | -1.995 | 2.800 | -1.995 | 2 | 2.050 | XNB1P |
| tt | 1.0 | 0.5 | 1.184 | -0.461 | 1.000 | -0.646 | 4 | 1.197 | XNDIODE |
| tt | 1.0 | 1.0 | 1.000 | -0.000 | 2.000 | -1.000 | 0 | 1.623 | XNB1P |
| tt | 1.0 | 2.0 | 1.000 | -2.002 | 3.000 | -2.001 | 1 | 2.318 | XNB1P |
| ss_cold | 0.8 | 0.5 | 1.291 | -0.068 | 1.291 | -0.067 | 3 | 1.111 | XNDIODE |
| ss_cold | 0.8 | 1.0 | 0.800 | -0.999 | 0.800 | -0.999 | 2 | 1.482 | XNB1P |
| ss_cold | 0.8 | 2.0 | 2.800 | -1.999 | 2.800 | -1.999 | 2 | 2.009 | XNB1P |
| ss_cold | 1.0 | 0.5 | 1.502 | -0.001 | 1.502 | -0.001 | 2 | 1.270 | XNDIODE |
| ss_cold | 1.0 | 1.0 | 1.000 | -0.998 | 1.000 | -0.998 | 2 | 1.669 | XNB1P |
| ss_cold | 1.0 | 2.0 | 1.000 | -2.003 | 3.000 | -1.999 | 1 | 2.274 | XNB1P |
| ss_hot | 0.8 | 0.5 | 0.801 | -0.912 | 0.801 | -0.912 | 3 | 0.938 | XNDIODE |
| ss_hot | 0.8 | 1.0 | 0.800 | -0.999 | 1.800 | -0.999 | 1 | 1.396 | XNB1P |
| ss_hot | 0.8 | 2.0 | 0.800 | -1.999 | 2.800 | -1.999 | 1 | 2.071 | XNB1P |
| ss_hot | 1.0 | 0.5 | 1.000 | -0.933 | 1.000 | -0.933 | 3 | 1.089 | XNDIODE |
| ss_hot | 1.0 | 1.0 | 1.000 | -0.000 | 2.000 | -1.001 | 0 | 1.536 | XNB1P |
| ss_hot | 1.0 | 2.0 | 1.000 | -0.000 | 3.000 | -2.002 | 0 | 2.309 | XNB1P |
| ff_cold | 0.8 | 0.5 | 1.306 | -0.088 | 1.310 | -0.085 | 3 | 1.129 | XNDIODE |
| ff_cold | 0.8 | 1.0 | 0.800 | -1.000 | 0.800 | -1.000 | 2 | 1.532 | XNB1P |
| ff_cold | 0.8 | 2.0 | 2.800 | -2.000 | 2.800 | -2.000 | 2 | 2.031 | XNB1P |
| ff_cold | 1.0 | 0.5 | 1.493 | -0.236 | 1.498 | -0.231 | 3 | 1.286 | XNDIODE |
| ff_cold | 1.0 | 1.0 | 1.000 | -0.999 | 1.000 | -0.999 | 2 | 1.692 | XNB1P |
| ff_cold | 1.0 | 2.0 | 1.000 | -2.000 | 3.000 | -2.001 | 1 | 2.328 | XNB1P |
| ff_hot | 0.8 | 0.5 | 0.802 | -0.906 | 0.802 | -0.906 | 3 | 1.015 | XPSOURCE |
| ff_hot | 0.8 | 1.0 | 0.800 | -0.000 | 1.800 | -0.999 | 0 | 1.421 | XNB1P |
| ff_hot | 0.8 | 2.0 | 0.800 | -2.000 | 2.800 | -1.999 | 1 | 2.100 | XNB1P |
| ff_hot | 1.0 | 0.5 | 1.001 | -0.892 | 1.001 | -0.892 | 3 | 1.196 | XPSOURCE |
| ff_hot | 1.0 | 1.0 | 1.000 | -0.000 | 2.001 | -1.003 | 0 | 1.553 | XNB1P |
| ff_hot | 1.0 | 2.0 | 1.000 | -0.000 | 3.000 | -1.998 | 0 | 2.340 | XNB1P |

At the specification's nominal point (VDD 1.0 V, pulse 1.0 V) the figures of each corner are as below.

| Corner | Drivers dormant (pW) | Cells tied C (pW) | Cells reverse-biased (pW) | Budget (pW) | Over budget | Selected power (uW) | Pulse energy (fJ) | Selected bias ratio |
|---|---|---|---|---|---|---|---|---|
| tt | 108.2 | 300.5 | 2.095 | 100.2 | 1.08 | 21.07 | 273.1 | 0.7714 |
| ss_cold | 0.03382 | 0.05597 | 0.2299 | -0.1926 | 1e+12 | 14.59 | -536.8 | 1e+12 |
| ss_hot | 2063 | 5746 | 261.2 | 1915 | 1.077 | 22.47 | -327.5 | 1e+12 |
| ff_cold | 4.059 | 10.47 | 0.2734 | 3.49 | 1.163 | 24.77 | -232.5 | 1e+12 |
| ff_hot | 4.67e+04 | 1.163e+05 | 6689 | 3.876e+04 | 1.205 | 33.19 | 704.6 | 0.471 |

Of 120 edges, 52 end outside their band, and both wells switch both ways at 6 of the 30 points. The failures fall into three groups.

- At 0.5 V pulses no point switches. Every device of a driver domain then has at most 0.5 V of drive, below threshold at every corner, and the output stages do not move the well load within 1 us.
- At -40 C with a 1.0 V pulse (ss and ff) the n-well reaches VDD but does not return, and the p-well does not leave VPWELL. NLOAD and PLOAD, 0.42/8 and 0.42/16 um, are too weak at -40 C to return the diode nodes within the hold, and at ss the p-well core source does not lift the diode node far enough.
- The peak oxide voltage at the nominal point is 1.54 to 1.69 V, in the first inverter of the n-domain (NB1) at 20 of the 30 points, in NDIODE at 8 and in PSOURCE at 2. When the row is selected, nd falls below VDD (0.79 V at tt), and its fall couples into ne through the mirror's gate, so ne dips to 0.38 V for a few nanoseconds. The diode then also carries more than 1.05 V.

The dormant power is 1.08 to 1.21 times the budget at the four barred corners, so the dormant currents are of the right order and a few of the widest off devices decide them. At ss, 100 C and at -40 C the pulse energy comes out negative, because the shifter's own bias is still settling 50 ns after the edge, and the selected bias ratio is then printed as failed. At tt and at ff, 100 C the selected bias is 0.77 and 0.47 of one well pulse.

## Attempt 2: a weaker sink and a wider diode

With NSINK at 0.42/1.0 um, NDIODE at 4.0/0.5 um and NMIRROR at 6.0/0.5 um, the bench at VDD 1.0 V and a 1.0 V pulse (run by hand from a netlist written with these sizes, on the schematic tile) gave the following.

| Corner | Edges missed | Peak oxide (V) | Device | Dormant over budget | Selected bias ratio |
|---|---|---|---|---|---|
| tt | 0 | 1.518 | XNB1P | 1.08 | 0.56 |
| ss, -40 C | 2 | 1.562 | XNB1P | budget below zero | 1e12 |
| ff, 100 C | 0 | 1.459 | XNB1P | 1.21 | 0.35 |

The smaller current lowers the peak by about 0.1 V, but the dip of ne remains and the return at -40 C still fails. These sizes are not committed.

## Power-up

`benches/powerup_run.py` (reusablewellsizer.powerup) is the command of the bench powerup. It holds RS low and ramps the rails from 0 V in three orders, each with RBBALL low and with RBBALL ramped with VDD: the allowed order (VDD, VNWELL and VPWELL together over 1 us to 1.0, 2.0 and -1.0 V), wells first (VNWELL and VPWELL over 1 us, then VDD) and VDD first. Every run then settles for 2 us. The deck loads the wells with the tub diodes above and with eight dlc6t_tile netlists in standby, whose pull-up sources sit at VDD. The topology has no latch, so there is no latch state to start from, and the transient starts from 0 V on every node (uic).

| Figure | Definition |
|---|---|
| peak_oxide_v | largest \|VGS\| or \|VGD\| of any driver device, over both runs of the allowed order |
| peak_forward_v | largest forward bias over both runs of the allowed order, of every source and drain junction of the drivers and of the row's junctions (p-well to n-well, substrate to n-well, VDD to n-well through the cells' pull-up sources, p-well to VSS) |
| wrong_wells | wells that lie more than 10% of the pulse from their dormant rail at any time after VDD first reaches 0.8 V, summed over both runs of the allowed order |

`signoff sim signoff/dlc8x8.toml powerup` at the five corners, on the tree of commit 34634e1 with the bench added, gave the following for the allowed order.

| Corner | Peak oxide (V) | Peak forward bias (V) | Wrong wells of 4 |
|---|---|---|---|
| tt | 1.066 | 0.337 | 4 |
| ss, -40 C | 1.143 | 0.399 | 4 |
| ss, 100 C | 1.021 | 0.274 | 4 |
| ff, -40 C | 1.125 | 0.379 | 4 |
| ff, 100 C | 1.150 | 0.179 | 4 |

With RS low the drivers come up selected. The diode node nd starts at 0 V and follows VNWELL only through the diode and NLOAD, so the mirror holds ne high and the chain drives NW to VDD and PW to VSS until the ramp ends. At tt NW sits at VDD until 1.0 us and reaches VNWELL by 1.5 us. RBBALL changes nothing, because it acts through the same core current. In the wrong orders the peak oxide voltage at tt is 2.0 V (wells first) and 1.09 V (VDD first), and the peak forward bias is 0.53 and 0.57 V. A shifter whose dormant state must hold from VDD 0.8 V needs a DC path that pulls its diode node to VNWELL while the rails ramp.

## Stand-in topologies

The study Second review cases ran two other topologies as stand-ins of kit devices with ideal capacitors and sources, at ss and -40 C and at tt only, and read the state 100 ns after each edge. They were not run on this bench.

| Topology | Result there |
|---|---|
| cascoded cross-coupled shifter, PMOS cascodes with their gates at VDD | flipped at no pulse at ss and -40 C, and at tt only from 1.5 V, because the cascode stops its node 0.32 to 1.14 V above VDD |
| coupling capacitor with a keeper latch | flipped at 0.5 and 1.0 V pulses and at none from 1.5 V; its power-up state followed the core drive and the ramp, not RS |
| both combined | flipped at 0.5 V pulses only at ss and -40 C, and powered up selected with RS low when VNWELL led |

## Open points

- The ne dip and the diode's gate voltage: the mirror needs a clamp or a smaller coupling to ne, and the diode must carry the sink current with less than 1.05 V.
- The return at -40 C: stronger loads on the diode nodes raise the selected bias, which is at 0.47 to 0.77 of its bound where it is measured.
- The 0.5 V pulses need output stages that move the well below threshold within the hold, or a hold that the disturb bench can afford.
- The power-up: the diode nodes lag the ramp, so the drivers start selected with RS low.
- The pulse energy window of 50 ns is shorter than the shifter's settling at three corners.
