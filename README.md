# jactap

jactap is a 1.8 GHz dual-mode differential CMOS power amplifier macro on IHP SG13G2, built for the transmitter of a wireless sensor node. A resistively loaded driver feeds a high-power (HP) and a low-power (LP) cascode cell, each on its own tap of one autotransformer winding, with the 50 ohm differential load across the whole winding. At enable, a successive-approximation loop in SystemVerilog sets each cell's gate bias so that a scaled replica of the cell draws a fixed multiple of the reference current IREF. Low-power-mode efficiency is the headline figure.

The datasheet (doc/datasheet.md) gives the ports, the operating conditions, the calibration sequence and its response to bad inputs, every result with the run and view that made it, and the main curves. The design notes (doc/design_notes.rst) record each design failure with its cause and fix, the design review (doc/design_review.rst) lists every finding of the reviews with the run that covers it, and the crossing corners are in doc/crossings.rst.

```
            +--> HP slice --> HP cell (CS lv / CG hv) --> HP tap --+
 RFIN_P/N --+                                                      |-- autotransformer --> RFOUT_P/N
            +--> LP slice --> LP cell (CS lv / CG hv) --> LP tap --+   (VPA at centre tap)    50 ohm diff
                                 ^          |
     IREF --> bias DAC x2 -------+-- replica --> sense mirror --> comparator --> cal_ctrl
                                                                                   ^ CLK, EN, MODE
```

## Status

jactap is not signed off: the last line of its sign-off run is `SIGNOFF OPEN`, because five rows of the specification fail and stand on the pending list (signoff/pending). The table gives each binding row at its worst corner, from the whole sign-off run of `.ci/run` on a clean clone of commit c3ee34d, with the drawn PA core simulated from its extraction. The datasheet gives every corner.

| Row | Limit | tt | Worst corner | Met |
|---|---|---|---|---|
| main_tt, main (chip) | 14 dBm min | 14.18 dBm | 9.95 dBm ss_hot | tt and ff_cold |
| hp_p1db (model) | 14 dBm min | 13.64 dBm | 10.10 dBm ss_hot | ff_cold |
| hp_pae | 25% min | 18.80% | 10.77% ss_hot | none |
| lp_pae | 8% min | 10.32% | 10 dBm not reached at ss_hot and ss_cold | tt and ff_cold |
| iq_hp, iq_lp | 16 mA, 4 mA within 8% | 15.94, 4.03 mA | 16.24 mA ff_cold, 4.10 mA ss_cold | all |
| iq_hp_mismatch, iq_lp_mismatch (20 seeds, tt) | same | 15.33 to 16.36 mA, 3.83 to 4.21 mA | | all |
| cal_time | 20 us max | 16.90 us | 16.90 us | all |
| lp_idle (tt) | 22 mW max | 19.44 mW | | yes |
| hp_k, lp_k | 1 min | 15.5, 58.7 | 9.2 ff_cold, 42.6 ss_cold | all |
| hp_delta, lp_delta | 1 max | 0.40, 0.39 | 0.41 | all |
| stress_lv | 1.5 V max | 1.90 V | 2.07 V ff_cold | none |
| stress_hv | 3.0 V max | 2.23 V | 2.36 V ss_cold | all |
| model_agreement (tt) | 0.5 dB max | 0.03 dB | | yes |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | yes |
| flow_routed, flow_slack_slow, flow_slack_fast | 0, 0 ns, 0 ns | 0, 0.432 ns, 0.148 ns | | yes |
| hp_psat (stretch, tt) | 20 dBm min | 15.70 dBm | | no |
| lp_pae_stretch (stretch, tt) | 12% min | 10.32% | | no |

The PA core is drawn in Magic Tcl (layout/pa_core.tcl) and has its own configuration, signoff/pa_core.toml, with DRC, LVS, extraction, the replica-ratio row and a planted layout fault. Magic extracts one device per finger, 2926 in all, so `make reduced` folds the fingers of each parallel bank into as many multi-finger kit devices as the schematic has instances on the same nets, keeping every wiring capacitor (63 devices, 140 capacitors, 7.49 pF), because the kit draws mismatch once per instance. Both configurations simulate that reduced extraction as the core.

## Commands

Set-up on a fresh machine needs nothing beyond the tools below. Run the whole-circuit bench at typical (the macro from EN, both calibrations by the logic, then an HP burst):

    make main

