# jactap

jactap is a 1.8 GHz dual-mode differential CMOS power amplifier macro on IHP SG13G2, built for the transmitter of a wireless sensor node. A resistively loaded driver feeds a high-power (HP) and a low-power (LP) cascode cell, each on its own tap of one autotransformer winding, with the 50 ohm differential load across the whole winding. At enable, a successive-approximation loop in SystemVerilog sets each cell's gate bias so that a scaled replica of the cell draws a fixed multiple of the reference current IREF. Low-power-mode efficiency is the headline figure.

```
            +--> HP slice --> HP cell (CS lv / CG hv) --> HP tap --+
 RFIN_P/N --+                                                      |-- autotransformer --> RFOUT_P/N
            +--> LP slice --> LP cell (CS lv / CG hv) --> LP tap --+   (VPA at centre tap)    50 ohm diff
                                 ^          |
     IREF --> bias DAC x2 -------+-- replica --> sense mirror --> comparator --> cal_ctrl
                                                                                   ^ CLK, EN, MODE
```

## Results

Every figure below is from a `signoff sim` run of the named bench at tt, made on the design as committed here, with the schematic netlists of every block except where the view says extracted, and the logic co-simulated where the bench runs it. Figures marked CI run are from the whole `signoff run` of `.ci/run` on a clean clone of an earlier commit of this design, read from its run folders; that run did not finish, because its chip bench passed the bench's 60 minute limit at every corner (since then the chip deck ends after its HP burst and is allowed 100 minutes). Every row that fails stands in `signoff/pending` with its best figure. The chip bench now runs the HP burst alone, because its LP burst and change of MODE took it past the time CI allows, and the cal bench runs the change of MODE.

| Row | Limit | tt | Bench, view |
|---|---|---|---|
| main_tt, main: HP output at 0 dBm available, whole macro from EN | 14 dBm min | 14.49 dBm | chip, schematic (1 ns steps) |
| LP output at 0 dBm available, from the earlier chip deck with an LP burst | (information) | 8.10 dBm | chip, schematic |
| hp_pae | 25% min | 18.9% (14.27 dBm, 136 mW); 11.0% ss_hot, 18.5% ss_cold, 23.3% ff_cold | hp_pae, schematic; corners from the CI run |
| hp_pae with the drawn core | 25% min | 17.8% (13.88 dBm) | hp_pae, extracted pa_core |
| HP drain trough, cascode drop there, inner-node peak | (information) | 0.59 V, 0.49 V, 1.42 V | hp_pae, schematic |
| HP slice DC output, trough, 1.2 V rail power | (information) | 0.37 V, 0.10 V, 49.4 mW | hp_pae, schematic |
| lp_pae at 10 dBm output | 8% min (12% stretch) | 11.56%; 11.45% ff_cold; 10 dBm not reached at ss_hot (7.14 dBm) and ss_cold (9.88 dBm) | lp_pae, schematic; corners from the CI run |
| iq_hp, iq_lp after calibration | 14.72 to 17.28 mA, 3.68 to 4.32 mA | 16.14 mA, 3.97 mA; ss_hot 16.36, 4.10; ss_cold 15.91, 4.06; ff_cold 15.73, 3.99 | cal, schematic; corners from the CI run |
| code_hp, code_lp | 8 to 56 (plan) | 33, 32 | cal, schematic |
| cal_time | 20 us max | 16.90 us | cal, schematic |
| largest settling residual at a strobe, HP and LP | quarter LSB (plan) | 0.012, 0.034 LSB | cal, schematic |
| switch-on overshoot and 2% settling, HP and LP | 25%, 0.5 us (plan) | 0.0% and 1.01 us, 0.07% and 0.50 us | cal, schematic |
| lp_idle | 22 mW max | 19.33 mW | cal, schematic, logic power estimated |
| VPA rising from 2 us after EN | Iq within 8% or ERR high | ERR high, both cells off | cal_vpa, schematic |
| hp_k, lp_k (least Rollett K, 0.1 to 6 GHz) | 1 min | 20.9, 53.0 | stability, schematic |
| hp_delta, lp_delta (largest abs Delta) | 1 max | 0.26, 0.32 | stability, schematic |
| stress_lv, stress_hv at 2.0 V and 1.32 V | 1.5 V, 3.0 V max | 2.11 V, 2.28 V | stress, schematic |
| hp_p1db | 14 dBm min | 11.32 dBm (8.14 ss_hot, 13.82 ff_cold) | model (trim code 33, 16.14 mA), CI run |
| model_agreement | 0.5 dB max | 1.15 dB (13.20 against 14.35 dBm) | model against schematic, CI run |
| logic_bench, logic_reset | 0 failures, 0 unknown | 0, 0 | logic (Icarus) |
| flow_routed, slack slow and fast, derate | 0, 0 ns min, 5% | 0, 0.432 ns, 0.148 ns, 5% | flow (OpenROAD) |

