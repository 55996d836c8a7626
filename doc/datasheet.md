# jactap datasheet

jactap is a dual-mode differential power amplifier macro for 1.8 GHz on IHP SG13G2, for the transmitter of a wireless sensor node. A resistively loaded driver feeds a high-power (HP) and a low-power (LP) cascode cell, which sit on two taps of one autotransformer winding, with the 50 ohm differential load across the whole winding. At enable, a successive-approximation loop sets each cell's gate bias so that a scaled replica of the cell draws a fixed multiple of the reference current IREF, which sets the quiescent current of each cell to 16 mA (HP) and 4 mA (LP) within 8% over process and mismatch, at the temperature and supply voltages of calibration. The LP mode is built for efficiency at 10 dBm.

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

The inner node of each cell (the common-source drain) has a PMOS clamp to VSS beside the core. Its gate rests at 10/11 of V12, so it is off at every operating point, and under drive a detector pulls it to one threshold above the node's trough, so that it sinks the cascode's current only at the drain peaks. This keeps every sg13_lv device within 1.5 V at 2.0 V and +6 dBm available at every corner, and into a 2:1 VSWR at tt, the only corner where that was run.

The autotransformer lies outside the drawn core and is simulated as six lumped sections, 23, 1 and 1 turns a half at 3.20 pH per turn squared, with k of 0.75 between every pair. Each section's series resistor is 2 pi f L / Q of its own inductance at Q of 10 and 1.8 GHz (1.915 ohm on each 1.693 nH primary section), and tap_z prints each section's Q.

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
| EN | input | V12 | low resets; the rising edge starts calibration. Raise EN only once VPA and V12 are within their ranges; a search during a supply ramp can end with ERR. |
| MODE | input | V12 | 1 selects HP, 0 selects LP; read once READY is high |
| READY | output | V12 | high once both calibrations are complete |
| ERR | output | V12 | high when a search ended on code 0 or 63, or the replica read wrong one code above or below the final code |

## Operation

After EN rises and passes a two-stage synchroniser, the HP cell and its replica are released and the HP code is searched MSB first, with RF idle. Each code changes on a rising clock edge, and the comparator is strobed on the falling edge in the last cycle of the phase. The HP phases are longer because its gate bias settles through 2 x 20 pF. A bit is kept while the replica current is below IREF. After the sixth bit the half-weight element is switched on and the replica is read twice more, one code above the final code, where it must be above IREF, and one code below it, where it must be below. ERR rises if either reading is wrong. The threshold lies between the final code and the next, so each of these readings is at least half an LSB from it, and neither a settling residual nor comparator noise at the code boundary on which bit 0 was decided can raise ERR. A threshold that has moved by more than 1.5 LSB since the search always raises it, and a calibration that ends without ERR leaves the quiescent current within one LSB of its threshold at the time of the checks. The half-weight element stays on from READY, which centres the quiescent current within half an LSB of the threshold that the search found. The LP search follows with shorter phases.

| Phase | HP cycles | LP cycles |
|---|---|---|
| wake (cell released, no strobe) | 1 | 1 |
| bit 5 | 4 | 2 |
| bits 4 and 3 | 3 each | 1 each |
| bits 2 to 0 | 2 each | 1 each |
| check at code + 1.5 (code + 1, half-weight element on) | 2 | 1 |
| check at code - 0.5 (code - 1, half-weight element on) | 2 | 1 |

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
| Replica reads wrong one code above or below the final code, for example because VPA was still rising during the search | ERR rises and both cells stay off until EN falls. |
| Threshold on a code boundary at a steady supply | The search ends on either code of the boundary and ERR stays low (cal_step rows at tt, VPA stepped by 0.1 mV across the HP boundary near 1.7796 V, CI run of 5c70738, extracted core and clamp, logic co-simulated). |

The logic testbench runs each of these conditions as its own case (39 cases, logic bench, Icarus).

## Electrical characteristics

