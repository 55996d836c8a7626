Design review
=============

The plan was reviewed before design work began, a second time after its first fixes, and once more after those. Each finding below was fixed in the plan before the circuit was built, except where the fix column says otherwise. The last column names the run that covers the finding now, and says plainly where that run has not been made yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The DAC pedestal diode at the cell's own density and a lower drain voltage put the needed code below zero, and Iq came out 13 to 35% high.
     - serious
     - Pedestal diode at about one tenth of the cells' density, in the cells' 5 um fingers, so the target lies near code 32.
     - cal prints code_hp and code_lp at every corner
   * - R2
     - A high-voltage cascode at the comparator input could not rise far enough at 1.08 V and -40 C, so every strobe read low.
     - serious
     - No cascode at the latch input. A diode-connected sg13_lv mirror feeds the latch, and the sg13_hv PMOS output cascode is biased from VPA.
     - cal at ss_cold and ss_hot
   * - R3
     - The off LP gate shared the driver node and saw 1.71 V gate to drain at full drive.
     - serious
     - One driver slice per cell. The off slice is biased off, and its outputs rest at VSS behind an open header (see the design notes).
     - stress at 2.0 V and 1.32 V, +6 dBm, every corner
   * - R4
     - A held replica pulled the shared cascode gate net low and starved the other replica.
     - serious
     - Each replica cascode gate has its own 100 kohm feed from VPA and its own hold switch.
     - cal codes in range; chip output after READY
   * - R5
     - With cascode gates at 0.9 VPA the HP current clipped near 78 mA at ss_hot.
     - serious
     - Cascode gates at VPA. The cascodes were not widened to 2200 um in the end, because a wider cascode lost more to its gate capacitance than it gained (see the design notes); they are 1100 um (HP) and 500 um (LP).
     - hp_pae and sweep at ss_hot; stress
   * - R6
     - The driver could not give the HP gate its planned swing at 1.08 V.
     - serious
     - HP slice sized up until the HP gate gets about 0.3 V at tt; LP slice in class AB. The HP output at ss_hot is still short (see the pending list).
     - hp_pae at ss_hot; lp_idle at tt
   * - R7
     - A truncating search errs by up to one LSB on one side.
     - serious
     - The search keeps a bit while the replica current is below IREF, then switches on a half-weight DAC element (see S1).
     - cal at ss_cold; the 20-seed mismatch run
   * - R8
     - CI needed about 295 core-minutes against 240.
     - serious
     - 5 kohm gate-bias resistors, the sweep as one ramp, long-channel mirrors and DAC weights as single scaled devices.
     - CPU table in the README
   * - R9
     - The first HP strobe came before the DAC node had settled.
     - minor
     - Two settling cycles after each cell is released.
     - cal done_us; the logic testbench checks the settling cycles
   * - R10
     - The S-parameter bench sees only the differential mode.
     - minor
     - A common-mode current step in each mode, with its decay printed.
     - stability prints hp_cm_decay and lp_cm_decay
   * - R11
     - The series loss resistors carry the DC drain current and cost HP headroom.
     - minor
     - Kept as the conservative model.
     - hp_pae, sweep
   * - R12
     - Replica mismatch came to 4.1% at 3 sigma against 3.9% budgeted.
     - minor
     - Replicas from eight or more instances at the cells' finger width.
     - the 20-seed mismatch run

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A threshold of IREF less half an LSB leaves the search 0.5 to 1.5 LSB low, up to -10.9% for LP at tt with the random terms.
     - serious
     - One rule for the logic and the comparator: a bit is kept while the replica current is below IREF. After the sixth bit the logic switches on the half-weight element, which centres the current within half an LSB.
     - the sense testbench trips at 1.995 mA at tt (-0.27%); cal prints the Iq error at every corner; the 20-seed run
   * - S2
     - With a cell off and RF idle at 2.0 V, the cascode charges the inner node to within 0.1 V of the sg13_lv rating.
     - serious
     - An always-connected rhigh bleed of 130 kohm on each inner node, scaled in the replicas.
     - stress runs RF-idle states in each mode and with everything off, 2 us each; the off inner nodes settle at 1.26 to 1.28 V at tt
   * - S3
     - P1dB read from small-signal gain reports saturated power, because the HP gain expands first.
     - serious
     - P1dB is the first output beyond the gain peak that is 1 dB below it, from one Tcl procedure shared by the sweep and the model; a ramp with no such point fails.
     - tests of the procedure (an expanding ramp, a peak between points, a ramp with no compression, garbled input); sweep and model print P1dB

