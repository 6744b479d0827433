# Second review cases

Four cases were raised against the plan after the design review. Cases 1 to 3 were checked with small stand-in circuits, and case 4 is a question of test policy that needs no simulation. The stand-ins use only `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` from the kit's combined model library, with ideal sources and ideal capacitors for everything else, so no figure below is a figure of the block. Every body sits at its own domain's rail: PMOS of the n-well domain at VNWELL, its NMOS at VDD, core devices at VDD and VSS. Every run sets gmin to 1e-15 S and uses one thread.

The decks are in benches/studies/, one folder per study. A study is run with

```
benches/studies/run.sh <study>
```

which copies the decks into /tmp/studyrun/<study>/, runs them one after another and prints their `result` lines. Without an argument it runs all four studies, which took 59 s. A run fails on any ngspice error. The only exceptions are a crossing measure that finds no crossing, which the deck prints as -1, and the gmin and source stepping warnings of an operating point at zero rails that ngspice then solves with its transient op.

## Stand-ins

The shifter parts are in shifters.spice and the sources in stimuli.spice.

| Subcircuit | Contents |
|---|---|
| keeper | cross-coupled inverters between vdd and vnwell, PMOS 0.42/0.15 um and NMOS 0.42/0.15 um unless a table says otherwise. out high selects the row. `offset` is a voltage source in series with the gate of the out-side NMOS, so +20 mV favours the dormant state |
| coupling | capacitor `cc` from rs to out and from rsb to outb |
| pulldown | per side a PMOS cascode (gate at vdd, body at vnwell, L 0.15 um, width `wc`) over a core NMOS (gate rs or rsb, width `wd`) |
| inverter | core inverter, PMOS 0.84 um, NMOS 0.42 um, L 0.15 um |

The cascoded shifter is keeper and pulldown, the capacitor shifter is keeper and coupling, and the combined candidate has all three. A keeper's state is (out - outb) divided by the domain span, so -1 is dormant and +1 is selected. In the switching decks rs rises at 5 ns and falls at 110 ns with 100 ps edges, and every keeper starts dormant by initial condition.

## Case 1: return of the wells

The case's arithmetic is right: 100 fF moved 1 V by 100 nA takes 1 us, and 100 nA for 10 ns moves 100 fF by 10 mV. In the plan, well_settling times only the move to the selected levels, and disturb_flips checks only that a pulsed well reaches its selected band. The leak testbench selects one row, so the device that returns a well is off in one row and drawn in eight, and shrinking it lowers both terms of the objective while no row bounds it from below.

A 100 fF well was released from its selected level through one device at ss and -40 C (`run.sh well-return`, deck return.sp). The band is 10% of the swing around the dormant level.

| Well | Return device W/L (um) | Pulse (V) | Moved in 10 ns | Into the dormant band |
|---|---|---|---|---|
| NW | PMOS 0.42/1, gate at VDD | 1.0 | 2.0 mV | 4.78 us |
| NW | PMOS 0.42/4, gate at VDD | 1.0 | 0.87 mV | 10.5 us |
| NW | PMOS 0.42/1, gate at VDD | 0.5 | under 0.01 mV | not within 1 ms (2.2 mV moved) |
| NW | PMOS 0.42/0.15, gate at VDD | 0.5 | 0.02 mV | 342 us |
| PW | NMOS 0.42/1, gate at VSS | 1.0 | 698 mV | 16.2 ns |
| PW | NMOS 0.42/1, gate at VSS | 0.5 | 0.12 mV | 41.6 us |

The same well was then pulsed toward VDD for 5 ns in every 10 ns by an NMOS of 2/0.15 um in the n-well domain, VDD 1.0 V and VNWELL 2.0 V, at ss and -40 C (deck train.sp).

| Return PMOS W/L (um) | NW before pulse 1 | NW before pulses 2 to 20 | Swing of pulses 2 to 20 |
|---|---|---|---|
| 0.42/1 | 2.000 V | 0.992 V | under 0.1 mV |
| 10/0.15 | 2.000 V | 1.809 V | 0.81 V |

Verdict: the case holds. With a small return device only the first pulse of a train reaches the cells, and the well stays inside its selected band, so the swing check planned for disturb_flips would pass.

Rule: the wells testbench also times the return, from WL[i] falling through VDD/2 to the last entry of both wells into a band of 10% of the swing around the dormant levels. The sizer holds that time under a maximum at every corner, and the datasheet states it at every corner and disturb point. A disturb run fails when either well of a row is outside its dormant band as the row's next pulse starts, and the pulse spacing at each point follows the return time as the pulse width follows the settling.