Every figure below comes from the whole sign-off run of `.ci/run` on a clean clone of commit 5c70738 (the CI run), with the drawn PA core and the drawn inner-node clamp simulated from their extractions and the other blocks from their schematics, unless the last column names another run. The corners are tt (1.8 V, 1.2 V, 27 C), ss_hot (1.6 V, 1.08 V, 105 C, worst-case passives), ss_cold (1.6 V, 1.08 V, -40 C, worst-case passives) and ff_cold (2.0 V, 1.32 V, -40 C, best-case passives). Device stress is judged at 2.0 V and 1.32 V at every corner. HP output and efficiency are the values after the gate bias has recovered from the start of the burst. A figure in bold misses its limit, and every such row stands on the pending list (signoff/pending).

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Bench, view |
|---|---|---|---|---|---|---|
| HP output at 0 dBm available, whole macro from EN (main, main_tt) | 14 dBm min | 14.59 dBm | **9.90 dBm** | **13.95 dBm** | 17.68 dBm | chip, extracted core and clamp, logic co-simulated |
| HP output at 0 dBm available | | 14.75 dBm | 10.23 dBm | 14.08 dBm | 17.77 dBm | hp_pae, extracted core and clamp |
| HP PAE at 0 dBm available, every rail (hp_pae) | 25% min | **20.19%** | **10.47%** | **21.90%** | 25.05% | hp_pae, same |
| HP supply power at 0 dBm available | | 143 mW | 91 mW | 112 mW | 235 mW | hp_pae, same |
| HP output's second and third harmonics at 0 dBm available | (information) | -38.9, -35.6 dBc | -39.1, -33.5 dBc | -40.0, -31.0 dBc | -43.4, -29.0 dBc | hp_pae, same, read over 180 cycles on 20 ps steps, to about 1 dB |
| HP output at 1 dB compression (hp_p1db) | 14 dBm min | 15.37 dBm | **10.76 dBm** | **12.93 dBm** | 18.02 dBm | model, extracted core and clamp |
| Model against transistors, HP output at 0 dBm available (model_agreement) | 0.5 dB max | 0.15 dB | | | | model against its transistor reference, extracted core and clamp |
| Largest model error from -12 dBm to 2 dB past P1dB | (project) | 0.15 dB | | | | same |
| Transistor reference P1dB | (information) | 15.41 dBm | | | | same |
| LP PAE at 10 dBm output, every rail (lp_pae) | 8% min (12% stretch) | 10.34% | **LP output stops at 6.41 dBm** | **LP output stops at 9.95 dBm** | 11.17% | lp_pae, extracted core and clamp |
| LP input power for 10 dBm output | | 4.20 dBm | | | 0.75 dBm | lp_pae, same |
| HP quiescent current after calibration (iq_hp) | 14.72 to 17.28 mA | 15.93 mA | 16.09 mA | 15.88 mA | 16.23 mA | cal, extracted core and clamp, logic co-simulated |
| LP quiescent current after calibration (iq_lp) | 3.68 to 4.32 mA | 4.03 mA | 4.09 mA | 4.09 mA | 3.95 mA | cal, same |
| HP and LP quiescent current over 20 mismatch samples (iq_hp_mismatch, iq_lp_mismatch) | as above | 15.27 to 16.88 mA, 3.88 to 4.21 mA | | | | cal, same |
| HP and LP codes | 8 to 56 (plan) | 32, 37 | 40, 45 | 34, 40 | 26, 30 | cal, same |
| Calibration time from EN (cal_time) | 20 us max | 16.90 us | 16.90 us | 16.90 us | 16.90 us | cal, same |
| ERR and Iq with VPA stepped by 0.1 mV from 1.7794 to 1.7798 V across an HP code boundary (cal_step_err, cal_step_iq_hp, cal_step_iq_lp, project rows) | ERR low, Iq as above | ERR low at every step, 15.72 to 16.34 mA (HP code 33, then 32), 3.98 mA | | | | cal, same |
| Largest DAC settling residual at a strobe, HP and LP | quarter LSB (plan) | 0.009, 0.029 LSB | 0.017, 0.098 LSB | 0.080, 0.055 LSB | 0.004, 0.005 LSB | cal, same |
| Current overshoot after switch-on, HP and LP | 25% (plan) | 0.0%, 0.0% | 0.0%, 0.0% | 0.0%, 0.2% | 0.0%, 0.0% | cal, same |
| Settling within 2% after switch-on, HP and LP | 0.5 us (plan) | **0.98 us**, 0.50 us | **1.26 us**, 0.22 us | **1.37 us**, 0.50 us | **0.75 us**, **0.506 us** | cal, same |
| Off cell's current at the end of the other cell's search, HP and LP cell | (information) | 16.1, 15.5 uA | 13.6, 12.6 uA | 8.2, 8.1 uA | 22.3, 20.9 uA | cal, same; nearly all of it the inner-node bleeds |
| Largest inner-node clamp current at the end of a search | (information) | 0.27 uA | 0.20 uA | 0.22 uA | 1.30 uA | cal, same |
| LP mode, RF idle, every rail (lp_idle) | 22 mW max | 19.45 mW | | | | cal, same, logic power estimated at 0.1 mW |
| EN low, clock running and IREF applied, every rail | (information) | 0.42 mW | 0.35 mW | 0.32 mW | 0.52 mW | cal, same, before EN rises; the logic's own power is not counted |
| Least Rollett K, 0.1 to 6 GHz, HP and LP (hp_k, lp_k) | 1 min | 28.5, 114.4 | 59.8, 152.5 | 18.1, 74.2 | 13.5, 92.9 | stability, extracted core and clamp |
| Largest abs Delta, HP and LP (hp_delta, lp_delta) | 1 max | 0.39, 0.39 | 0.40, 0.38 | 0.39, 0.40 | 0.39, 0.40 | stability, same |
| Common-mode step at the output, swing at 25 to 35 ns over 3 to 13 ns, HP and LP | decays (plan) | 0.009, 0.011 | 0.003, 0.004 | 0.004, 0.007 | 0.025, 0.035 | stability, same |
| Largest sg13_lv stress at +6 dBm (stress_lv) | 1.5 V max | 1.35 V | 1.34 V | 1.45 V | 1.45 V | stress, extracted core and clamp, 2.0 V and 1.32 V |
| Largest inner-node voltage at +6 dBm | (information) | 1.35 V | 1.32 V | 1.45 V | 1.45 V | stress, same |
| Largest clamp current with RF idle, either mode | (information) | 0.80 uA | 1.72 uA | 0.00 uA | 0.70 uA | stress, same |
| Largest sg13_hv stress at +6 dBm (stress_hv) | 3.0 V max | 2.18 V | 2.18 V | 2.20 V | 2.22 V | stress, same |
| Largest stress into a 2:1 VSWR at +6 dBm, sg13_lv, off common-source device, sg13_hv | (information) | 1.42, 1.37, 2.53 V | | | | stress_vswr, `signoff sim` at tt on 5c70738, extracted core and clamp, 2.0 V and 1.32 V, 100, 25, 40+j30 and 40-j30 ohm; worst lv: HP common-source device, HP mode into 40+j30 ohm; worst hv: HP cascode, HP mode into 100 ohm |
| Centre tap at 3.6 GHz, HP and LP mode | (information) | 5.7, 5.6 ohm | 5.1, 5.0 ohm | 5.1, 5.0 ohm | 6.1, 6.2 ohm | ctap, `signoff sim` at each corner on 5c70738, extracted core and clamp |
| Centre tap, largest value from 0.1 to 6 GHz | (information) | 37.5 ohm | 48.9 ohm | 34.3 ohm | 27.9 ohm | ctap, same |
| HP and LP drains in common mode at 3.6 GHz | (information) | 6.2, 6.7 ohm | 6.4, 7.2 ohm | 7.4, 8.0 ohm | 7.5, 7.7 ohm | ctap, same |
| HP drains, differential, at 1.8 GHz (resonance) | (information) | 44.1+j3.4 ohm (1.93 GHz) | 43.5+j4.0 ohm (1.95 GHz) | 44.3+j3.2 ohm (1.92 GHz) | 44.8+j2.9 ohm (1.90 GHz) | tap_z, CI run at tt and `signoff sim` at the other corners on 5c70738, extracted core and clamp |
| LP drains, differential, at 1.8 GHz (resonance) | (information) | 45.9+j8.2 ohm (2.14 GHz) | 45.8+j8.2 ohm (2.14 GHz) | 45.9+j8.1 ohm (2.14 GHz) | 46.1+j8.3 ohm (2.14 GHz) | tap_z, same |
| Q of each winding section at 1.8 GHz (winding_q_low, winding_q_high, project rows) | 10 | 10.00 | 10.00 | 10.00 | 10.00 | tap_z, same |
| HP saturated output up to +6 dBm available (hp_psat) | 20 dBm min (stretch) | **17.02 dBm** | | | | sweep, extracted core and clamp, 2 dB steps from 0 dBm read 120 ns after each step |