Review of the changes
---------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - P1dB read off a 2 dB grid decides the 14 dBm row by grid luck.
     - serious
     - 1 dB steps held 150 ns, a parabola through the highest gain and its neighbours, the crossing interpolated linearly.
     - procedure tests with a crossing in mid-step and a peak between points
   * - T2
     - One fixed comparator offset cannot be half an LSB in both modes at every corner.
     - minor
     - The half-weight element (S1).
     - cal codes and Iq error at every corner
   * - T3
     - The off HP cell's bleeds and the DAC step at the major carry were missing from the error budget.
     - minor
     - Both budgeted.
     - the 20-seed run
   * - T4
     - A bleed gated by EN or made from an IREF mirror vanishes with EN low or IREF missing.
     - minor
     - The bleed is a resistor, always connected.
     - stress, everything-off state
   * - T5
     - A sweep that stops at the -1 dB point reads Psat low.
     - minor
     - The ramp runs on to +10 dBm.
     - sweep
   * - T6
     - Rectification moves the gate bias at each step.
     - minor
     - Each step held 150 ns, with two measurement windows compared.
     - sweep prints window_spread_db

Found sound
-----------

The reviews found these parts sound, and the runs so far agree where they were made: calibration completes in 15.4 us (cal at tt), the LP idle power is under 22 mW (19.3 mW, cal at tt), MODE is read only after READY with break-before-make (logic testbench), and a missing IREF pins the codes and raises ERR (logic testbench).

Review of the first whole circuit
---------------------------------

