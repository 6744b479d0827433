Design review
=============

Every finding of the plan's design review (Design review of the DLC row segment plan, R1 to R20) every case of the second review (S1 to S4, in the study Second review cases), every finding of the driver study (D1 to D3, in the study Level shifters and well drivers) and the review of the documents (W1) has a row below. A row gives the failing case, its severity, the fix or the reason for none, and the test or run of this project that covers it, with whether that test or run has been run. Where the part that a finding concerns is not built, the row says so, and the finding stays open on signoff/pending under the row of the figure that it concerns.

The well drivers and level shifters of a row are being built as the cell dlc_welldrv, at schematic level only and with no layout yet, in the mirror-outputs topology (study Level shifters and well drivers). Their findings are covered by two benches on that schematic, the shifter bench (``benches/shifter_run.py``, rows shifter_switching, shifter_dormant_power and selected_bias) and the power-up bench (rows powerup_oxide, powerup_forward and powerup_state). The shifter bench's three rows and powerup_oxide are met (``signoff run signoff/dlc8x8.toml --only spec`` at commit e892208, attempt a25), and powerup_forward and powerup_state stay on signoff/pending for ss and -40 C. On the row with its drivers (dlc_row8_drv, the drawn row tub's junctions on NW and PW) the stress bench meets oxide_stress on the schematic, and the wells bench times well_settling, which is missed at every corner (3.02 to 12.68 ns with the drivers of attempt a25), and the return of both wells (study Word-line pulse of a row).