The HP limiting nodes at 0 dBm available are printed by hp_pae (tt, ss_hot, ss_cold, ff_cold). At the drain trough: 0.72, 0.95, 0.62 and 0.60 V, with 0.59, 0.85, 0.56 and 0.43 V across the cascode there. At the cell's current peak, 91.0, 54.4, 81.8 and 129.7 mA a side: 0.56, 0.81, 0.58 and 0.38 V across the cascode and 0.27, 0.19, 0.18 and 0.28 V on the common-source device. The inner node's peak is 1.18, 0.85, 0.96 and 1.37 V, the drain's fundamental 0.90, 0.55, 0.83 and 1.22 V a side and its common-mode second harmonic 0.10, 0.06, 0.11 and 0.09 V. The HP slice's DC output is 0.38, 0.31, 0.33 and 0.46 V with its trough at 0.11, 0.10, 0.08 and 0.13 V, and the 1.2 V rail carries 49, 37, 37 and 64 mW. At ss_hot the cascode, with its gate at VPA (1.6 V), is saturated at the current peak while the common-source device is in triode, so the HP cell carries no more current there.

## Curves

The plots are drawn by `make datasheet-plots RUN=<folder of a whole sign-off run>` (plots/plots.tcl, gnuplot) from the CI run's folders, and from `signoff sim` runs at tt for the two datasheet benches (iq_temp and lp_sweep), which no row uses and CI therefore does not run.

