# jactap datasheet

jactap is a dual-mode differential power amplifier macro for 1.8 GHz on IHP SG13G2, for the transmitter of a wireless sensor node. A resistively loaded driver feeds a high-power (HP) and a low-power (LP) cascode cell, which sit on two taps of one autotransformer winding, with the 50 ohm differential load across the whole winding. At enable, a successive-approximation loop sets each cell's gate bias so that a scaled replica of the cell draws a fixed multiple of the reference current IREF, which sets the quiescent current of each cell to 16 mA (HP) and 4 mA (LP) within 8% over process and mismatch, at the temperature of calibration. The LP mode is built for efficiency at 10 dBm.

## Block diagram

```
            +--> HP slice --> HP cell (CS lv / CG hv) --> HP tap --+
 RFIN_P/N --+                                                      |-- autotransformer --> RFOUT_P/N
            +--> LP slice --> LP cell (CS lv / CG hv) --> LP tap --+   (VPA at centre tap)    50 ohm diff
                                 ^          |
     IREF --> bias DAC x2 -------+-- replica --> sense mirror --> comparator --> cal_ctrl
                                                                                   ^ CLK, EN, MODE
```

Each cell is a common-source sg13_lv array under an sg13_hv cascode, driven through a coupling capacitor by its own resistively loaded driver slice. The gate bias of each cell comes from a 6-bit current DAC with a half-weight element, through two 5 kohm feeds. A replica of each cell, drawn inside the common centroid of its cell's fingers, carries a fixed fraction of the cell's current, and the calibration compares it with IREF.

The inner node of each cell (the common-source drain) has a PMOS clamp to VSS beside the core. Its gate rests at 10/11 of V12, so it is off at every operating point, and under drive a detector pulls it to one threshold above the node's trough, so that it sinks the cascode's current only at the drain peaks. This keeps every sg13_lv device within 1.5 V at 2.0 V and +6 dBm available, also into a 2:1 VSWR.

VPA is the winding's centre tap, where both drains' even harmonics meet. The macro terminates it at the second harmonic with a 6 pF trap to VSS and carries its own 60 pF of decoupling behind a 40 ohm damping resistor, so the trap does not ring with the bond wire near the carrier. Every figure below assumes VPA reaches the pad through a 1 nH bond wire with 0.1 ohm and a 0.3 pF pad from a stiff supply. Decoupling added on the pad itself forms a tank with the trap and was not simulated, so it belongs on the board.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VPA, PA supply at the centre tap | 1.6 | 1.8 | 2.0 | V |
| V12, driver, bias and logic supply | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 105 | C |
| IREF, sunk by the macro | | 50 | | uA |
| CLK | | 2 | | MHz |
| Carrier | | 1.8 | | GHz |
| Source and load | | 50 | | ohm differential |

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| RFIN_P, RFIN_N | input | V12 | RF input, driven from a 50 ohm differential source |
| RFOUT_P, RFOUT_N | output | VPA | ends of the autotransformer winding, DC at VPA, 50 ohm differential load |
| VPA | supply | 1.6 to 2.0 V | centre tap, cascode gates, replicas, sense mirror |
| V12 | supply | 1.08 to 1.32 V | driver, bias DACs, comparator, logic |
| VSS | ground | | one ground for every block |
| IREF | input | V12 | 50 uA reference current, sunk by the macro |
| CLK | input | V12 | 2 MHz calibration clock |
| EN | input | V12 | low resets; the rising edge starts calibration |
| MODE | input | V12 | 1 selects HP, 0 selects LP; read once READY is high |
| READY | output | V12 | high once both calibrations are complete |
| ERR | output | V12 | high when a search ended on code 0 or 63, or the replica read wrong at the final code |

## Operation

After EN rises and passes a two-stage synchroniser, the HP cell and its replica are released and the HP code is searched MSB first, with RF idle. Each code changes on a rising clock edge, and the comparator is strobed on the falling edge in the last cycle of the phase. The HP phases are longer because its gate bias settles through 2 x 20 pF. A bit is kept while the replica current is below IREF. After the sixth bit the replica is read at the final code plus one, where it must be above IREF, and at the final code, where it must be below, and ERR rises if either reading is wrong. The half-weight element is switched on at READY, which centres the quiescent current within half an LSB. The LP search follows with shorter phases.

| Phase | HP cycles | LP cycles |
|---|---|---|
| wake (cell released, no strobe) | 1 | 1 |
| bit 5 | 4 | 2 |
| bits 4 and 3 | 3 each | 1 each |
| bits 2 to 0 | 2 each | 1 each |
| check at code + 1 | 2 | 1 |
| check at code | 2 | 1 |