The two model rows are from the CI run on a clean clone of the commit before the chip deck was shortened. The crossing runs are in the reference document Crossing corners, made before the calibration repairs.

## Drawn core

The PA core (pa_core: both cascode cells, their replicas, the gate-disable and hold switches) is drawn in Magic Tcl by `layout/pa_core.tcl`, with the common-source units of each cell and its replica interleaved about a common centroid between dummies. `make layout` writes `build/layout/pa_core.mag` and `.gds`, and `make plots` draws `doc/pa_core_layout.png` from the GDS.

Magic extracts one device per finger, 2926 in all (1400 sg13_lv, 1526 sg13_hv), which would slow every bench of the macro far beyond its schematic time. `make reduced` therefore extracts the flattened core with Magic (capacitance only) and folds the fingers of each parallel bank into as many multi-finger kit devices as the schematic has instances on the same nets, because the kit draws mismatch once per instance. Widths, finger counts and junction areas and perimeters are summed. The result, `build/reduced/pa_core.spice`, holds 63 devices (the 62 of the schematic and one bank of shorted dummies) and all 140 wiring capacitors (7.49 pF). `signoff/pa_core.toml` names it as the extracted core, so sign-off matches it against the schematic and simulates the core's own row on it. The benches of the macro in `signoff/jactap.toml` still simulate the schematic core, because the extracted one costs 0.4 dB of HP output at tt (below) and would leave main_tt without margin. That stands on the pending list as extracted_core.

| Result | Limit | tt | ss_hot | ss_cold | ff_cold | Run |
|---|---|---|---|---|---|---|
| hp_replica_ratio | 3% max | 0.99% | 1.21% | 1.22% | 0.78% | core_ratio, extracted, `signoff run signoff/pa_core.toml` |
| HP cell current at 0.45 V of gate bias | | 16.81 mA | 12.63 mA | 1.14 mA | 23.51 mA | same run |
| DRC, LVS | 0 errors, match | 0, 62 devices match | | | | same run |

With the extracted core, hp_pae at tt gives 13.88 dBm and 17.8% PAE, against 14.27 dBm and 18.9% with the schematic core (both `signoff sim signoff/jactap.toml hp_pae --corner tt`, the second with `--schematic`). The drawn core adds 0.72 pF of wiring from each HP cascode midpoint (XHP_P, XHP_N) to VSS and 1.13 pF to all nets, most of it the source and drain metal inside the common-source fingers (design notes, section "Inner-node wiring of the drawn core"). On the shared machine the folded core simulated at about the speed of the schematic core (4.1 min of ngspice against 4.2 min), and `signoff sim` adds about 50 s to extract and match the layout.

## Commands

Set-up on a fresh machine needs nothing beyond the tools below. Run the whole-circuit bench at typical (the macro from EN, both calibrations by the logic, then an HP burst):

    make main

Run the tests: the unit tests of the project's own measurement code, then sign-off on every configuration in `signoff/`, followed by the pending list:

    make test

`make blocks` runs the design testbenches of the leaf cells outside sign-off.

`make crossings` runs hp_pae, cal and lp_pae at the six crossing corners of `crossings/crossings.toml`, outside CI and two runs at a time, and writes `build/crossings/table.md`. The crossings and their last results are in the reference document Crossing corners.

## Tools

The project needs `signoff`, the sign-off command installed on this machine. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off; `SIGNOFF OPEN` means that everything that failed stands on the pending list, so jactap is not signed off yet. The build also needs ngspice with d_cosim and Icarus Verilog, xschem, Yosys and OpenROAD with the stock OpenROAD flow (`$FLOW_HOME`), tclsh, and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs tclsh from Debian's packages where it is missing.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| RFIN_P, RFIN_N | input | V12 | RF input, 100 ohm differential termination |
| RFOUT_P, RFOUT_N | output | VPA | ends of the autotransformer winding, DC at VPA, 50 ohm differential load |
| VPA | supply | 1.6 to 2.0 V | centre tap, cascode gates, replicas, sense mirror |
| V12 | supply | 1.08 to 1.32 V | driver, bias DACs, comparator, logic |
| VSS | ground | | |
| IREF | input | V12 | 50 uA reference current, sunk by the macro |
| CLK | input | V12 | 2 MHz calibration clock |
| EN | input | V12 | low resets; the rising edge starts calibration |
| MODE | input | V12 | 1 selects HP, 0 selects LP; read once READY is high |
| READY | output | V12 | high once both calibrations are complete |
| ERR | output | V12 | high when either search ended on code 0 or 63 or failed its check at the final code |

## Calibration

After EN rises and passes a two-stage synchroniser, the HP cell and its replica are released and the HP code is searched MSB first. Each code changes on a rising clock edge, and the comparator is strobed on the falling edge in the last cycle of the phase, so the decision falls half a cycle before the next code. The phases of the HP search are longer because its gate bias settles through 2 x 20 pF. A bit is kept while the replica current is below IREF. After the sixth bit the replica is read at the final code plus one, where it must be above IREF, and at the final code, where it must be below, and ERR rises if either reading is wrong. The half-weight DAC element is switched on at READY, which centres the quiescent current within half an LSB. The LP search follows in the same way with shorter phases.