Severity is one of three grades.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Grade
     - Meaning
   * - critical
     - a row could be signed off on a circuit that does not work as specified, or a device could be overstressed or forward-biased in use
   * - major
     - a figure, a prediction or a check could be wrong or could not fail, so a row would fail or pass for the wrong reason
   * - minor
     - cost, time or convenience, with no effect on a signed-off figure

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 22 28 10

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
     - Run
   * - R1
     - One cell in standby at the default gmin of 1e-12 S gives an eight-row leakage ratio of 0.41 at tt, 0.19 at both cold corners and 2.5 at ss and 100 C, because every reverse-biased junction carries 1 pA per volt through gmin.
     - major
     - The locked specification sets gmin to 1e-15 for every simulation, and `wellsizer calibrate` sets it too. The leak bench is to print the share of its total that gmin could carry.
     - The gmin option of the specification. The study Standby leakage of the bitcell (``benches/studies/leakage/run.py``), which ran one cell tied and reverse-biased at the five corners at gmin 1e-15 and at tt at the default gmin, where the predicted eight-row ratio fell from 6.0 to 0.41. The leak bench with its gmin share and a test at the default gmin are not built (pending row leakage_ratio).
     - Option: in every ``signoff run``. Study: yes. Leak bench: no.
   * - R2
     - Magic extracts the p-well to deep n-well junction as 0.12 fF/um2 of area with no sidewall. The kit's diode model gives 4 to 5 times more over the swing, so an n-well load of about 70 fF would be signed off as 21 fF, and the settling prediction would lie 2.5 to 3 times above simulation.
     - critical
     - NW and PW are block ports, and every bench that moves or measures a well loads them with the kit's junction diodes at the areas and perimeters that the layout generator writes. The sizer uses the same load (``reusablewellsizer.kit`` reads the diode cards, ``reusablewellsizer.physics`` sums the load).
     - ``tests/test_layout.py::test_junctions_equal_the_drawn_shapes``, ``tests/test_physics.py::test_well_load_by_hand`` and ``tests/test_kit.py::test_ngspice_matches_parsed_junction``. The wells and stress benches load NW and PW with the kit's diodes at the junctions of the drawn row tub dlc_row8 (``layout.row_junctions``), and the sizer's settling prediction uses the same junctions (``tests/test_wellsettle.py::test_the_row_loads_less_than_eight_tiles``). The shifter and power-up benches still load eight tiles' junctions, which are larger than the drawn row's. The disturb bench is not built.
     - Tests: in ``make test``. Wells and stress benches: yes, in every ``signoff run`` (study Word-line pulse of a row, Runs). Disturb bench: no.
   * - R3
     - The two wells of a row move in opposite directions and share a junction of tens of femtofarads. With 100 ps of skew at tt the late driver's output device sees 1.08 V, and 1.13 V with 0.2 to 0.5 ns of skew and kit-level loads.
     - critical
     - In the drivers of a25 the n side's sink starts on RS and the p side's source on selb, one NAND later, so that the p-well does not lead (study Level shifters and well drivers). The stress bench prints each well's overshoot and the peak oxide voltage of every driver device while both wells move. The sizer does not yet hold the kick under 30 mV.
     - The stress bench (``benches/stress_run.py``, row oxide_stress) at every corner, with its tests in ``tests/test_stress.py``. With the drivers of a25 (``corners.py`` at commit 8e2383e) the peak is 1.040 to 1.049 V, within 1.05 V, but NW dips up to 0.190 V below VDD on its return (ss and 100 C) and PW falls 0.183 V below VPWELL (ss and -40 C), far over 30 mV (study Word-line pulse of a row, Attempts at well settling). The sizer test with deliberate skew is not built, and oxide_stress stays on signoff/pending for the drivers' layout.
     - Stress bench: yes, peak met on the schematic, overshoot over 30 mV. Skew test: no.
   * - R4
     - At a 0.5 V pulse at ss and -40 C a well needs microseconds, so the disturb test counts zero flips without a pulse reaching the cells. At 2.0 V on VDD = 0.8 V an unstacked output device sees 2.0 V across its oxide.
     - critical
     - A disturb run fails when a pulsed well does not reach its band before the word line falls, and pulse widths follow the settling at each point. The drivers' study compares an unstacked and a stacked output stage, and the datasheet states the peak oxide voltage at every disturb point.
     - The disturb bench's swing check and a test in which a too-short pulse fails the run. Not built (pending row disturb_flips).
     - No.
   * - R5
     - Every node of the n-well driver lies between 1.0 and 2.0 V, so a gate of that domain moved to VNWELL sees at most 1.0 V and oxide_stress still passes. Under a layout fault only nets labelled in the top cell can be probed.
     - major
     - The fault moves the gate of PPULL, a device of the p-well driver domain, to VNWELL, where it sees up to 3 V. The stress bench reads every driver and shifter device and its terminal nets from the netlist. The drivers are not drawn, so no net is labelled in a top cell yet.
     - The fault entry driver_gate_on_nwell_rail (``tests/faults/driver_gate_on_nwell_rail.patch``) in the project's configuration, run on every landing.
     - Yes, caught: ``signoff run signoff/dlc8x8.toml --only faults`` at commit 023b220 gave a peak of 3.0 V in XPPULL. Labels of a drawn driver: no.
   * - R6
     - If RS leads WLEN, both wells are in band at the word-line edge and count as 0 for the nominal and the shrunk driver alike. A fast driver shrunk four times still settles well under 3 ns, and a device that drives toward the dormant level never shows in the settling.
     - major
     - The wells bench raises RS and WL together from one edge, the fault shrinks NPUSH, PPUSH, PSOURCE and PSOURCEB four times (NSINK, 1.0 um wide, would be 0.25 um, for which the kit has no model), and the sizer predicts the faulted settling. The drivers are never slowed to catch it.
     - The fault entry driver_shrunk_4x (``tests/faults/driver_shrunk_4x.patch``) and ``tests/test_wellsettle.py::test_shrunk_drivers_predicted_slow_at_ss_cold``, which predicts the faulted drivers of a25 at 19.1 ns at ss and -40 C against 11.0 ns clean, so the fault is one that well_settling could catch. The wells bench gave 4.52 to 20.06 ns under the patch against 3.02 to 12.68 ns clean (``corners.py`` at commit 0cf02e1). It cannot catch it yet, because the clean drivers miss 3 ns at every corner (pending row driver_shrunk_4x).
     - Entry: in every ``signoff run``, not caught while the clean drivers fail. Prediction: yes, in ``make test``.
   * - R7
     - At ss and -40 C a PMOS cascode with its gate at VDD pulls a node of the n-well domain no lower than VDD + 0.86 V, which leaves 0.14 V of swing at a 1.0 V pulse and none at 0.5 V.
     - critical
     - A shifter regenerates its output with a latch inside its own domain, and at least two topologies are studied at every corner and over the disturb range before one is chosen.
     - The shifter bench (``benches/shifter_run.py``) on the dlc_welldrv schematic, with the project's row shifter_switching at its 30 points. The study Second review cases ran cascoded stand-ins of kit devices at ss and -40 C and at tt (``benches/studies/run.sh shifter-switching``), which flipped at no pulse at ss and -40 C.
     - Study: yes. Shifter bench: yes, met: ``signoff run signoff/dlc8x8.toml --only spec`` at commits b5e9b67 (attempt a21) and 3cb24e5 (attempt a24) on the mirror-outputs drivers of dlc_welldrv, no edge missed at the 30 points. The drivers use no PMOS cascode with its gate at VDD and no latch: each output device mirrors a diode in its own well (study Level shifters and well drivers). Before them the current-mode drivers missed 19 of 30 points (commit 04fc697) and a replica-biased cascode 28 of 30 (``benches/studies/driver-topologies/points.py``).
   * - R8
     - If VDD rises before VNWELL, a driver tub tied to VDD is forward-biased by 1.0 V into its ring, and the cells' PMOS sources forward-bias into undriven row n-wells. In the other order VNWELL at 2.0 V with VDD at 0 V puts 2.0 V across n-well driver gates.
     - critical
     - The datasheet states the supply order, in which the well rails track VDD (see R16). The power-up bench ramps the allowed order and the two wrong orders (well rails first, VDD first) and prints the peak forward bias and oxide voltage.
     - The power-up bench on the dlc_welldrv schematic, with the project's rows powerup_oxide, powerup_forward and powerup_state.
     - Yes, partly met: ``signoff run signoff/dlc8x8.toml --only spec`` at commit 3cb24e5, ramps of 0.1, 1 and 10 us (study Level shifters and well drivers, Power-up of a24): powerup_oxide is met at every corner (at most 1.016 V); at ss and -40 C the n-well lags VNWELL over 0.1 and 1 us with 0.41 V of forward bias, so powerup_forward and powerup_state stay on signoff/pending. In the wrong orders the peak oxide voltage is 2.0 V (wells first) and the forward bias 0.52 to 0.71 V (VDD first).
   * - R9
     - A stand-in block of about 820 devices needs 24 s of set-up and 1.7 s per 10 ns cycle. The pattern test as planned costs 38 CPU-minutes over five corners and the disturb test 51 more, which fill two cores for 45 minutes.
     - major
     - The pattern test keeps RS high across a row's accesses, the disturb test runs six points per corner in CI with the full grid behind ``make disturb``, decks cap their step, and every issue that adds a bench times ``.ci/run`` on two CPUs.
     - The two-CPU time of ``.ci/run`` on a clean clone, recorded with its commit in the README's CI time table. The pattern and disturb benches, which the finding is about, are not built.
     - Yes, for each recorded commit.
   * - R10
     - In a BYPASS mode at nominal rails each n-well pull-up to VNWELL is off with 1 V across it and leaks. That leakage counts in the reference only, so widening the pull-up raises the ratio without cutting any leakage.
     - major
     - BYPASS is removed. The reference is the same array with VNWELL at VDD and VPWELL at VSS, where the drivers' off devices see no voltage, and the optimiser minimises absolute power in DLC mode, never the ratio.
     - The leak bench's reference state and a test that no driver device has more than 10 mV across it there. Not built (pending rows leakage_ratio and standby_ratio).
     - No.
   * - R11
     - The PMOS that lifts PW[i] gives 5.2 uA/um at ss and -40 C but leaks 14.7 nA/um at ff and 100 C in seven dormant rows. At L = 0.25 um it leaks 3000 times less and drives 7 times less, where a leakage equation in W/L with one threshold predicts only 1.7 times.
     - major
     - Channel length is a sizing variable, and the leakage and drive equations are calibrated for each drawn length in use.
     - The calibration tables at the drawn lengths 0.15, 0.25 and 0.5 um (``wellsizer calibrate``, data/calibration) and ``tests/test_tables.py::test_leakage_equation_against_ngspice``, which compares the subthreshold equation with ngspice for a pfet at L = 0.15 and 0.25 um at ff and 100 C. The p-well pull-up itself comes with the drivers.
     - Tables and test: in ``make test``. Pull-up: no.
   * - R12
     - A cache keyed on the deck text alone serves the old result when an included netlist changes.
     - major
     - The cache key hashes the deck, every included file with its .lib section, the .spiceinit and the ngspice version.
     - ``tests/test_spice.py``: a changed included file, another ngspice version and another .lib section each give a new key and a new run.
     - In ``make test``.
   * - R13
     - A row with 30 samples and no corners was judged at tt alone, so read_snm would be signed off at one corner of five.
     - critical
     - read_snm in the locked specification lists all five corners, so 150 samples run in CI and the time budget counts them.
     - The locked specification and the per-corner entries of the spec table that ``signoff run`` writes.
     - Yes, in every ``signoff run``.
   * - R14
     - The extracted tile of commit b9dd472 at the kit's sf section has a read SNM of 3.3 mV without mismatch at 25 C and 9.5 mV at -40 C, with a third stable state. At the fs section and 0.8 V, 9 of 30 samples at 25 C and 5 of 30 at -40 C do not write. The sizes of commit 12ff026 failed the same way at sf and -40 C (read -85.8 mV less 3 sigma) and left 3 and 7 of 30 samples unwritten at fs and 0.8 V.
     - critical
     - The project holds the tile at the skewed sections and at 0.8 V in its own configuration, and `wellsizer size` sizes the cell at those nine corners and both supplies on a numeric butterfly that sees the third state. The new cell (pull-down and access 1.47/0.25 um, pull-up 1.04/0.15 um) meets every row of it. A third stable state counts as a failed cell.
     - signoff/dlc6t_skew.toml, run whole by ``make test``, and ``tests/test_snm.py::test_third_stable_state_gives_the_small_lobe``. The study Bitcell sizing (Skewed sections and 0.8 V) gives the figures.
     - Yes: SIGNOFF PASS on the tree of commit ac375ed, and in every ``.ci/run``. With 300 samples at sf and -40 C one sample of 300 still had a third state (study Bitcell sizing). The configuration's row read_snm_every_sample runs those 300 samples in CI and stays open on signoff/pending.
   * - R15
     - A latch-free current-mode n-well driver switched at every corner and disturb point but drew 1.4 uA from VNWELL in every dormant row, tens of thousands of times the leakage of the row's eight cells.
     - critical
     - A dormant row's drivers and shifters draw no standing bias current, and their static power stays within the budget of R18 at every corner but ss and -40 C, where the figure is printed without a bar. Both states are set by the levels of RS and RBBALL. The selected row's bias current is limited by selected_bias (R20), and the project's row standby_ratio holds the whole block to 1.5.
     - The shifter bench (``benches/shifter_run.py``) on the dlc_welldrv schematic, with the project's row shifter_dormant_power. The row standby_ratio needs the standby bench on the laid-out block, which is not built.
     - Shifter bench: yes, met: ``signoff run signoff/dlc8x8.toml --only spec`` at commit 3cb24e5 on the mirror-outputs drivers of dlc_welldrv (study Level shifters and well drivers), dormant power at most 0.655 of the budget at the four barred corners. The drivers' dormant levels are held by a hold pfet with no voltage across it and by the leakage of a core pfet, with no bias current. Standby bench: not built; standby_ratio stays on signoff/pending.
   * - R16
     - With VNWELL bounded only from below, VNWELL at 2.0 V with VDD at 0 V was allowed, so a dormant output pull-up sees 2.0 V across its oxide and no DC path can set the dormant state.
     - critical
     - At every instant VNWELL stays between VDD - 0.3 V and VDD + 1.05 V, and VPWELL between VSS - 1.05 V and VSS + 0.3 V. The dormant state is required once VDD reaches 0.8 V.
     - The power-up bench on the dlc_welldrv schematic, with the project's rows powerup_oxide, powerup_forward and powerup_state.
     - Yes, partly met: ``signoff run signoff/dlc8x8.toml --only spec`` at commit 3cb24e5 (study Level shifters and well drivers, Power-up of a24): both wells are dormant once VDD reaches 0.8 V at every corner and ramp but ss and -40 C over 0.1 and 1 us, where the n-well lies 0.67 and 0.32 V below VNWELL; peak oxide at most 1.016 V, forward bias at most 0.226 V elsewhere and 0.412 V there. powerup_forward and powerup_state stay on signoff/pending.
   * - R17
     - VDD, VSS, NW[i], PW[i] and the bitlines are each one net shared by the array and the periphery in the extracted block, so sources at the block's ports measure the bench's own diodes or the whole block, never the array.
     - major
     - leakage_ratio runs on the extracted array dlc_array8x8 with every pin driven at its state's levels, the block bench checks that the drivers hold the wells at those levels, and standby_ratio holds the whole block.
     - The leak bench on dlc_array8x8 and the block bench's well-level check. Not built (pending rows leakage_ratio and dlc8x8).
     - No.
   * - R18
     - With the drivers at a third of the row's tied cell leakage C and an array reduction r, standby_ratio is 1/(1/r + 1/3), which reaches 1.5 only for r of 3 or more.
     - major
     - The dormant budget per row is the smaller of C/3 and C(2/3 - 1/r), less the periphery's share, at each corner.
     - The shifter bench (``benches/shifter_run.py``) on the dlc_welldrv schematic, with the project's row shifter_dormant_power, which divides a dormant row's static power by that budget. The row standby_ratio needs the standby bench on the laid-out block, which is not built.
     - Shifter bench: yes, met: ``signoff run signoff/dlc8x8.toml --only spec`` at commit 3cb24e5 on the mirror-outputs drivers of dlc_welldrv (study Level shifters and well drivers), dormant power at most 0.655 of the budget at the four barred corners (ff and 100 C), without the periphery's share, which is not built. Standby bench: not built; standby_ratio stays on signoff/pending.
   * - R19
     - Both split times were timed from WL, so a 1 ns lead of RS settles the wells before WL rises and the ratio passes at ff and 100 C on a read that takes about 1.07 ns from RS.
     - major
     - The DLC read is timed from the earlier of RS and WL, the reference from WL.
     - The read bench's definition, with a test in which a lead lowers the ratio. Not built (pending row split_speedup).
     - No.
   * - R20
     - A driver that draws 1.4 uA only while RS is high passes every gating row, because leakage_ratio reads the array, standby_ratio has every RS low and pulse energy is a stretch row.
     - major
     - The project's row selected_bias holds the energy that the selected row's drivers and shifters draw over a 10 ns access, beyond moving the wells, to at most one well pulse of the row.
     - The shifter bench (``benches/shifter_run.py``) on the dlc_welldrv schematic, with the project's row selected_bias.
     - Yes, met: ``signoff run signoff/dlc8x8.toml --only spec`` at commit 3cb24e5 on the mirror-outputs drivers of dlc_welldrv (study Level shifters and well drivers), at most 0.862 of a well pulse (ff and 100 C), with the pulse energy taken from the charges that move the wells (study Level shifters and well drivers, Bench). The energy of the one-shot that follows each fall to dormant lies outside the 10 ns access and is measured by no bench.

