# Review table

Each finding of the plan's design review (Design review of the DLC row segment plan) has a row here. A row names the test or run of this project that covers the finding and says whether that test or run has been run. Where the part is not built, the row says so and the finding stays open.

| ID | Finding | Test or run in this project | Run |
|---|---|---|---|
| R1 | gmin sets the leakage at tt and at the cold corners | the locked specification sets gmin to 1e-15 for every simulation, and the calibration sets it too. The study Standby leakage of the bitcell (`benches/studies/leakage/run.py`) ran one cell tied and reverse-biased at the five corners with gmin at 1e-15 and at tt with the default gmin, which moved the predicted 8-row ratio from 6.0 to 0.41, and gives the share that gmin carries. The leak bench with its gmin-share figure and the test at default gmin are not built | gmin setting: in every `signoff run`. Study: yes, by hand. Leak bench: no |
| R2 | the signed-off well load is a third of the physical one | `tests/test_layout.py` checks that the tub's junction areas and perimeters equal the drawn shapes. The well load with the kit's diodes and its hand calculation come with the wells bench, which is not built | areas: in `make test`. Load: no |
| R3 | well coupling and driver skew push the oxide past 1.05 V | the stress bench and the sizer's skew case, not built | no |
| R4 | the disturb test is vacuous at 0.5 V and overstresses at 2.0 V | the disturb bench's swing check and its short-pulse test, not built | no |
| R5 | driver_gate_on_nwell_rail can escape oxide_stress | the fault entry, added with the well drivers | no |
| R6 | driver_shrunk_4x cannot fail well_settling as planned | the fault entry and the sizer's prediction of the faulted settling, added with the well drivers | no |
| R7 | a PMOS cascode cannot complete a level shift at ss and -40 C | the shifter bench at every corner and disturb point, not built. The stand-in study of the second review's case 2 ran one cascoded shifter (Second review cases) | study: yes. Bench: no |
| R8 | power-up order forward-biases the driver tubs and the cell n-wells | the power-up bench, not built | no |
| R9 | CI cannot end within 60 minutes on two cores | the two-CPU time of `.ci/run`, recorded in the README | yes, see the README |
| R10 | the BYPASS reference counts driver leakage that a tied array does not have | the leak bench's reference state and its 10 mV test, not built | no |
| R11 | no 0.15 um p-well pull-up meets both settling and leakage | the calibration tables at the drawn lengths 0.15, 0.25 and 0.5 um (data/calibration, `wellsizer calibrate`), and `tests/test_tables.py::test_leakage_equation_against_ngspice`, which compares the subthreshold equation with ngspice for a pfet at L = 0.15 and 0.25 um at ff and 100 C. The p-well pull-up itself comes with the drivers | tables and test: in `make test`. Pull-up: no |
| R12 | the run cache can serve a stale result | `tests/test_spice.py`: a changed included file, a changed ngspice version and another .lib section each give a new cache key and a new run | in `make test` |
| R13 | mismatch samples run only at the typical corner unless a row lists its corners | read_snm lists all five corners in the locked specification, so `signoff run` simulates 30 samples at each of them and its spec table gives one entry per corner | yes, in every `signoff run` |

## Second review cases

A second reading of the plan raised four cases. Cases 1 to 3 were run on stand-in circuits of kit devices at one or two corners, as described in the study Second review cases. No driver or shifter of the block is built yet, so each case is kept as a rule in the pending row of the figure that it concerns, and in the design notes (Design notes, Well drivers and level shifters).

| Case | Finding | Held for the plan | Rule, and where it stands |
|---|---|---|---|
| S1 | the wells may return to their dormant levels arbitrarily slowly | yes. A 100 fF well returned through a 0.42/1 um PMOS took 4.78 us at ss and -40 C, and under a 10 ns pulse train it stayed at 0.992 V (`benches/studies/run.sh well-return`) | the wells bench times the return to the dormant band, and a disturb run fails unless both wells are back in their dormant bands before each new pulse. Pending rows of well_settling and disturb_flips |
| S2 | neither planned shifter switches over the whole disturb range | yes, and wider than stated. The cascoded stand-in flipped at no pulse up to 2.0 V at ss and -40 C. The capacitor stand-in did not flip at a 2.0 V pulse on 0.8 V or 1.0 V (`benches/studies/run.sh shifter-switching`). A combined candidate failed from 1.0 V at ss and -40 C (`benches/studies/run.sh combined-shifter`) | the chosen shifter switches both ways at every corner and disturb point before it is chosen. Pending row of well_settling |
| S3 | a capacitor-coupled shifter can power up with rows in the selected state | yes. With RS low and 100 us ramps, all four capacitor stand-ins landed selected, in both allowed supply orders (`benches/studies/run.sh shifter-powerup`) | every shifter reaches the state that the levels of RS and RBBALL set after any allowed power-up, checked from both keeper states. Pending row of leakage_ratio |
| S4 | a trimmed pattern test can miss a faulty column | yes, by reasoning. Not simulated | pattern_errors is judged on the full extracted dlc8x8 only, and a trimmed array may serve as an extra quick test. Pending row of pattern_errors |