| Phase | HP cycles | LP cycles |
|---|---|---|
| wake (cell released, no strobe) | 1 | 1 |
| bit 5 | 4 | 2 |
| bits 4 and 3 | 3 each | 1 each |
| bits 2 to 0 | 2 each | 1 each |
| check at code + 1 | 2 | 1 |
| check at code | 2 | 1 |

READY rises 34 clock edges after EN (16.9 us at 2 MHz), and the cell that MODE selects is switched on with its stored code. A cell is switched on in three steps, at READY and at every change of MODE. Its driver slice is woken one cycle ahead while its gate switch still holds the gate at VSS. The slice header turns on through a resistor, so the slice output rises to its rest level over about 100 ns and the coupling capacitor pushes no more current than the held switch can sink. The gate switch is then released, and for that first cycle the two 5 kohm gate feeds are shorted (BYPASS_HP, BYPASS_LP), so the gates charge through the DAC resistor alone. The feeds are shorted in the same way during the cell's own search. The short joins both gates of the pair, so RF must not be applied before the cycle after release.

| Condition | Response |
|---|---|
| EN low, or a glitch low at any time | Every output returns to the safe state at once (asynchronous reset): both cells off, replicas held, comparator off, codes 0, READY and ERR low. The sequence restarts when EN rises again. |
| Clock never runs after EN | Nothing advances: READY stays low and both cells stay off. |
| Clock stops during calibration | The sequence freezes with READY low and only the cell under calibration on, and resumes when the clock returns. EN low still resets it without a clock. |
| IREF missing | The comparator never reports the replica below IREF, so both codes end at 0. ERR and READY rise, and both cells stay off until EN falls. |
| Either code ends at 0 or 63 | ERR rises and both cells stay off until EN falls, because the bias cannot be trusted. |
| MODE changed during calibration | Ignored. The cell switched on at READY is the one MODE selects two clock edges before READY. |
| MODE changed after READY | Break-before-make: both gates are held for exactly one cycle while the new slice wakes, then the new gate is released with its stored code and its feeds shorted for one cycle. |
| Replica reads wrong at the final code (above IREF at the code, or below IREF one LSB up), for example because VPA was still rising during the search | ERR rises and both cells stay off until EN falls. |

## Bench CPU time

Each figure is the time of one `signoff sim` run of the bench at tt on this project's 8-core machine, which was shared with other runs at the time, so the figures are upper bounds of the single-thread CPU time. The sign-off run adds every other corner, the 20 mismatch samples of cal and the reruns of the planted faults.

| Bench | Time at tt | What it runs |
|---|---|---|
| chip | over 60 min under the full load of CI on 0.1 ns steps with two bursts (23.1 us), 42.5 min alone on 1 ns steps | the macro from EN with the logic, 20 us with one 0.4 us HP burst |
| cal | about 7 min | the macro from EN with the logic and four reference DACs, RF idle, 25 us |
| cal_vpa | about 7 min | cal with VPA ramping after EN |
| hp_pae | 3 to 5 min | DC trim search, then 500 ns at 0 dBm available |
| lp_pae | 8.4 min | DC trim search, then two to eight 450 ns runs of the input search |
| stability | 0.5 min | two trim searches, S-parameters at 300 points, two 40 ns common-mode steps |
| stress | 9.1 min | five states at 2.0 V, 0.4 us RF and 2 us idle each |
| sweep | about 12 min | trim search, then a 3.75 us ramp of 23 steps |
| model | 20 to over 40 min | trim, two block ramps, the transistor reference, the fit and the Icarus model |
| logic | under 1 s | Icarus testbench and reset test |
| flow | 1.6 min | the stock OpenROAD flow on the calibration logic |
| pa_core configuration | 2.5 min | DRC, LVS, extraction, the core ratio row at four corners, the layout fault |

These were measured on the shared machine while other runs went on, so they are upper bounds.

## Planted faults

Each fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the project; the row named must then fail. None of them is a switch in the product.

| Fault | Slip | Row that catches it |
|---|---|---|
| inverted_compare | the logic keeps a bit on the opposite comparator decision | logic_bench |
| swapped_latch_inputs | replica mirror and IREF copy on the opposite latch sides | iq_hp (codes end on 0, ERR rises, cells stay off) |
| small_hp_coupling (not run) | HP coupling capacitors drawn at a hundredth of their area, which also moves the model's HP output | none yet: main_tt caught it, but the chip rerun took CI past its time, and no model row passes yet (pending list) |
| open_hold_source | the source strap of each replica hold switch reaches the VSS bus on Metal2 without its via | LVS of pa_core (two open sg13_hv sources) |
