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

jactap is not signed off: the last line of its sign-off run is `SIGNOFF OPEN`, because five rows of the specification fail and stand on the pending list (signoff/pending). The table gives each binding row at its worst corner, from the whole sign-off run of `.ci/run` on a clean clone of commit e975fea, with the drawn PA core simulated from its extraction. The datasheet gives every corner.

| Row | Limit | tt | Worst corner | Met |
|---|---|---|---|---|
| main_tt, main (chip) | 14 dBm min | 14.18 dBm | 9.99 dBm ss_hot | tt and ff_cold |
| hp_p1db (model) | 14 dBm min | 13.63 dBm | 10.10 dBm ss_hot | ff_cold |
| hp_pae | 25% min | 18.80% | 10.77% ss_hot | none |
| lp_pae | 8% min | 10.33% | 10 dBm not reached at ss_hot and ss_cold | tt and ff_cold |
| iq_hp, iq_lp | 16 mA, 4 mA within 8% | 15.94, 4.03 mA | 16.24 mA ff_cold, 4.10 mA ss_cold | all |
| iq_hp_mismatch, iq_lp_mismatch (20 seeds, tt) | same | 15.33 to 16.36 mA, 3.83 to 4.21 mA | | all |
| cal_time | 20 us max | 16.90 us | 16.90 us | all |
| lp_idle (tt) | 22 mW max | 19.44 mW | | yes |
| hp_k, lp_k | 1 min | 15.5, 58.7 | 9.2 ff_cold, 42.6 ss_cold | all |
| hp_delta, lp_delta | 1 max | 0.40, 0.39 | 0.41 | all |
| stress_lv | 1.5 V max | 1.91 V | 2.07 V ff_cold | none |
| stress_hv | 3.0 V max | 2.23 V | 2.36 V ss_cold | all |
| model_agreement (tt) | 0.5 dB max | 0.03 dB | | yes |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | yes |
| flow_routed, flow_slack_slow, flow_slack_fast | 0, 0 ns, 0 ns | 0, 0.432 ns, 0.148 ns | | yes |
| hp_psat (stretch, tt) | 20 dBm min | 15.92 dBm | | no |
| lp_pae_stretch (stretch, tt) | 12% min | 10.33% | | no |

The PA core is drawn in Magic Tcl (layout/pa_core.tcl) and has its own configuration, signoff/pa_core.toml, with DRC, LVS, extraction, the replica-ratio row and a planted layout fault. Magic extracts one device per finger, 2926 in all, so `make reduced` folds the fingers of each parallel bank into as many multi-finger kit devices as the schematic has instances on the same nets, keeping every wiring capacitor (63 devices, 140 capacitors, 7.49 pF), because the kit draws mismatch once per instance. Both configurations simulate that reduced extraction as the core.

The inner-node clamp is drawn in the same way (layout/inner_clamp.tcl) and is the second cell of signoff/pa_core.toml. Magic writes its rhigh resistors without the nSD and EXTBlock layers, so `make layout` adds them to the GDS (layout/implants.tcl), and the clamp is checked from that GDS. The kit limits one MIM to 5625 um2, so each hold capacitor is drawn as four equal plates in parallel, which LVS compares by total area. `make reduced` folds the clamp's extraction in the same way (714 fingers into 10 devices, its 15 resistors and 16 MIM plates kept as drawn, 3.25 pF of wiring), and both configurations simulate it as the clamp. Magic extracts each resistor's body as a conductor that nothing else touches; the kit's resistor model already carries that capacitance, and a floating node leaves the operating point singular, so layout/reduce.tcl drops those 55 capacitors (83 fF) and says so. The route from the core's edge to the clamp is not drawn, and the macro netlist keeps an estimate of it, 1.5 ohm and 50 fF a node.

## Commands

Set-up on a fresh machine needs nothing beyond the tools below. Run the whole-circuit bench at typical (the macro from EN, both calibrations by the logic, then an HP burst):

    make main

Run the tests: the unit tests of the project's own measurement code, then sign-off on every configuration in `signoff/`, followed by the pending list:

    make test