## Case 2: switching over the disturb range

Both shifters were switched up and back at ss and -40 C and at tt and 25 C (`run.sh shifter-switching`, decks switching-ss.sp and switching-tt.sp). The plain cascoded sizing has the keeper as above and pull-downs of 1 um. The skewed sizing has a keeper NMOS of L 4 um and pull-downs of 8 um. The state is read 100 ns after each edge. The last columns give the lowest level of outb above vdd while rs is high.

Cascoded shifter:

| Sizing | VDD (V) | Pulse (V) | ss up | ss back | ss outb - vdd | tt up | tt back | tt outb - vdd |
|---|---|---|---|---|---|---|---|---|
| plain | 1.0 | 0.5 | -0.91 | -0.87 | 0.45 V | -0.76 | -0.86 | 0.36 V |
| skewed | 1.0 | 0.5 | -0.96 | -0.92 | 0.47 V | -0.74 | -0.73 | 0.32 V |
| plain | 1.0 | 1.0 | -0.83 | -1.00 | 0.83 V | -0.75 | -1.00 | 0.75 V |
| skewed | 1.0 | 1.0 | -0.78 | -1.00 | 0.78 V | -0.65 | -1.00 | 0.65 V |
| skewed | 1.0 | 1.5 | -0.65 | -1.00 | 0.97 V | +1.00 | -1.00 | 0 V |
| skewed | 0.8 | 2.0 | -0.56 | -1.00 | 1.14 V | +1.00 | -1.00 | 0 V |
| skewed | 1.0 | 2.0 | -0.49 | -1.00 | 1.06 V | +1.00 | -1.00 | 0 V |

At tt the three skewed cases that flipped crossed the balance point 23.3 ns, 1.8 ns and 1.5 ns after the rising edge. In the same runs a cascode and a holding PMOS, both 0.42/0.15 um and biased as at the trip point of a 0.5 V domain on VDD = 1.0 V, carried 0.21 pA against 131 pA at ss and -40 C (ratio 636) and 0.42 nA against 15.8 nA at tt (ratio 37).

Capacitor shifter with the plain keeper:

| cc | VDD (V) | Pulse (V) | ss up | ss back | tt up | tt back |
|---|---|---|---|---|---|---|
| 5 fF | 0.8 | 2.0 | -1.00 | -1.00 | -1.00 | -1.00 |
| 50 fF | 0.8 | 2.0 | -1.00 | -1.00 | -1.00 | -1.00 |
| 50 fF | 1.0 | 2.0 | -1.00 | -1.00 | -1.00 | -1.00 |
| 5 fF | 0.8 | 1.5 | -1.00 | -1.00 | -1.00 | -1.00 |
| 5 fF | 0.8 | 1.0 | +0.21 | -1.00 | +1.00 | -1.00 |
| 5 fF | 1.0 | 0.5 | +1.27 | -1.27 | +1.01 | -1.00 |

The case at 1.0 V and ss crossed the balance point within 0.1 ns of each edge but had reached only 0.21 of the span 100 ns later. A state beyond 1 means the coupled step drove out past its rail and the keeper had not pulled it back. Above a 1.0 V pulse the keepers have more than 1.05 V across their oxides, which the stand-in ignores.

Verdict: the case holds for both shifters. The cascoded shifter failed more widely than the case states. At ss and -40 C it flipped at no pulse from 0.5 to 2.0 V with either sizing, and at tt only from 1.5 V with the skewed sizing, because outb stopped 0.32 to 1.14 V above vdd, the cascode's reach, before the keeper's trip point. The current ratio at the trip point was 636, below the several thousand that the case estimates, but the runs fail on the cascode's reach first. The capacitor shifter flipped at the 0.5 and 1.0 V pulses and at none from 1.5 V, as the case's bound (a differential step of at most twice VDD against the pulse) leads one to expect.

Rule: the shifter testbench switches both ways at every corner and at every disturb point, including those of `make disturb`, and fails unless both transitions reach 90% of the span within a stated time. A PMOS cascode with its gate at VDD can only serve where the keeper flips with its input at VDD plus the cascode's threshold with body effect at the slowest corner, and a coupling capacitor alone only where twice VDD times the coupling ratio exceeds the pulse. The topology is chosen after both candidates have run at all these points.

## Case 3: power-up of a capacitor shifter