The first whole circuit at typical was read as netlists and waveforms, and the HP chain and the calibration bench were simulated around the suspect nodes. Each finding below was confirmed by reading the named lines or by that run. Where a fix is still open, the last column says so and the pending list carries the row.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U1
     - The model's trim and transistor reference read the P half across the winding inductor, which drops nothing at DC, so the model trimmed to code 53 and about 32 mA.
     - serious
     - One probe, benches/lib/iq_probe.spice, reads both halves across the primary series resistors and is included by every deck that trims or measures Iq.
     - model at tt trims to code 32 and 15.94 mA, the same code as hp_pae at tt (extracted core)
   * - U2
     - Each decision came 0.5 us after its trial code while VB_HP needs about 1 us to settle within a quarter LSB.
     - serious
     - The comparator is strobed on the falling clock edge in the last cycle of each phase, and the HP bits get four, three, three and then two cycles. READY comes at 16.9 us.
     - cal prints settle_hp_lsb and settle_lp_lsb: 0.009 and 0.029 LSB at tt (extracted core), against levels from an operating point of the macro at every code
   * - U3
     - With the cascode gate at VPA the on common-source device sees up to 2.18 V at 2.0 V and +6 dBm.
     - serious
     - Open. The gate node is now decoupled by 40 pF (1.1 ohm at 3.6 GHz). Lowering the gate enough for the rating cost 3 to 5 dB of HP output at tt in three attempts (design notes), so stress_lv stays pending.
     - stress at every corner; hp_pae prints inner_peak_v
   * - U4
     - The HP knee is the cascode's drop at the current peak.
     - serious
     - Open. A wider cascode with the lowered gate and a retuned winding gave less output, because the inner node's own capacitance swings about 1 V each cycle (design notes).
     - hp_pae prints drain_trough_v and cascode_drop_v (0.45 V and 0.36 V at tt, extracted core, retuned winding)
   * - U5
     - The HP slice rests at 0.305 V near triode and draws 49 mW.
     - serious
     - Open. A class-AB slice at 21 mW lost 1.9 dB of HP output, because its output average falls under drive and the gate follows it through the coupling capacitor (design notes).
     - hp_pae prints slice_dc_v, slice_trough_v and rail12_mw
   * - U6
     - No schematic carried a wire load.
     - serious
     - Series R and L on the four tap lines and the centre-tap strap, capacitance on the gates, slice outputs and bias lines. The winding was retuned for the tap lines. The drawn core carries its extracted capacitance instead.
     - every row, rerun with the loads
   * - U7
     - The benches drove 50 ohm a side.
     - minor
     - Every rf bench takes its input from benches/lib/rf_source.spice, 25 ohm a side.
     - hp_pae and chip at tt
   * - U8
     - The chip bench took 27 minutes a corner on 0.1 ns steps.
     - serious
     - The calibration runs on steps set by the truncation error alone, and a stop at 19.59 us and a resume put a 20 ps limit on the 0.3 us burst (design notes, Chip bench time). The HP output at tt read 14.54 dBm against 14.49 dBm from a 0.4 us burst (schematic); the bench now takes the settled output from three windows of the bias's recovery (design notes). The burst's short steps came from the co-simulation, which holds trtol at 1 in any circuit with A devices; the calibration now runs at trtol 7 (about 30 s), and the burst keeps 1, because at 7 or 20 its settled output moved by 0.3 to 0.4 dB (design notes, Step control in the co-simulated benches). Open: the bench took 12.6 to 18.6 min a corner in the CI run of e975fea against the 8 minutes aimed at, and the whole CI run took 41 minutes (88 for c3ee34d) against 30 (design notes, Sign-off run time).
     - chip CPU time in the README; pending list
   * - U9
     - The fault meant to move the model named a chip-bench row.
     - minor
     - The planted fault model_source_ohm gives the model 50 ohm a side for its source, so it drives the blocks 3 dB too hard, and names model_agreement, which the model meets at tt. A fault in the circuit reaches the model's blocks and its transistor reference alike, so it cannot move model_agreement, and the earlier coupling-capacitor fault is kept in tests/faults but not run. It drops the model's P1dB at ff_cold from 15.20 to -8.60 dBm (signoff sim on a patched copy), but sign-off counts a fault as caught only by an item that passes without it, and hp_p1db fails without it at tt and the slow corners, so no model row can catch it until hp_p1db is met. Open: the fault that moves a model figure in CI is in the model's code, not in a circuit (pending list, fault_circuit_model).
     - signoff run, the fault's row
   * - U10
     - Each cell's switch-on kicked its gate through the coupling capacitor, 300 mA for 80 ns.
     - serious
     - The slice wakes one cycle before its gate is released, its header turns on through a resistor and off at once, and a switch across each 5 kohm feed is closed for the first cycle after release. No overshoot remains; the HP current settles in 0.98 us at tt against 0.5 us, which is open (extracted core).
     - cal prints overshoot and switch-on settling for each cell at every corner
   * - U11
     - A PA supply rising after EN was calibrated silently wrong.
     - serious
     - Two check strobes end each search with the half-weight element on: the replica must read above IREF one code up and below it one code down, or ERR rises and both cells stay off. Neither reading falls on the code boundary that bit 0 decided.
     - cal_vpa at tt prints err_flag and Iq; the cal_step rows step VPA by 0.1 mV across an HP code boundary at tt

Review of the corners and the drawn core
----------------------------------------