![HP output and gain against available input power](hp_sweep.png)

HP output and gain against available input power at tt: the model bench's transistor reference from -12 to +4 dBm available (each step held 100 ns and read as the final value of the bias's recovery), the envelope model fitted at the same corner, the sweep bench's four points from 0 to +6 dBm (each held 120 ns and read as it is), and hp_pae's settled PAE at 0 dBm available (CI run). The settled gain of the transistor reference rises from 15.11 dB at -12 dBm available to 15.31 dB at -3 dBm and then compresses, 1 dB at 15.41 dBm of output. The sweep's steps are read before the gate bias has recovered, so its points lie above the settled output, by 0.85 dB at 0 dBm available (15.60 against 14.75 dBm from hp_pae), where the sweep starts from the operating point.

![LP PAE against output power](lp_pae.png)

LP PAE and gain against output power at tt (lp_sweep, `signoff sim` at tt on 5c70738, extracted core and clamp, 100 ns steps), with lp_pae's point at 10 dBm (CI run).

![Quiescent current at every corner and over 20 mismatch samples](iq_corners.png)

Quiescent current of each cell after calibration at the four corners and over 20 mismatch samples at tt (cal, CI run). The dashed lines are the 8% limits.

### Quiescent current over temperature

The calibration runs once after EN. A macro calibrated at 27 C and then held at another temperature keeps its codes, so its quiescent current drifts with the cells' threshold.

| Temperature | HP Iq | LP Iq |
|---|---|---|
| -40 C | 17.28 mA | 4.32 mA |
| 27 C (calibrated) | 15.93 mA | 4.03 mA |
| 105 C | 14.51 mA | 3.73 mA |

![Quiescent current held over temperature after one calibration at 27 C](iq_temp.png)