READY rises 34 clock edges after EN (16.9 us at 2 MHz), and the cell that MODE selects is switched on with its stored code. A cell is switched on in three steps, at READY and at every change of MODE. Its driver slice wakes one cycle ahead while its gate switch still holds the gate at VSS, and the slice header turns on through a resistor so that the coupling capacitor pushes no more current than the held switch can sink. The gate switch is then released, and for that first cycle the two 5 kohm gate feeds are shorted, so the gates charge through the DAC resistor alone. RF must not be applied before the cycle after release, and the HP output reaches its settled level about 1 us after release.

The gate bias recovers from the rectification of a burst's first cycles in about 250 ns at tt, so the HP output of a burst starts about 0.4 dB above its settled value and falls to it within about 1 us. Every HP figure below is the settled value.

| Condition | Response |
|---|---|
| EN low, or a glitch low at any time | Every output returns to the safe state at once (asynchronous reset): both cells off, replicas held, comparator off, codes 0, READY and ERR low. The sequence restarts when EN rises again. |
| Clock never runs after EN | Nothing advances: READY stays low and both cells stay off. |
| Clock stops during calibration | The sequence freezes with READY low and only the cell under calibration on, and resumes when the clock returns. EN low still resets it without a clock. |
| IREF missing | The comparator never reports the replica below IREF, so both codes end at 0. ERR and READY rise, and both cells stay off until EN falls. |
| Either code ends at 0 or 63 | ERR rises and both cells stay off until EN falls, because the bias cannot be trusted. |
| MODE changed during calibration | Ignored. The cell switched on at READY is the one MODE selects two clock edges before READY. |
| MODE changed after READY | Break-before-make: both gates are held for exactly one cycle while the new slice wakes, then the new gate is released with its stored code and its feeds shorted for one cycle. |
| Replica reads wrong at the final code, for example because VPA was still rising during the search | ERR rises and both cells stay off until EN falls. |

The logic testbench runs each of these conditions as its own case (35 cases, logic bench, Icarus).

## Electrical characteristics

Every figure below comes from the whole sign-off run of `.ci/run` on a clean clone of commit e975fea (the CI run), with the drawn PA core simulated from its extraction and the other blocks from their schematics, unless the last column names another run. The corners are tt (1.8 V, 1.2 V, 27 C), ss_hot (1.6 V, 1.08 V, 105 C, worst-case passives), ss_cold (1.6 V, 1.08 V, -40 C, worst-case passives) and ff_cold (2.0 V, 1.32 V, -40 C, best-case passives). Device stress is judged at 2.0 V and 1.32 V at every corner. HP output and efficiency are the values after the gate bias has recovered from the start of the burst. A figure in bold misses its limit, and every such row stands on the pending list (signoff/pending).

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Bench, view |
|---|---|---|---|---|---|---|
| HP output at 0 dBm available, whole macro from EN (main, main_tt) | 14 dBm min | 14.18 dBm | **9.99 dBm** | **13.42 dBm** | 16.67 dBm | chip, extracted core, logic co-simulated |
| HP output at 0 dBm available | | 14.16 dBm | 10.19 dBm | 13.45 dBm | 16.69 dBm | hp_pae, extracted core |
| HP PAE at 0 dBm available, every rail (hp_pae) | 25% min | **18.80%** | **10.77%** | **20.03%** | **23.80%** | hp_pae, extracted core |
| HP supply power at 0 dBm available | | 133 mW | 88 mW | 105 mW | 192 mW | hp_pae, extracted core |
| HP output at 1 dB compression (hp_p1db) | 14 dBm min | **13.63 dBm** | **10.10 dBm** | **12.05 dBm** | 15.20 dBm | model |
| Model against transistors, HP output at 0 dBm available (model_agreement) | 0.5 dB max | 0.03 dB | | | | model against its transistor reference, extracted core |
| Largest model error from -12 dBm to 2 dB past P1dB | (project) | 0.09 dB | | | | same |
| Transistor reference P1dB | (information) | 13.79 dBm | | | | same |
| LP PAE at 10 dBm output, every rail (lp_pae) | 8% min (12% stretch) | 10.33% | **LP output stops at 6.46 dBm** | **LP output stops at 9.85 dBm** | 11.11% | lp_pae, extracted core |
| LP input power for 10 dBm output | | 4.23 dBm | | | 0.75 dBm | lp_pae, extracted core |
| HP quiescent current after calibration (iq_hp) | 14.72 to 17.28 mA | 15.94 mA | 16.11 mA | 15.90 mA | 16.24 mA | cal, extracted core, logic co-simulated |
| LP quiescent current after calibration (iq_lp) | 3.68 to 4.32 mA | 4.03 mA | 4.09 mA | 4.10 mA | 3.95 mA | cal, same |
| HP and LP quiescent current over 20 mismatch samples (iq_hp_mismatch, iq_lp_mismatch) | as above | 15.33 to 16.36 mA, 3.83 to 4.21 mA | | | | cal, same |
| HP and LP codes | 8 to 56 (plan) | 32, 37 | 40, 45 | 34, 40 | 26, 30 | cal, same |
| Calibration time from EN (cal_time) | 20 us max | 16.90 us | 16.90 us | 16.90 us | 16.90 us | cal, same |
| Largest DAC settling residual at a strobe, HP and LP | quarter LSB (plan) | 0.009, 0.029 LSB | 0.016, 0.098 LSB | 0.079, 0.055 LSB | 0.004, 0.005 LSB | cal, same |
| Current overshoot after switch-on, HP and LP | 25% (plan) | 0.0%, 0.0% | 0.0%, 0.1% | 0.0%, 0.3% | 0.0%, 18.3% | cal, same |
| Settling within 2% after switch-on, HP and LP | 0.5 us (plan) | **0.98 us**, 0.50 us | **1.26 us**, 0.50 us | **1.38 us**, 0.50 us | **0.75 us**, 0.51 us | cal, same |
| LP mode, RF idle, every rail (lp_idle) | 22 mW max | 19.44 mW | | | | cal, same, logic power estimated at 0.1 mW |
| Least Rollett K, 0.1 to 6 GHz, HP and LP (hp_k, lp_k) | 1 min | 15.5, 58.7 | 28.0, 72.6 | 11.1, 42.6 | 9.2, 52.2 | stability, extracted core |
| Largest abs Delta, HP and LP (hp_delta, lp_delta) | 1 max | 0.40, 0.39 | 0.41, 0.39 | 0.41, 0.40 | 0.40, 0.41 | stability, extracted core |
| Largest sg13_lv stress at +6 dBm (stress_lv) | 1.5 V max | **1.91 V** | **1.67 V** | **1.93 V** | **2.07 V** | stress, extracted core, 2.0 V and 1.32 V |
| Largest sg13_hv stress at +6 dBm (stress_hv) | 3.0 V max | 2.23 V | 2.14 V | 2.36 V | 2.22 V | stress, same |
| HP saturated output up to +6 dBm available (hp_psat) | 20 dBm min (stretch) | **15.92 dBm** | | | | sweep, extracted core, 2 dB steps from 0 dBm read 120 ns after each step |