Cases of the second review
--------------------------

Cases S1 to S3 were run on stand-in circuits of kit devices with ideal sources and capacitors, as the study Second review cases describes, so none of their figures is a figure of the block. Case S4 was settled by reasoning.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 22 28 10

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
     - Run
   * - S1
     - A 100 fF well returned through a 0.42/1 um PMOS took 4.78 us to reach its dormant band at ss and -40 C, and under a 10 ns pulse train it stayed at 0.992 V, so only the first pulse of a train reached the cells and the planned swing check would still pass.
     - critical
     - The wells bench also times the return of both wells to their dormant bands, and a disturb run fails unless both wells are back in their dormant bands before each new pulse.
     - The wells bench (``benches/wells_run.py``) times the return of both wells after a 20 ns pulse at every corner (return_ns). With the drivers of a24 (commit cbcc069) the wells did not return at ss and -40 C, because the one-shot's delay node fell only to 0.52 V in 20 ns. In a25 LN is 2.0 um wide, the node falls within 4 ns, and the wells return in 4.7 to 25.3 ns at the five corners (``corners.py`` at commit 8e2383e, study Word-line pulse of a row). No row bounds return_ns, and the disturb bench is not built (pending rows well_settling and disturb_flips). ``benches/studies/run.sh well-return`` ran the stand-in.
     - Study: yes. Wells bench: yes, the wells return at every corner with the drivers of a25. Disturb bench: no.
   * - S2
     - The cascoded stand-in flipped at no pulse from 0.5 to 2.0 V at ss and -40 C. The capacitor stand-in flipped at no pulse from 1.5 V on 0.8 V, nor at 2.0 V on 1.0 V, and a combined candidate failed from 1.0 V at ss and -40 C.
     - critical
     - The chosen shifter switches both ways, to within 10% of the span, at every corner and disturb point before it is chosen.
     - The shifter bench (``benches/shifter_run.py``) on the dlc_welldrv schematic, with the project's row shifter_switching at the 30 points of CI. The points that ``make disturb`` adds (VDD 0.9 V, pulse 1.5 V) are in no row yet. The study ran stand-ins with ``benches/studies/run.sh shifter-switching`` and ``combined-shifter``.
     - Study: yes. Shifter bench: yes, met: ``signoff run signoff/dlc8x8.toml --only spec`` at commits b5e9b67 and 3cb24e5 on the mirror-outputs drivers of dlc_welldrv, no edge of 120 missed at the 30 points, so that topology is chosen (study Level shifters and well drivers). The points of ``make disturb`` are in no row yet.
   * - S3
     - With RS low and 100 us ramps, all four capacitor stand-ins with matched drive landed selected, in both allowed supply orders, whatever the keeper's offset.
     - critical
     - Every shifter reaches the state that the levels of RS and RBBALL set after any allowed power-up, from both states of its latch, through a DC path.
     - The power-up bench on the dlc_welldrv schematic, with the project's row powerup_state, which ramps each allowed order at the shortest and longest ramp and forces every latch into both states. The study ran stand-ins with ``benches/studies/run.sh shifter-powerup`` at tt and 25 C, without RBBALL.
     - Study: yes. Power-up bench: yes, partly met: ``signoff run signoff/dlc8x8.toml --only spec`` at commit 3cb24e5, allowed order at 0.1, 1 and 10 us: dormant at four corners over every ramp; at ss and -40 C the n-well is wrong in both RBBALL runs of the 0.1 and 1 us ramps, because the low-threshold return mirror does not keep up with VNWELL's ramp there (study Level shifters and well drivers, Power-up of a24). The drivers have no latch, so no latch state is forced. powerup_state stays on signoff/pending.
   * - S4
     - A pattern test on a trimmed array can pass while a column or row of the full block that it leaves out is faulty.
     - major
     - pattern_errors is judged on the full extracted dlc8x8 only, and a trimmed array may serve as an extra quick test, never in its place.
     - The pattern bench on dlc8x8. Not built (pending row pattern_errors). The case was not simulated.
     - No.

