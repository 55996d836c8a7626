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

jactap is not signed off: the last line of its sign-off run is `SIGNOFF OPEN`, because four rows of the specification fail and stand on the pending list (signoff/pending). The table gives each binding row at its worst corner, from the whole sign-off run of `.ci/run` on a clean clone of commit 5c70738, with the drawn PA core and the drawn inner-node clamp simulated from their extractions. The datasheet gives every corner.

| Row | Limit | tt | Worst corner | Met |
|---|---|---|---|---|
| main_tt, main (chip) | 14 dBm min | 14.59 dBm | 9.90 dBm ss_hot (13.95 dBm ss_cold) | tt and ff_cold |
| hp_p1db (model) | 14 dBm min | 15.37 dBm | 10.76 dBm ss_hot (12.93 dBm ss_cold) | tt and ff_cold |
| hp_pae | 25% min | 20.19% | 10.47% ss_hot | ff_cold (25.05%) |
| lp_pae | 8% min | 10.34% | 10 dBm not reached at ss_hot (6.41 dBm) and ss_cold (9.95 dBm) | tt and ff_cold |
| iq_hp, iq_lp | 16 mA, 4 mA within 8% | 15.93, 4.03 mA | 16.23 mA ff_cold, 4.09 mA ss_cold | all |
| iq_hp_mismatch, iq_lp_mismatch (20 seeds, tt) | same | 15.27 to 16.88 mA, 3.88 to 4.21 mA | | all |
| cal_time | 20 us max | 16.90 us | 16.90 us | all |
| lp_idle (tt) | 22 mW max | 19.45 mW | | yes |
| hp_k, lp_k | 1 min | 28.5, 114.4 | 13.5 ff_cold, 74.2 ss_cold | all |
| hp_delta, lp_delta | 1 max | 0.39, 0.39 | 0.40 | all |
| stress_lv | 1.5 V max | 1.35 V | 1.45 V ss_cold | all |
| stress_hv | 3.0 V max | 2.18 V | 2.22 V ff_cold | all |
| model_agreement (tt) | 0.5 dB max | 0.15 dB | | yes |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | yes |
| flow_routed, flow_slack_slow, flow_slack_fast | 0, 0 ns, 0 ns | 0, 0.430 ns, 0.149 ns | | yes |
| hp_psat (stretch, tt) | 20 dBm min | 17.02 dBm | | no |
| lp_pae_stretch (stretch, tt) | 12% min | 10.34% | | no |

The project adds rows of its own in signoff/jactap.toml, met in the same run: the winding's sections at Q of 10.00 (winding_q_low, winding_q_high, tap_z at tt), and calibration at tt with VPA stepped by 0.1 mV from 1.7794 to 1.7798 V across an HP code boundary, which ends without ERR at every step with 15.72 to 16.34 mA (HP) and 3.98 mA (LP) (cal_step_err, cal_step_iq_hp, cal_step_iq_lp).


## Commands

Set-up on a fresh machine needs nothing beyond the tools below. Run the whole-circuit bench at typical (the macro from EN, both calibrations by the logic, then an HP burst):

    make main

Run the tests: the unit tests of the project's own measurement code, then sign-off on every configuration in `signoff/`, followed by the pending list:

    make test

`make blocks` runs the design testbenches of the leaf cells outside sign-off. `make crossings` runs hp_pae, cal and lp_pae at the six crossing corners of `crossings/crossings.toml`, outside CI (the chip bench was run there by `signoff sim crossings/crossings.toml chip --corner NAME`, one crossing a worktree), and writes `build/crossings/table.md` (the results are in doc/crossings.rst). `make plots` draws the layout PNGs of the core and the clamp, and `make datasheet-plots RUN=build/signoff/jactap` draws the datasheet's curves from a whole sign-off run, taking the datasheet benches from their `signoff sim` folders.

## Tools

The project needs `signoff`, the sign-off command installed on this machine. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off; `SIGNOFF OPEN` means that everything that failed stands on the pending list, so jactap is not signed off yet. The build also needs ngspice with d_cosim and Icarus Verilog, xschem, Magic, KLayout, Yosys and OpenROAD with the stock OpenROAD flow (`$FLOW_HOME`), tclsh, and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs tclsh from Debian's packages where it is missing. The datasheet plots need gnuplot (Debian package gnuplot-nox), which CI does not use.