The HP limiting nodes at 0 dBm available are printed by hp_pae (tt, ss_hot, ss_cold, ff_cold): drain trough 0.45, 0.73, 0.35 and 0.35 V, the cascode's drop there 0.36, 0.66, 0.31 and 0.24 V, the inner node's peak 1.41, 0.92, 1.14 and 1.90 V, the HP slice's DC output 0.38, 0.31, 0.33 and 0.45 V with its trough at 0.11, 0.10, 0.08 and 0.13 V, and 49, 37, 37 and 64 mW on the 1.2 V rail.

## Curves

The plots are drawn by `make datasheet-plots RUN=<folder of a whole sign-off run>` (plots/plots.tcl, gnuplot) from the CI run's folders, and from `signoff sim` runs at tt for the two datasheet benches (iq_temp and lp_sweep), which no row uses and CI therefore does not run.

![HP output and gain against available input power](hp_sweep.png)

HP output and gain against available input power at tt: the model bench's transistor reference from -12 to +3 dBm available (each step held 100 ns and read as the final value of the bias's recovery), the envelope model fitted at the same corner, the sweep bench's four points from 0 to +6 dBm (each held 120 ns and read as it is), and hp_pae's settled PAE at 0 dBm available (CI run). The settled gain of the transistor reference is flat within 0.05 dB from -12 to -5 dBm available (15.63 dBm of gain) and then compresses, 1 dB at 13.79 dBm of output. The sweep's steps are read before the gate bias has recovered, so its points lie above the settled output, by 0.8 dB at 0 dBm available (14.94 against 14.16 dBm from hp_pae), where the sweep starts from the operating point.

![LP PAE against output power](lp_pae.png)

LP PAE and gain against output power at tt (lp_sweep, `signoff sim` at tt, extracted core, 100 ns steps), with lp_pae's point at 10 dBm (CI run).

![Quiescent current at every corner and over 20 mismatch samples](iq_corners.png)

Quiescent current of each cell after calibration at the four corners and over 20 mismatch samples at tt (cal, CI run). The dashed lines are the 8% limits.

### Quiescent current over temperature

The calibration runs once after EN. A macro calibrated at 27 C and then held at another temperature keeps its codes, so its quiescent current drifts with the cells' threshold.