iq_temp at tt (`signoff sim` on 5c70738, extracted core and clamp): each code is found by a DC trim at 27 C (32 and 37, the codes of the cal bench at tt), then only the temperature moves. The codes are held after READY, so the current also moves when VPA or V12 moves after calibration. A system that heats by more than about 80 C after calibration, or whose VPA or V12 changes after calibration (a battery-fed VPA that sags, for example), should calibrate again.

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
| Testbench cases, failures, unknown outputs after reset | 39, 0, 0 | logic, CI run |

## Envelope model

model/jactap_model.sv is a SystemVerilog envelope model for simulating the macro in place of its transistors. It takes `mode` (1 for HP) and `pin_dbm`, the available power of a 50 ohm differential source, and gives `pout_dbm` into 50 ohm differential. Each of its two stages, driver and cell, in each mode is a Rapp limiter applied to a gain that expands from its small-signal value by a bounded factor:

    y = rapp(g(x) x),  g(x) = gain (1 + expansion u) / (1 + u),  u = (x / onset)^2
    rapp(v) = v / (1 + (v / saturation)^(2 smoothness))^(1 / (2 smoothness))

The model bench (model/run.tcl) trims each mode at the corner, simulates the HP and LP slice with its cell and the output network, and fits the ten parameters of each mode. It writes them to jactap_model_params.svh in its run folder. At tt the model follows its transistor reference within 0.15 dB from -12 dBm to 2 dB past P1dB, which the reference ramp reaches at +4 dBm available (CI run).

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| HP P1dB | 15.37 dBm | 10.76 dBm | 12.93 dBm | 18.02 dBm |
| HP output at 0 dBm available | 14.73 dBm | 10.31 dBm | 14.18 dBm | 17.71 dBm |
| LP input for 10 dBm output | 3.43 dBm | LP stops at 6.49 dBm | 7.92 dBm | 0.48 dBm |
| HP and LP Iq from the model's trims | 15.93, 4.03 mA | 16.10, 3.94 mA | 15.88, 3.92 mA | 16.23, 3.95 mA |
| Largest fit error of the blocks | 0.05 dB | 0.06 dB | 0.08 dB | 0.08 dB |

The model's blocks are simulated with the inner-node clamp in place, as the macro has it. At ss_hot and ss_cold the HP chain is already 1 dB into compression below 0 dBm available, so its output there lies above its P1dB.

## Layout

![Layout of the PA core](pa_core_layout.png)

The PA core (both cascode cells, their replicas, the gate-disable and hold switches) is drawn in Magic Tcl by layout/pa_core.tcl as one row of 1619 x 63 um. Each cell's common-source units and its replica's are interleaved about a common centroid between dummies, inside guard rings, with source and drain metal sized for 140 mA peaks a side. Its own configuration (signoff/pa_core.toml) gives zero DRC errors and an LVS match of 62 devices, and the HP replica's current ratio to its cell is within 0.99% (tt), 1.21% (ss_hot), 1.22% (ss_cold) and 0.78% (ff_cold) of its design value against 3% (core_ratio on the extracted core, CI run). The macro's benches simulate the core from a reduced extraction: Magic's one device per finger (2926 in all) is folded into as many multi-finger kit devices as the schematic has instances on the same nets, with every wiring capacitor kept (63 devices, 140 capacitors, 7.49 pF).

![Layout of the inner-node clamp](inner_clamp_layout.png)

The inner-node clamp is drawn in the same way by layout/inner_clamp.tcl, 486 x 218 um, one column for each inner node in the order HP_P, HP_N, LP_P, LP_N, so that the two clamps of each cell are drawn alike and side by side. The size is set by the gate hold capacitors, each drawn as four MIM plates in parallel because the kit limits one MIM to 5625 um2. It gives zero DRC errors and an LVS match of 29 devices in the same configuration (CI run). The macro's benches simulate the clamp from its reduced extraction (10 folded transistors, its resistors and MIM plates, 3.25 pF of wiring); the strap from the core's edge to the clamp is not drawn, and the macro netlist carries an estimate of it, 1.5 ohm and 50 fF a node.