Capacitor shifters with 5 fF were powered up at tt and 25 C with RS held low (`run.sh shifter-powerup`, decks powerup-1us.sp and powerup-100us.sp). Two drives were used. In the direct drive the bench holds rs at 0 V and one core inverter makes rsb. In the matched drive rs and rsb come from equal core inverters whose common input is held low. Both supply orders that the plan allows were ramped: together (VDD from 0 to 1.0 V and VNWELL from 0 to 2.0 V over the same ramp) and ahead (VNWELL over one ramp, then VDD over the next). Each keeper carries a 20 mV offset in one direction, and two keepers without coupling show that the offset alone decides a lone keeper. The state is read at 2.5 ramps.

| Circuit | Drive | Order | Offset | 1 us ramps | 100 us ramps |
|---|---|---|---|---|---|
| keeper alone | none | together | +20 mV | -1 | -1 |
| keeper alone | none | together | -20 mV | +1 | +1 |
| capacitor shifter | direct | together | +20 mV | -1 | -1 |
| capacitor shifter | direct | together | -20 mV | -1 | -1 |
| capacitor shifter | direct | ahead | +20 mV | -1 | -1 |
| capacitor shifter | direct | ahead | -20 mV | -1 | -1 |
| capacitor shifter | matched | together | +20 mV | -1 | +1 |
| capacitor shifter | matched | together | -20 mV | -1 | +1 |
| capacitor shifter | matched | ahead | +20 mV | -1 | +1 |
| capacitor shifter | matched | ahead | -20 mV | -1 | +1 |

Verdict: the case holds. The state that a capacitor shifter took with RS low was set by the core drive and the ramp time, and the offset that decides a lone keeper decided none of them. With matched drive and 100 us ramps all four landed selected, in both allowed orders. RBBALL was not simulated.

Rule: every shifter reaches the state set by the levels of RS and RBBALL after any allowed power-up, at every corner, through a DC path or a reset. The datasheet states the ramp times, and the power-up testbench ramps each allowed order at the shortest and the longest of them, drives RS, RSB and RBBALL through the block's own core gates, holds RS low with RBBALL at both levels and checks every well. It then forces each keeper once into each state at the final rails and fails unless the keeper returns to the state set by RS and RBBALL.

## Combined candidate

One combined candidate was tried: the keeper with an NMOS of L 4 um, coupling of 20 fF for the edge, and pull-downs of 8 um through PMOS cascodes for the level (`run.sh combined-shifter`). Switching used the decks switching-ss.sp and switching-tt.sp, read as in case 2.

| VDD (V) | Pulse (V) | ss up | ss back | tt up | tt back |
|---|---|---|---|---|---|
| 1.0 | 0.5 | +1.14 | -1.13 | +0.95 | -1.00 |
| 0.8 | 0.5 | +0.99 | -1.01 | +0.68 | -0.99 |
| 1.0 | 1.0 | +0.03 | -1.00 | +0.07 | -1.00 |
| 0.8 | 1.5 | -0.66 | -1.00 | +1.00 | -1.00 |
| 0.8 | 2.0 | -0.56 | -1.00 | +1.00 | -1.00 |
| 1.0 | 2.0 | -0.49 | -1.00 | +1.00 | -1.00 |

At a 1.0 V pulse the keeper crossed the balance point (5.1 ns at ss, 29.7 ns at tt) and stayed near it. Power-up used the decks powerup-ss.sp and powerup-tt.sp with 100 us ramps, set up as in case 3.

| Drive | Order | Offset | ss | tt |
|---|---|---|---|---|
| direct | together | +20 mV, -20 mV | -1, -1 | -1, -1 |
| direct | ahead | +20 mV, -20 mV | -1, -1 | -1, -1 |
| matched | together | +20 mV, -20 mV | -1, -1 | -1, -1 |
| matched | ahead | +20 mV | +0.78 | +0.65 |
| matched | ahead | -20 mV | -1 | +0.65 |

Verdict: the candidate switches at 0.5 V pulses but not from 1.0 to 2.0 V at ss and -40 C, and with matched drive and VNWELL ahead it powered up selected with RS low. Its pull-downs left the state at +0.78 (ss) and +0.65 (tt) of the span and did not restore the dormant state, so in this candidate the PMOS cascodes with their gates at VDD do not provide the DC path that case 3 asks for.

## Case 4: trimmed array for pattern_errors

Not simulated. The fix stands as filed: pattern_errors always runs on the full extracted dlc8x8, and a trimmed array only as an additional quick test, so the time budget has to be met by other means.