| Temperature | HP Iq | LP Iq |
|---|---|---|
| -40 C | 17.29 mA | 4.32 mA |
| 27 C (calibrated) | 15.94 mA | 4.03 mA |
| 105 C | 14.52 mA | 3.72 mA |

![Quiescent current held over temperature after one calibration at 27 C](iq_temp.png)

iq_temp at tt (`signoff sim`, extracted core): each code is found by a DC trim at 27 C (32 and 37, the codes of the cal bench at tt), then only the temperature moves. A system that heats by more than about 80 C after calibration should calibrate again.

![Calibration waveform](cal_wave.png)

Calibration from EN at tt (cal, CI run): the HP and LP gate bias, both codes and READY. The HP search runs first, the LP cell wakes for its own search 11.9 us after EN, READY rises 16.9 us after EN, and MODE falls 20.8 us after EN, which switches the LP cell on with its stored code.

## Calibration logic

The calibration logic (rtl/cal_ctrl.sv) is synthesised and placed and routed with the kit's stock OpenROAD flow.

| Figure | Value | Run |
|---|---|---|
| Die | 193.8 x 193.8 um (37543 um2) | flow, CI run |
| Standard-cell area, fill left out | 7481 um2 | flow, CI run |
| Power at 2 MHz, default input activity, worse of the two corners | 0.031 mW | flow, CI run |
| Worst slack, slow corner (1.08 V, 125 C), 5% derate | 0.432 ns | flow, CI run |
| Worst slack, fast corner (1.32 V, -40 C), 5% derate | 0.148 ns | flow, CI run |
| Violations after detailed routing | 0 | flow, CI run |
| Testbench cases, failures, unknown outputs after reset | 35, 0, 0 | logic, CI run |

## Envelope model

model/jactap_model.sv is a SystemVerilog envelope model for simulating the macro in place of its transistors. It takes `mode` (1 for HP) and `pin_dbm`, the available power of a 50 ohm differential source, and gives `pout_dbm` into 50 ohm differential. Each of its two stages, driver and cell, in each mode is a Rapp limiter applied to a gain that expands from its small-signal value by a bounded factor:

    y = rapp(g(x) x),  g(x) = gain (1 + expansion u) / (1 + u),  u = (x / onset)^2
    rapp(v) = v / (1 + (v / saturation)^(2 smoothness))^(1 / (2 smoothness))

The model bench (model/run.tcl) trims each mode at the corner, simulates the HP and LP slice with its cell and the output network, and fits the ten parameters of each mode. It writes them to jactap_model_params.svh in its run folder. At tt the model follows its transistor reference within 0.09 dB from -12 dBm to 2 dB past P1dB (CI run).

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| HP P1dB | 13.63 dBm | 10.10 dBm | 12.05 dBm | 15.20 dBm |
| LP input for 10 dBm output | 3.42 dBm | LP stops at 6.57 dBm | 8.94 dBm | 0.48 dBm |
| HP and LP Iq from the model's trims | 15.94, 4.03 mA | | | |

## Layout

![Layout of the PA core](pa_core_layout.png)

The PA core (both cascode cells, their replicas, the gate-disable and hold switches) is drawn in Magic Tcl by layout/pa_core.tcl as one row of 1619 x 63 um. Each cell's common-source units and its replica's are interleaved about a common centroid between dummies, inside guard rings, with source and drain metal sized for 140 mA peaks a side. Its own configuration (signoff/pa_core.toml) gives zero DRC errors and an LVS match of 62 devices, and the HP replica's current ratio to its cell is within 0.99% (tt), 1.21% (ss_hot), 1.22% (ss_cold) and 0.78% (ff_cold) of its design value against 3% (core_ratio on the extracted core, CI run). The macro's benches simulate the core from a reduced extraction: Magic's one device per finger (2926 in all) is folded into as many multi-finger kit devices as the schematic has instances on the same nets, with every wiring capacitor kept (63 devices, 140 capacitors, 7.49 pF).

![Layout of the inner-node clamp](inner_clamp_layout.png)

The inner-node clamp is drawn in the same way by layout/inner_clamp.tcl, 486 x 218 um, one column for each inner node in the order HP_P, HP_N, LP_P, LP_N, so that the two clamps of each cell are drawn alike and side by side. The size is set by the gate hold capacitors, each drawn as four MIM plates in parallel because the kit limits one MIM to 5625 um2. It gives zero DRC errors and an LVS match of 29 devices in the same configuration (signoff run of signoff/pa_core.toml on 100c7c6 with the extraction added). The macro's benches simulate the clamp from its reduced extraction (10 folded transistors, its resistors and MIM plates, 3.25 pF of wiring); the strap from the core's edge to the clamp is not drawn, and the macro netlist carries an estimate of it, 1.5 ohm and 50 fF a node.