## Bench CPU time

Each figure is the time of one run of the bench in the CI run of 5c70738 (24.6 minutes on 8 cores, exit 0, against the 30 aimed at), read from its run folder, while the other runs of the sign-off went on; the macro benches include the time in which sign-off extracts and matches the drawn cells. The benches run in about half the time they took in the CI run of e975fea on the machine of that session, with no change to their step control. Benches that no row uses are not run by CI; their times are from `signoff sim` at tt.

| Bench | Time a run | What it runs |
|---|---|---|
| chip | 6.8 min tt, 4.8 to 9.2 min | the macro from EN with the logic, 19.95 us: the calibration on truncation-limited steps at trtol 7, then a 0.35 us HP burst on steps of at most 20 ps at trtol 1 |
| cal | 1.5 to 2.4 min, 29 runs (four corners, 20 mismatch samples and five VPA steps at tt) | the macro from EN with the logic, RF idle, 25 us at trtol 7, then dc sweeps of each DAC's code, with its half-weight element off and on, for its settled levels |
| cal_vpa | 4.3 min (`signoff sim` on the tree of f6d7654, with the extraction and match) | cal with VPA ramping after EN (not run by CI, no row uses it) |
| hp_pae | 1.6 to 2.0 min | DC trim search, then 400 ns at 0 dBm available |
| lp_pae | 6.9 min tt, 1.8 to 8.5 min | DC trim search, then 400 ns passes of the input search (one pass at ss_hot and ss_cold, where the LP output stays short of 10 dBm) |
| stability | 0.3 min | two trim searches, S-parameters at 300 points, two 40 ns common-mode steps |
| stress | 2.7 to 3.0 min | five states at 2.0 V, 0.3 us RF and 2 us idle each |
| stress_vswr | 12.9 min (`signoff sim` on 5c70738, with the extraction and match, beside nine other runs) | both trims, then 0.3 us at 2.0 V and +6 dBm available into each of four 2:1 VSWR loads in each mode, in one ngspice run (not run by CI) |
| ctap, tap_z | under 1 min each (`signoff sim`; tap_z at tt also in CI) | AC decks of the centre tap and of each tap pair, and each winding section's Q (ctap not run by CI, tap_z by CI at tt only) |
| sweep | 2.2 min | trim search, then four 2 dB steps from 0 to +6 dBm available, 0.56 us |
| model | 5.2 min tt (3.1 to 3.8 min at the other corners) | trims, then the HP and LP slices with their cells and clamps and, at tt, the stepped transistor reference, side by side; the fit and the Icarus model |
| logic | under 1 s | Icarus testbench and reset test |
| flow | 2.5 min | the stock OpenROAD flow on the calibration logic |
| iq_temp | 1.3 min (`signoff sim` on 5c70738, with the extraction and match) | trims at 27 C, then the held currents at three temperatures (not run by CI) |
| lp_sweep | 6.7 min (`signoff sim` on 5c70738, with the extraction and match) | LP trim, then a stepped input ramp (not run by CI) |
| pa_core configuration | 3.1 min, beside jactap | DRC, LVS and extraction of the core and the clamp, the core ratio row at four corners, the layout fault |

## Planted faults

Each fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the project; the row named must then fail. None of them is a switch in the product.

| Fault | Slip | Row that catches it |
|---|---|---|
| inverted_compare | the logic keeps a bit on the opposite comparator decision | logic_bench |
| swapped_latch_inputs | replica mirror and IREF copy on the opposite latch sides | iq_hp (codes end on 0, ERR rises, cells stay off) |
| model_source_ohm | the model takes 50 ohm a side for the 50 ohm differential source, so it drives its blocks 3 dB too hard | model_agreement (1.24 dB with the fault, CI run of 5c70738) |
| small_hp_coupling (not run) | HP coupling capacitors drawn at a hundredth of their area | none yet: it drops the model's P1dB at ff_cold from 15.20 to -8.60 dBm (`signoff sim` of the model at ff_cold on a patched copy), but sign-off counts a fault as caught only by an item that passes without it, and hp_p1db fails without it at ss_hot and ss_cold (pending list, fault_circuit_model) |
| open_hold_source | the source strap of each replica hold switch reaches the VSS bus on Metal2 without its via | LVS of pa_core (two open sg13_hv sources) |