Findings of the driver study
----------------------------

The study Level shifters and well drivers found the cases below on the chosen drivers. No review was held on them.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 22 28 10

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
     - Run
   * - D1
     - At the nominal point the mirror-outputs drivers reach 1.11 to 1.21 V of peak oxide voltage, in NDIODE as the sink pulls the diode node down before NW falls, in NRESET, which holds the full pulse while dormant and takes the overshoot of NW as PW leads at select, and in PSOURCE at ff and 100 C. No signed row catches it yet, because oxide_stress needs the stress bench.
     - critical
     - Attempt a24 (commit 3cb24e5): the p side starts from selp, one gate after the n side; NDIODE and NPUSH are 0.18 um long and the diode 8 um wide; PCAS is 12/0.5 um; gate capacitors damp the RS edge's bumps on sel, selb and retb. The peak at the nominal point is 1.031 to 1.045 V, with 5 mV to spare at ss and -40 C (NDIODE). At VDD 0.8 V with a 1.0 V pulse it is still 1.065 to 1.093 V at three corners, and the capacitors were sized on the bench's 0.1 ns RS edge only. Attempt a25 (commit 8e2383e) starts the sink on RS and the source on selb and keeps 1.033 to 1.046 V at the nominal point, but at VDD 0.8 V with a 1.0 V pulse it reaches 1.062 to 1.152 V at four corners, where no row sets a bar.
     - The shifter bench's peak_oxide_v, printed at every point by ``benches/studies/driver-topologies/points.py`` (study Level shifters and well drivers, Oxide voltage), and the stress bench (row oxide_stress, met on the schematic of dlc_row8_drv at 1.040 to 1.049 V with a25; the row stays pending for the drivers' layout).
     - Study: yes, met at the nominal point at commits 3cb24e5 and 8e2383e. Stress bench: yes, met on the schematic. Points off the nominal one: over 1.05 V, no row.
   * - D2
     - The one-shot after each fall to dormant draws a current set only by the sizes of NRSINK and PRSOURCE, for 11 to 194 ns at VDD 1.0 V and over 900 ns at ss and -40 C with VDD 0.8 V. With the wells' return it takes 5.5 to 12.5 well pulses of energy per access at VDD 1.0 V and a 1.0 V pulse at attempt a24 (4.5 to 6.5 at a21). selected_bias covers only the 10 ns while RS is high.
     - major
     - None yet. A limiter in each one-shot path would trade this energy against the return time, which the wells bench is to time. The energy bench (stretch row pulse_energy) or a row of the project's own must integrate the rails over the one-shot.
     - ``benches/studies/driver-topologies/deselect_energy.py`` on the switch runs of ``points.py`` (study Level shifters and well drivers, Energy of the one-shot), with its tests in ``tests/test_driver_topologies.py``. No row.
     - Study: yes, unbounded. Row: no.
   * - D3
     - The plan names only sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8, but the p-side cascodes and both return mirrors of the chosen drivers are the kit's low-threshold pfet and nfet. With the standard devices the p-well was not selected at ss and -40 C with VDD 0.8 V and a 2.0 V pulse, not cleared at a 0.5 V pulse, and the return mirrors did not follow the well rails during a power-up.
     - major
     - None: the low-threshold devices are kept and the departure from the plan is stated in the Design notes (Well drivers and level shifters). They share the standard devices' gate oxide, so the oxide limit is unchanged, and the layout must draw their implant layer. ``reusablewellsizer.circuit`` refuses a low-threshold pfet shorter than 0.35 um.
     - ``tests/test_circuit.py::test_low_threshold_kinds`` and ``test_shorter_than_the_kit_raises``; the shifter bench at the 30 points.
     - Tests: in ``make test``. Bench: yes.

Findings of the review of the documents
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 22 28 10

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
     - Run
   * - W1
     - Six statements claimed more than holds: oxide_stress with fast word-line falls, split_speedup, power-up after power-down, selected_bias's load, 2.0 V pulses, access at VDD 0.8 V.
     - critical
     - Their conditions are written into the README, Design notes and signoff/pending.
     - None.
     - No.