`make blocks` runs the design testbenches of the leaf cells outside sign-off. `make crossings` runs hp_pae, cal and lp_pae at the six crossing corners of `crossings/crossings.toml`, outside CI (the chip bench was run there by `signoff sim crossings/crossings.toml chip --corner NAME`, one crossing a worktree), and writes `build/crossings/table.md` (the results are in doc/crossings.rst). `make plots` draws the layout PNG, and `make datasheet-plots RUN=build/signoff/jactap` draws the datasheet's curves from a whole sign-off run, taking the datasheet benches from their `signoff sim` folders.

## Tools

The project needs `signoff`, the sign-off command installed on this machine. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off; `SIGNOFF OPEN` means that everything that failed stands on the pending list, so jactap is not signed off yet. The build also needs ngspice with d_cosim and Icarus Verilog, xschem, Magic, KLayout, Yosys and OpenROAD with the stock OpenROAD flow (`$FLOW_HOME`), tclsh, and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs tclsh from Debian's packages where it is missing. The datasheet plots need gnuplot (Debian package gnuplot-nox), which CI does not use.

## Bench CPU time

Each figure is the time of one run of the bench in the CI run of e975fea (41 minutes on 8 cores against the 30 aimed at, pending list ci_time), read from its run folder, while the other runs of the sign-off went on; the macro benches include the time in which sign-off extracts and matches the drawn core.

| Bench | Time a run | What it runs |
|---|---|---|
| chip | 15.0 min tt, 12.6 to 18.6 min | the macro from EN with the logic, 19.95 us: the calibration on truncation-limited steps at trtol 7 (about 30 s), then a 0.35 us HP burst on steps of at most 20 ps at trtol 1 |
| cal | about 2.8 min, 24 runs | the macro from EN with the logic, RF idle, 25 us at trtol 7, then one dc sweep of each DAC's code for its settled levels |
| cal_vpa | about 7 min (`signoff sim`, before trtol 7) | cal with VPA ramping after EN (not run by CI, no row uses it) |
| hp_pae | 2.6 to 3.3 min | DC trim search, then 400 ns at 0 dBm available |
| lp_pae | 8.1 to 11.5 min | DC trim search, then three or four 400 ns passes of the input search |
| stability | 0.4 to 0.5 min | two trim searches, S-parameters at 300 points, two 40 ns common-mode steps |
| stress | 2.9 to 5.0 min | five states at 2.0 V, 0.3 us RF and 2 us idle each |
| stress_vswr | 10 min tt (`signoff sim`) | both trims, then 0.3 us at 2.0 V and +6 dBm available into each of four 2:1 VSWR loads in each mode, in one ngspice run |
| sweep | 4.0 min | trim search, then four 2 dB steps from 0 to +6 dBm available, 0.56 us |
| model | 9.1 min tt (5.1 to 7.4 min at the other corners) | trims, then the HP and LP slices with their cells and, at tt, the stepped transistor reference, side by side; the fit and the Icarus model |
| logic | under 1 s | Icarus testbench and reset test |
| flow | 3.3 min | the stock OpenROAD flow on the calibration logic |
| iq_temp | 1.4 min (`signoff sim`) | trims at 27 C, then the held currents at three temperatures (not run by CI) |
| lp_sweep | 10.8 min (`signoff sim`) | LP trim, then a stepped input ramp (not run by CI) |
| pa_core configuration | 3.3 min, beside jactap | DRC, LVS and extraction of the core and the clamp, the core ratio row at four corners, the layout fault |

## Planted faults

Each fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the project; the row named must then fail. None of them is a switch in the product.

| Fault | Slip | Row that catches it |
|---|---|---|
| inverted_compare | the logic keeps a bit on the opposite comparator decision | logic_bench |
| swapped_latch_inputs | replica mirror and IREF copy on the opposite latch sides | iq_hp (codes end on 0, ERR rises, cells stay off) |
| model_source_ohm | the model takes 50 ohm a side for the 50 ohm differential source, so it drives its blocks 3 dB too hard | model_agreement (0.94 dB with the fault, CI run of e975fea) |
| small_hp_coupling (not run) | HP coupling capacitors drawn at a hundredth of their area | none yet: it drops the model's P1dB at ff_cold from 15.20 to -8.60 dBm (`signoff sim` of the model at ff_cold on a patched copy), but sign-off counts a fault as caught only by an item that passes without it, and hp_p1db fails without it at tt and the slow corners (pending list, fault_circuit_model) |
| open_hold_source | the source strap of each replica hold switch reaches the VSS bus on Metal2 without its via | LVS of pa_core (two open sg13_hv sources) |