The schematic at every corner and the drawn core were read as netlists and waveforms, with the HP chain simulated at tt and ss_hot around the drains, inner nodes, cascode gate and centre tap, the winding's common-mode impedance run in AC, and the cells at ss_hot taken apart by variants that each change one thing. A later reading of the changed plan added V12 and V13. Findings V5, V6, V7, V10 and V11 belong to the efficiency and mode-change work that follows, and their runs have not been made yet; V14 and V15 are now measured and stated, and V16 is measured but not fixed.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The HP drains carried 0.61 V of common-mode second harmonic beside 0.80 V of fundamental at tt, because the centre tap saw about 9 ohm at 3.6 GHz.
     - serious
     - A 6 pF trap from VPA to VSS inside the macro (xschem/vpa_network.sch), designed with the decoupling and the package line as one network (V13). hp_pae at tt reads 0.88 V of drain fundamental and 0.12 V of even-mode second harmonic, and 14.60 dBm against 14.16 dBm (extracted core).
     - hp_pae prints drain_h1_v and drain_even_h2_v at every corner; ctap prints the drains' and the tap's impedance at 3.6 GHz and the largest from 0.1 to 6 GHz at every corner
   * - V2
     - VPA had no decoupling in the macro, and every bench fed it from an ideal source through 0.1 nH.
     - serious
     - One package line, benches/lib/package.spice (1 nH bond wire, 0.1 ohm, 0.3 pF pad), included by every RF bench, the calibration benches and the chip bench, and the macro's own damped decoupling on VPA. The line alone cost 0.37 dB at tt (13.79 against 14.16 dBm, hp_pae, extracted core), and the network more than recovers it (design notes, Centre tap and package line).
     - hp_pae, lp_pae, stability and chip with the line
   * - V3
     - At ss_hot the HP output is set by the sg13_hv cascode and the heat, not by the driver.
     - serious
     - Open. Four recorded attempts on the tap tuning, the cascode and common-source widths and the HP load left the current peak at 52 to 56 mA a side and the output at 9.5 to 10.0 dBm (hp_pae at ss_hot, schematic core), so the cell keeps its sizes (design notes, Cells at ss_hot, second pass). main at ss_hot stays on the pending list.
     - hp_pae and sweep print peak_cascode_drop_v and peak_cs_vds_v at every corner
   * - V4
     - The LP cell at ss_hot is short of current in the same way, with its drain trough far from any knee.
     - serious
     - Open. A 1400 um LP cascode with the LP tap beyond the output reached 10.1 dBm at ss_hot and 14.6% at tt, but put the off LP cell's inner node at 1.58 to 1.63 V in HP mode, beyond the reach of its clamp (design notes, Cells at ss_hot, second pass). Not kept, and lp_pae at ss_hot and ss_cold stays on the pending list.
     - lp_pae prints lp_pout_top_dbm, the LP output with +12 dBm available, at every corner
   * - V5
     - LP efficiency at tt is set by the cell's load line, the slice's power and the chain's low gain.
     - serious
     - Not run yet.
     - not run yet
   * - V6
     - The HP slice takes 49 of 133 mW at tt.
     - serious
     - Not run yet. The slice still takes 49.2 mW at tt (hp_pae, extracted core and clamp, CI run of 583ce6d).
     - not run yet
   * - V7
     - The drawn core is one row 1619 um long whose buses carry 140 mA peaks, and neither bus resistance nor loop inductance is in any simulation.
     - serious
     - Not run yet. No bus estimate has been written down.
     - not run yet
   * - V8
     - At 2.0 V and +6 dBm the on cell's inner node rises towards the cascode gate while its common-source device is off.
     - serious
     - A PMOS clamp from each inner node to VSS (xschem/inner_clamp.sch), its gate at 10/11 of V12 at idle and pulled to the node's trough plus one threshold by an sg13_hv_nmos detector under drive. stress_lv at 2.0 V and +6 dBm gives 1.35 V at tt, 1.34 V at ss_hot, 1.45 V at ss_cold and 1.44 V at ff_cold with the drawn clamp (CI run of 583ce6d, extracted core and clamp), against 1.36, 1.34, 1.47 and 1.46 V with its schematic, and the chip bench's HP output at tt 14.49 dBm (CI run of 583ce6d) against 14.53 dBm without the clamp (`signoff sim` of chip at tt on e3ac0f4, extracted core) (design notes, Inner-node clamp). The clamp is drawn (layout/inner_clamp.tcl, DRC and LVS clean) and the benches simulate its reduced extraction; the strap from the core to the clamp is not drawn and stays an estimate (pending list, clamp_layout).
     - stress prints inner_peak_v and each clamp's current in every state at every corner
   * - V9
     - Into a 2:1 VSWR at tt the worst sg13_lv peak rises above its 50 ohm value, and the off LP common-source device leaves its rating.
     - serious
     - benches/stress_vswr.tcl drives both cells at +6 dBm into 100, 25, 40+j30 and 40-j30 ohm at tt, 2.0 V and 1.32 V. With the drawn clamp the worst sg13_lv peak is 1.41 V (HP common-source device, HP mode into 40+j30 ohm, reflection phase 90 deg), the off common-source device reaches 1.37 V (HP, LP mode into 40+j30 ohm) and the worst sg13_hv 2.46 V (HP cascode, 100 ohm) (`signoff sim` at tt on 583ce6d, extracted core and clamp), against 1.44, 1.38 and 2.46 V with the clamp's schematic and 1.98, 1.53 and 2.45 V without a clamp. No row of the specification judges the bench, and it does not look for oscillation.
     - stress_vswr at tt prints the worst device and phase of each class
   * - V10
     - A change of MODE under drive puts sg13_lv devices over 1.5 V while it settles, and the LP output overshoots.
     - serious
     - Not run yet.
     - not run yet
   * - V11
     - With a 1.8 MHz clock the HP current is still 19% low 1.4 us after READY at ss_cold.
     - serious
     - Not run yet. The HP switch-on stays on the pending list as switch_on_settling.
     - not run yet
   * - V12
     - A clamp on the off cell's inner node, which rests at up to 1.39 V on its bleed, would be counted as Iq by the probe but never by the replica.
     - serious
     - The clamp's idle gate level keeps it off at every operating point, the off cell's included. At RF idle the largest clamp current is 1.7 uA a side (stress, ss_hot, LP mode), and cal ends on the codes and currents it gave without the clamp at every corner, with each off cell drawing 8 to 22 uA, nearly all of it its bleeds, and the clamps at most 1.3 uA (CI run of 583ce6d, drawn clamp).
     - cal at ff_cold and ss_cold prints each off cell's current and each clamp's current at the end of each search; stress prints the clamps' current at RF idle in both modes
   * - V13
     - The centre tap is VPA, so a 2f capacitor there resonates with the bond wire near the carrier, and plain decoupling on the same node undoes the termination.
     - serious
     - The trap, a 40 ohm rsil resistor in series with 60 pF of MIM decoupling, and a 30 pH return are one network, with the resistor chosen between the drains' 2f impedance and the tank's peak (design notes, Centre tap and package line). The drains see 6.9 to 8.5 ohm in common mode at 3.6 GHz and the tap 5.0 to 6.2 ohm, and the tap's largest value from 0.1 to 6 GHz is 27 to 48 ohm (ctap, `signoff sim` at every corner on 583ce6d, extracted core and clamp).
     - ctap at every corner
   * - V14
     - The HP output carries a third harmonic of -19 dBc, and the datasheet states no harmonic.
     - minor
     - hp_pae prints the output's second and third harmonics against its fundamental over 180 cycles at 0 dBm available: -39.1 and -37.4 dBc at tt, -39.1 and -33.9 dBc at ss_hot, -39.2 and -31.3 dBc at ss_cold, -42.6 and -28.3 dBc at ff_cold (CI run of 583ce6d, extracted core and clamp). ngspice's fourier command over the last cycle, added to a copy of the `signoff sim` deck of hp_pae at tt on 9c21b9d (extracted core and clamp, the same -39.1 and -37.4 dBc from the bench), gave -39.2 and -36.1 dBc. The datasheet states them. The -19 dBc of the finding was not reproduced, and no filter was added.
     - hp_pae prints out_h2_dbc and out_h3_dbc at every corner
   * - V15
     - With EN low the macro draws about 0.41 mW at tt, and the datasheet gives no shutdown figure.
     - minor
     - cal prints the rails' power with EN low, the clock running and IREF applied, before EN rises: 0.42 mW at tt, 0.35 mW at ss_hot, 0.32 mW at ss_cold and 0.52 mW at ff_cold (CI run of 583ce6d), and the datasheet states it. It was not broken down by block or reduced.
     - cal prints en_low_mw at every corner
   * - V16
     - The HP chain is not centred on its carrier.
     - serious
     - Not fixed. The new AC deck tap_z prints each tap pair's impedance at 1.6, 1.8 and 2.0 GHz: on the drawn core with the drawn clamp the HP drains see 43.5+j3.2 ohm at 1.8 GHz at tt and resonate at 1.92 GHz (1.89 to 1.95 GHz over the corners), the LP drains 45.3+j8.0 ohm, resonating at 2.14 GHz (tap_z, `signoff sim` at each corner on 583ce6d), and a tap capacitor that helped the schematic core did not help the drawn core (design notes, Cells at ss_hot, second pass). hp_pae at 1.6 and 2.0 GHz was not run on the drawn core.
     - tap_z at every corner