Run the tests: the unit tests of the project's own measurement code, then sign-off on every configuration in `signoff/`, followed by the pending list:

    make test

`make blocks` runs the design testbenches of the leaf cells outside sign-off. `make crossings` runs hp_pae, cal and lp_pae at the six crossing corners of `crossings/crossings.toml`, outside CI, and writes `build/crossings/table.md` (the results are in doc/crossings.rst). `make plots` draws the layout PNG, and `make datasheet-plots RUN=build/signoff/jactap` draws the datasheet's curves from a whole sign-off run, taking the datasheet benches from their `signoff sim` folders.

## Tools

The project needs `signoff`, the sign-off command installed on this machine. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off; `SIGNOFF OPEN` means that everything that failed stands on the pending list, so jactap is not signed off yet. The build also needs ngspice with d_cosim and Icarus Verilog, xschem, Magic, KLayout, Yosys and OpenROAD with the stock OpenROAD flow (`$FLOW_HOME`), tclsh, and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs tclsh from Debian's packages where it is missing. The datasheet plots need gnuplot (Debian package gnuplot-nox), which CI does not use.

## Bench CPU time

Each figure is the time of one `signoff sim` run of the bench at tt on this project's 8-core machine while other runs went on, so the figures are upper bounds of the single-thread time. The macro benches include about 50 s in which sign-off extracts and matches the drawn core. In the CI run of c3ee34d the chip bench took 12.0 to 19.3 min a corner, the sweep 20.2 min, lp_pae 9.2 to 28.1 min and cal about 4 min a run, and the whole run took 88 minutes on 8 cores against the 30 minutes aimed at (pending list, ci_time).

| Bench | Time at tt | What it runs |
|---|---|---|
| chip | 13.9 min | the macro from EN with the logic, 19.95 us: the calibration on truncation-limited steps, then a 0.35 us HP burst on steps of at most 20 ps |
| cal | 4.7 min | the macro from EN with the logic, RF idle, 25 us, then an operating point of the macro at each of 128 DAC codes |
| cal_vpa | about 7 min | cal with VPA ramping after EN (not run by CI, no row uses it) |
| hp_pae | 3.6 min | DC trim search, then 400 ns at 0 dBm available |
| lp_pae | 10.6 min | DC trim search, then two to four 400 ns runs of the input search |
| stability | 1.3 min | two trim searches, S-parameters at 300 points, two 40 ns common-mode steps |
| stress | 6.1 min | five states at 2.0 V, 0.3 us RF and 2 us idle each |
| sweep | 16.8 min | trim search, then a 2.55 us ramp of 16 steps |
| model | 11.7 min (5.6 to 6.6 min at the other corners) | trims, the HP and LP slice with its cell, the stepped transistor reference at tt, the fit and the Icarus model |
| logic | under 1 s | Icarus testbench and reset test |
| flow | 3.5 min | the stock OpenROAD flow on the calibration logic |
| iq_temp | 1.4 min | trims at 27 C, then the held currents at three temperatures (not run by CI) |
| lp_sweep | 10.8 min | LP trim, then a stepped input ramp (not run by CI) |
| pa_core configuration | 2.5 min | DRC, LVS, extraction, the core ratio row at four corners, the layout fault |

## Planted faults

Each fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the project; the row named must then fail. None of them is a switch in the product.

| Fault | Slip | Row that catches it |
|---|---|---|
| inverted_compare | the logic keeps a bit on the opposite comparator decision | logic_bench |
| swapped_latch_inputs | replica mirror and IREF copy on the opposite latch sides | iq_hp (codes end on 0, ERR rises, cells stay off) |
| model_source_ohm | the model takes 50 ohm a side for the 50 ohm differential source, so it drives its blocks 3 dB too hard | model_agreement (0.89 dB with the fault, `signoff sim` at tt) |
| small_hp_coupling (not run) | HP coupling capacitors drawn at a hundredth of their area | hp_p1db at ff_cold would catch it (15.20 dBm falls to -8.60 dBm, `signoff sim` of the model at ff_cold on a patched copy), but CI does not run it yet, because it reruns the model at four corners (pending list, fault_circuit_model) |
| open_hold_source | the source strap of each replica hold switch reaches the VSS bus on Metal2 without its via | LVS of pa_core (two open sg13_hv sources) |
