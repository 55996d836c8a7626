Design notes
============

Each entry records a design failure met while building jactap, its cause and the fix. Figures name the run that made them.

High-power drain swing too small for the efficiency rows
--------------------------------------------------------

With the first-cut tap ratio of 20 : 3 : 2 the high-power tap sees 33 ohm differential. A transient of the HP cell (900 um common source, 2200 um cascode) into the winding, with an ideal 0.3 V gate drive at tt, gave 11.8 dBm at 45 mA, a drain efficiency of 19%. The drain swung only 0.52 V a side, so most of the supply was lost across the cascode stack.

Two causes were found. The gate drive of 0.3 V could not produce the planned 140 mA peaks from 900 um, and the cascode's own gate capacitance (several pF at 2200 um) shunts the inner node at 1.8 GHz. Widening the cascode made the output fall, not rise (2200 um gave 11.8 dBm against 12.2 dBm at 1100 um in the same run), and lowering the cascode gate below VPA made it worse again. A run with the cascode removed reached 17.9 dBm at 44% drain efficiency, which locates the loss in the cascode.

The fix moves the tap ratio to 22 : 2 : 1 (39 ohm in HP mode, 46 ohm in LP mode), the HP common source to 1800 um a side and the HP cascode to 1100 um. The same ideal-drive run then gave 14.2 dBm at 50 mA (29%). The LP cell takes the HP cell's current density (440 um a side for 2 mA), so one pedestal design serves both bias DACs. The loss in the cascode is not removed, and the high-power PAE row stays open on this account.

Off driver slice over its gate-drain rating
-------------------------------------------

The off slice of the driver still receives the full input swing through its own coupling capacitor. With its drain resting at V12, the gate-drain voltage reached 1.40 V at tt and 0 dBm, which extrapolates to about 1.75 V at 1.32 V and +6 dBm. Each slice now has a PMOS header between V12 and its loads and NMOS pull-downs on its outputs, so an off slice rests at VSS.

Simulation time of unit-cell arrays
-----------------------------------

The first cuts of the bias DAC and the sense mirror built every binary weight and every mirror ratio from unit transistors (130 and 382 devices). A 20 ns transient of the high-power chain took 27 s against 8 s with the DACs replaced by fixed sources, which put the RF benches at about 11 minutes a corner. The kit draws threshold mismatch scaled by gate area for each instance, and length and width offsets of 2 nm and 4 nm for each instance, so at a length of 1 um one instance of n units matches n separate units within 0.2%. Long-channel mirrors and DAC weights are therefore single instances of the scaled width, and separate instances are kept only where the length is 0.13 um (the cells, their replicas and the pedestal diode).

Common-source drain over its rating at 2.0 V and full drive
-----------------------------------------------------------

The stress bench (tt, 2.0 V and 1.32 V, +6 dBm available) found 1.98 V drain to source on the HP common-source devices in HP mode, against 1.5 V. The plan estimated 1.25 V. When the drain swings to its peak (2.9 V) the common-source device is off, and the cascode, with its gate at VPA, charges the inner node until it carries almost no current. With the drain that high the sg13_hv device's threshold falls far enough (drain-induced barrier lowering and a low subthreshold current) that the node rises to within about 0.2 V of VPA. The 130 kohm bleed holds the idle node at 1.26 to 1.28 V, but at 1.8 GHz it cannot move the node within a cycle.

A lower cascode gate cures the stress but costs output: in a run of the HP cell alone at tt, a gate at 0.85 VPA lost 2.3 dB. A clamp that holds the cascode gate near 1.7 V only at the top of the supply range is the likely fix, at about 0.8 dB of HP output at tt, which the design does not have in hand. It is not built, and stress_lv stays on the pending list.

HP output short at ss_hot
-------------------------

hp_pae at ss_hot gave 10.6 dBm at 0 dBm available against 14.6 dBm at tt. The driver slice, on 1.08 V and at 105 C, gives the HP gate much less swing, and the cascode headroom at 1.6 V is smaller.

The attempts on the drive were runs of the whole HP chain at tt with code 33, each 150 ns into the burst, so every figure is about 0.65 dB under the settled one:

.. list-table::
   :header-rows: 1

   * - Change
     - HP output
   * - none (12 pF coupling, 3.7 pF driver input, 22 : 2 : 1, 192 um slice)
     - 13.16 dBm
   * - HP coupling capacitor 20 pF
     - 13.33 dBm
   * - driver input capacitor 8 pF
     - 13.43 dBm
   * - tap ratio 23 : 1 : 1
     - 13.38 dBm
   * - the three together
     - 13.78 dBm
   * - and a 260 um slice at about 25 mA, run into its load line
     - 15.25 dBm

The last set is the design. The main row at ss_hot and the HP PAE row remain unmet.

Bench faults found while bringing up the benches
------------------------------------------------

The first quiescent-current probe took the drop across the primary's series resistor on one side and across the inductor on the other, so it read half the current, and the DC trim searches drove the cells to twice their target. Both halves are now taken across their resistors.

ngspice drops a vector made with ``let`` after the first analysis when the vector was first made inside an analysis's plot. The search loops of lp_pae and stability lost their state this way. Every loop variable is now made before the first analysis, in the constant plot.

The shortened sweep first listed its 13 input powers with compose values -12 -8 -4 ..., which ngspice reads as one subtraction, so the vector held 8 values and the ramp's measurement loop stopped on an index past its end. The deck now computes each step's input power from its index.

The input ramp of the sweep and the search of lp_pae first used 0.2 mV squared per mW for the source amplitude instead of 0.2 V squared per mW, which drives 30 dB low.

Gear integration at the kit's reltol of 1e-4 made each RF bench take five to eight minutes a corner. Trapezoidal integration at a reltol of 1e-3 with steps of at most 20 ps gave the HP output within 0.04 dB (14.55 against 14.58 dBm at tt) in a fifth of the time, so the RF benches use it.

LP gain short at ss_hot
-----------------------

lp_pae at ss_hot could not reach 10 dBm: with +12 dBm available the LP output was 7.1 dBm, and the first input search, without a bracket, ran the input to absurd levels. The class-AB LP slice on 1.08 V at 105 C gives its cell too little swing. The search now stays within a bracket of -15 to +12 dBm and steps at most 6 dB, and a search that ends away from 10.0 dBm prints an efficiency of -100%. The circuit is not fixed, and lp_pae stays on the pending list. At ss_cold the LP output saturates near 9.9 dBm, so the search cannot settle on 10.0 dBm there either (an earlier, unbracketed search had stopped at 9.95 dBm and 7.94%).

Calibration bench windows
-------------------------

The calibration bench first took its LP window from the time the LP cell came on. With the comparator inputs swapped the search ends on a rail, ERR rises, the LP cell never comes on and the bench gave no figure at all. The windows are now fixed in time (17.6 us and 22.1 us), so a run whose cells stay off reports their currents near zero.

High-power driver slice re-centred in class AB
----------------------------------------------

The first HP slice (260 um a side into 38 ohm, biased from an IREF mirror) rested at 0.305 V with a 0.10 V trough at 0 dBm available and drew 49 mW (hp_pae, tt, schematic). Its gate load is almost purely capacitive. The fundamental at the slice output in that run was 0.293 V against 10.2 mA, about 3.1 pF, and a resistor pull-up into such a load needs an average current of at least the peak capacitor current (A/X) for a sinusoidal output, about 11 mA a side at today's swing. A slice near 20 mW therefore has to run in class AB with an output that is not sinusoidal.

The attempt made the slice 320 um a side into about 70 ohm, biased from a replica of itself: a 13.33 um diode under a 2 x 17 um rppd from the slice's own supply. The idle output then follows V12 and the rppd corner, and it is set at about 0.74 V so that it falls to near mid-rail under drive. The drain characteristic of the 320 um device at a gate of 0.75 V leaves the extrapolated saturation line at about 0.2 V, which is taken as the trough limit.

Runs of the slice into a lumped gate load (20 pF cmim, 1800 um sg13_lv_nmos and 1.5 pF, calibrated to within 0.01 V of the first slice's gate swing in hp_pae at tt) at 0 dBm available:

.. list-table::
   :header-rows: 1

   * - Slice
     - Corner
     - Idle output
     - Trough
     - Gate swing, peak
     - Power at 0 dBm
   * - first cut
     - tt
     - 0.305 V
     - 0.11 V
     - 0.254 V
     - 49.0 mW
   * - first cut
     - ss_hot
     - 0.233 V
     - 0.10 V
     - 0.210 V
     - 36.8 mW
   * - 320 um, 56 ohm
     - tt
     - 0.740 V
     - 0.21 V
     - 0.295 V
     - 25.9 mW
   * - 320 um, 70 ohm
     - tt
     - 0.756 V
     - 0.21 V
     - 0.271 V
     - 21.1 mW
   * - 320 um, 70 ohm
     - ss_hot
     - 0.715 V
     - 0.23 V
     - 0.232 V
     - 14.8 mW

In the whole HP chain the 70 ohm slice lost output although its gate swing rose. hp_pae at tt gave 12.63 dBm and 17.8% (97.1 mW) against 14.55 dBm and 19.7% (139.7 mW) with the first slice, and a run of the same deck at ss_hot gave 8.21 dBm against 10.58 dBm. In the tt run the slice output carried 0.306 V at the fundamental (0.293 V before), its trough was 0.147 V, its average fell from 0.756 V at idle to 0.557 V under drive, and the HP gate swung 0.308 V peak (0.253 V before). The gate swing is therefore not the figure that sets the HP output. Two things were found in the same pair of runs, measured at the HP gate over 400 to 500 ns:

.. list-table::
   :header-rows: 1

   * - Slice
     - Gate average
     - Above average
     - Below average
     - Second harmonic
   * - first cut
     - 0.457 V
     - 0.264 V
     - 0.241 V
     - 0.046 V
   * - 320 um, 70 ohm
     - 0.425 V
     - 0.240 V
     - 0.376 V
     - 0.095 V

The class-AB slice's output falls by 0.2 V under drive, and that step reaches the HP gate through the coupling capacitor and recovers only through the 5 kohm gate feed, so the HP gate sits 32 mV lower than in the first cut (whose output rose by 0.07 V under drive). The slice also pulls down hard and recharges through its resistor, so its waveform is bottom-heavy and the positive excursion that drives the HP cell is 24 mV smaller. A slice for this cell must keep its output average fixed under drive and give a sharp positive peak. The attempt was not kept, the first slice stands, and its power and trough stay open.

Cascode gate lowered for the common-source rating
--------------------------------------------------

At 2.0 V and +6 dBm available the HP inner node (XHP_P) rises on each drain peak to within about 0.1 V of the cascode gate, and above it at ff_cold, because the common-source device is off there and the sg13_hv cascode, its threshold lowered by drain-induced barrier lowering at a 3 V drain, charges the node. The stress row needs the node at or under 1.4 V, so the gate was tried below VPA. Each attempt is a run of the hp_pae deck at tt (1.8 V, 0 dBm available, old 50 ohm source a side) with the cascode gate held by a bench source, and a run at 2.0 V, 1.32 V and +6 dBm available for the node's peak, on the schematic.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Cascode gate
     - Cascode a side
     - HP output, tt, 1.8 V
     - Inner node peak, 2.0 V, +6 dBm
   * - reference
     - 1.8 V (VPA)
     - 1100 um
     - 14.69 dBm
     - 1.98 V tt, 2.18 V ff_cold (stress bench)
   * - gate clamped
     - 1.7 V
     - 1100 um
     - not run
     - 1.50 V tt, 1.74 V ff_cold
   * - 1, gate lowered
     - 1.45 V / 1.3 V
     - 3300 um
     - 11.34 / 9.31 dBm at 2.0 V and +6 dBm
     - 1.37 / 1.10 V tt, 1.53 / 1.24 V ff_cold
   * - 2, cascode widened
     - 1.5 V / 1.4 V
     - 2200 um
     - 11.76 / 10.70 dBm
     -
   * - 2, cascode widened
     - 1.5 V / 1.4 V
     - 3300 um
     - 10.35 / 9.32 dBm
     -
   * - 3, winding retuned (inductance and its loss scaled by 0.75 and 0.6)
     - 1.4 V
     - 3300 um
     - 9.60 / 9.68 dBm
     -

The waveforms of attempt 2 at 1.4 V and 3300 um locate the loss at the inner node, not in the cascode's channel. Over one cycle the node swings from 0.04 V, with the common-source device in deep triode at its gate peak of 0.73 V, to 1.10 V while that device is off, and the drain current through the winding peaks at only 36 mA a side. At each turn-on the common-source device first discharges the inner node, whose capacitance is the cascode's own gate (about 7 pF at 3300 um) and the array's drain, about 25 mA for 0.3 ns, before it draws current from the drain. A lower gate shrinks that swing but also the cascode's overdrive, and a wider cascode adds to the capacitance that is swung. A gate that passes VPA at 1.8 V for the output row and holds 1.37 V at 2.0 V for the stress row would have to fall as the supply rises, which no clamp does. The cascode gate therefore stays at VPA, now decoupled by 40 pF (1.1 ohm at 3.6 GHz) in place of 4 pF, and stress_lv stays on the pending list with its best figure. Removing the swing needs either a resonance at the inner node, which the kit cannot model without an inductor model, or a cell in which the common-source device never turns fully off at the drain peak, which costs efficiency.

LP output short at ss_hot, cascode widened
------------------------------------------

With +10 dBm available at ss_hot (1.6 V, 1.08 V, 105 C), a run of the lp_pae deck with the input held gave 7.30 dBm out with the 500 um LP cascode, its drain trough at 0.97 V and the inner node down to 0.12 V, so the cascode, not the common-source device, sets the LP knee there as it does in HP mode. A 1200 um cascode gave 9.28 dBm, trough 0.88 V and inner node 0.17 V, about 2 dB more but still short of 10 dBm with less output than input, which puts the LP efficiency near zero at that corner whatever the input search finds. The LP slice already swings from 0.03 to 0.98 V there, so the remaining gain has to come from the LP cell. The cascode was not widened, because the drawn core would have to be redrawn for a row that the change does not meet, and lp_pae at the slow corners stays on the pending list.

Inner-node wiring of the drawn core
-----------------------------------

The first extraction of the drawn core put 1.21 pF from XHP_P to VSS, 0.38 pF to TAP_HP_P and 0.25 pF to XHP_N (XHP_N alike), and hp_pae at tt lost about 1 dB of output against the schematic core. Almost none of this was in the long buses. Each common-source finger has a source strip and a drain strip 0.23 um apart on Metal1, Metal2 and Metal3 over its whole length, and the 360 fingers a side give about 1800 um of such a run. The cascode fingers repeat the pattern between the inner node and the tap. The rest came from the side lines of P, N and the replica, which ran 0.25 um apart along the whole array.

A strip collects its current evenly along the finger, so only the stretch next to its exit carries more than the generator's 0.2 um Metal2 can take (0.6 mA). The drawn strips are now widened, and reinforced with Metal3 in the common source, only over that stretch plus 0.25 um. Sources leave downwards and drains upwards, so the widened ends of neighbouring strips never face each other. The replica line runs between the P and N lines, 1 um from each, because the two sides swing in antiphase and the replica node holds still.

.. list-table::
   :header-rows: 1

   * - XHP_P to
     - First drawing
     - Now
   * - VSS
     - 1207 fF
     - 717 fF
   * - TAP_HP_P
     - 377 fF
     - 190 fF
   * - XHP_N
     - 252 fF
     - 59 fF
   * - XRHP
     - 34 fF
     - 89 fF
   * - all nets
     - 1943 fF
     - 1127 fF

What remains to VSS is mostly the generator's own Metal1 (0.3 um, 0.21 um apart) and Metal2 on every source and drain contact, which the current needs over the whole finger. Folding the row into several rows would not remove it, because the run between strips scales with the device width and not with the floorplan.

Calibration decisions before the gate bias settled
--------------------------------------------------

With every phase one or two cycles long, the cal bench at ss_cold (schematic) ended with ERR high and both cells off. At the check strobe at the final code (code 35, 9.853 us), 0.25 us after a one-LSB step down from 36, VB_HP was still 0.43 LSB above its settled value, so the replica read above IREF and the check failed. Bit 3 at 0.75 us also left 0.31 LSB at code 40. The HP phases were lengthened to four cycles for bit 5, three for bits 4 and 3 and two for the rest and for both checks, which moves READY from edge 30 to edge 34 (16.9 us). The largest residual at a strobe is then 0.012 LSB (HP) and 0.034 LSB (LP) at tt, and 0.089 and 0.074 LSB at ss_cold.

The first residual figure compared VB at each strobe with a copy of the DAC stepped through all 64 codes every 300 ns. That copy had not settled after multi-bit carries (10 to 11, 31 to 32, 35 to 36), so code 36 read as 34.07 LSB and the figure came out near 2 LSB at both corners. The reference is now four copies of the DAC, each holding its 16 codes for 1.4 us in Gray order.

Switch-on kick through the coupling capacitor
---------------------------------------------

Waking the slice one cycle before releasing the gate did not remove the kick at first. The slice's header turned on within 1 to 2 ns, before the slice's bias had come up, so its output jumped toward V12 and pushed about 12 mA through the 20 pF coupling capacitor, more than the 20/0.45 um gate switch could sink. VB_HP went from 0.17 to 0.64 V and the HP cell drew 202 mA for about 7 ns (cal, tt). The header now turns on through a resistor (44 kohm HP, 150 kohm LP), so the output rises to its rest level over about 100 ns, and the overshoot is 0.00% at tt and -0.01% at ss_cold.

The slow header then kept the old slice supplied after its bias was cut at a change of MODE, and its outputs rose into the old cell's gates: at ss_cold VB_HP went from 0.517 to 0.648 V and the centre-tap current from 15.9 to 181 mA 14 ns after HP_ON fell, for about 30 ns. A PMOS on each header gate, driven by HP_ON or LP_ON, now turns the header off at once, and only the turn-on is slow.

After release the HP gates charge from VSS. A switch across each 5 kohm feed, closed for the first cycle, was meant to cut the 220 ns time constant, but the discharged gates then load the DAC output: VB_HP fell to 0.049 V at 17.62 us, and the HP current was 1.39 mA at 17.8 us, 10.8 mA at 18.0 us and within 2% at 1.01 us after release (1.41 us at ss_cold), against 0.5 us. The DAC's own output resistance (about 2.2 kohm) and its current now set the time, and a precharge of the gates from a stiffer source is the likely fix. The chip bench starts its HP burst 2 us after the release.

Chip bench time
---------------

The chip bench ran every step at 0.1 ns or less over the whole calibration, 27 minutes a corner. With steps of at most 1 ns, the same deck without rf took 4.5 min at tt (23.1 us, the logic acting), but with its two 0.4 us bursts it took 42.5 min (signoff sim, tt, schematic, HP output 14.49 dBm), because the truncation control shortened and rejected steps far more in the bursts than a fixed 0.1 ns limit does. The 0.1 ns limit was restored, but under the full load of the CI run every corner of the chip bench passed its 60 minute limit. The bench now ends after its HP burst at 20 us, without the LP burst and the change of MODE, which the cal bench covers, and it is allowed 100 minutes. A limit that changes between the calibration and the bursts is what the bench needs, and a transient analysis in ngspice is given one limit when it starts.

ngspice takes the step limit of a paused run again when the run resumes. With the variable nostepsizelimit set the limit is a fiftieth of the run, and without it the limit is the printing step. The deck therefore sets nostepsizelimit, stops the run at 19.59 us, clears the stop, unsets the variable and resumes with a 20 ps limit through the burst. The calibration then took about 3800 accepted points (tt, schematic). A fixed breakpoint grid through the burst instead (a pulse source with edges every 50 or 100 ps) was far slower, because each breakpoint restarts the integration at a tenth of the previous step, and it covered only 8 to 15 ns of burst a minute.

In the burst the steps still average 6 ps (17300 points over 110 ns, 27% of all steps rejected). The counts were the same with trtol at 20 and at 100, which was read then as failed Newton iterations setting the step; xmu 0.4 cut the points by 11%. The cause was found later: the co-simulation's A devices hold trtol at 1 whatever the deck sets (section Step control in the co-simulated benches). The hp_pae bench, with the same analog blocks and no logic, runs close to its 20 ps limit (500 ns of burst and its trim search in 259 s on the same machine). The cause in the co-simulated macro was not found at the time. With the burst cut to 0.3 us and measured from 19.85 to 19.9 us, the bench reads 14.54 dBm against 14.49 dBm from the same calibration with a 0.4 us burst measured from 19.9 to 20 us (tt, schematic, code 33 in both, signoff sim and a hand run of its deck). The bench took 12.7 minutes at tt on the loaded machine, against more than 43 minutes for the 0.1 ns limit throughout.

Calibration bench time
----------------------

The cal bench runs at every corner and on 20 mismatch samples, so it took the largest share of CI. Four copies of the bias DAC, stepped through every code inside the 25 us transient to give the settled level of each code, added 196 devices to the 270 of the macro. The settled levels now come from an operating point of the analog macro at each code, run by the bench's post-processing under the run's own corner header (128 operating points, about 40 s), and the transient's step limit went from 1 ns to 5 ns. Codes, currents and idle power were unchanged to the last printed digit (codes 33 and 32, 16.137 mA and 3.971 mA, 19.33 mW). The residuals moved from 0.012 and 0.034 LSB to 0.012 and 0.029 LSB, because the levels are now those of the macro's own DACs. The run took 280 s against 467 s for the 1 ns limit on the same loaded machine, and a 20 ns limit gained only another 34 s.

Sweep bench time
----------------

The sweep's 23 steps of 1 dB, each held 150 ns, took 3.75 us of 20 ps steps and passed the bench's 30 minute limit under load. A first cut to 13 steps (4 dB steps from -12 to -4 dBm available) ran in 14 minutes, but with the drawn core the gain peaks near -6.6 dBm (16.2 dB, sweep at tt, extracted), so the peak's parabola spanned 8 dB. The ramp now takes one 4 dB step from -12 to -8 dBm, where the gain is flat, then 1 dB steps to +6 dBm, 16 steps and 2.55 us in all. Steps past +6 dBm were dropped, because the saturated output is read up to +6 dBm available.

HP output read before the gate bias settled
-------------------------------------------

The HP benches read their output 300 to 500 ns after the RF started, on the plan's estimate of a 54 ns bias network. The model's block runs with long holds showed that the chain recovers from the burst's rectification far more slowly, because the DAC's output resistance adds to the 5 kohm feeds and the 20 pF coupling capacitors: about 120 ns with an ideal gate bias and about 250 ns through the DAC. A 2 us run of hp_pae at tt on the drawn core (extracted) located it. The output fell from 14.02 dBm (300 to 400 ns) through 13.79 dBm (500 to 600 ns) to 13.60 dBm, and the PAE from 18.09% to 17.07%, each step about two thirds of the one before it in 100 ns windows. The earlier figures of hp_pae and of the chip bench were therefore 0.3 to 0.4 dB high.

Longer runs would have tripled the time of the chip bench, so hp_pae and chip now average three equal 50 ns windows and take the final value of a single-exponential recovery through them (Aitken's extrapolation, in benches/lib/settled.tcl). From the windows at 250 to 400 ns the extrapolation gives 13.61 dBm and 17.10% against 13.60 dBm and 17.07% at the end of the 2 us run, and from the windows at 200 to 350 ns it gives 13.62 dBm, so the chip bench uses the earlier windows and its burst grew by only 50 ns. The LP chain rises by less than 0.01 dB between 300 and 450 ns (lp_pae at tt), so lp_pae keeps its window. The sweep's 150 ns steps are read as they are, so its P1dB and saturated output are taken on a bias that has not recovered, within its printed window spread.

HP tank tuned below the carrier with the drawn core
---------------------------------------------------

With the settled reading, the HP output at tt was 13.61 dBm (hp_pae, extracted core). The same bench at 1.7 and 1.9 GHz gave 14.17 and 12.97 dBm, so the winding and the drain capacitance resonated below the carrier: the extracted core adds capacitance on the taps that the schematic's retune did not see. Scaling every section of the winding by one factor (the inductance per turn squared) gave 13.89 dBm at 0.89, 14.06 dBm at 0.80, 14.16 dBm and 18.81% PAE at 0.70, and 14.16 dBm and 18.55% at 0.60 (hp_pae at tt, extracted, the cells' netlist edited by hand). The winding now has 3.20 pH per turn squared in place of 4.57 pH, so the HP section is 1.693 nH a half, and the tap ratio is unchanged.

Model composed from an ideal-sine cell curve read low
-----------------------------------------------------

The model read 13.20 dBm at 0 dBm available against 14.35 dBm from its transistor reference (tt, schematic). At the same gate amplitude the HP cell gives 0.5 to 1.2 dB more output when its own slice drives it than when an ideal sine behind 38 ohm does (14.3 against about 13.1 dBm at about 0.48 V at the gate), probably through the harmonics of the slice at the gate, which were not isolated. The cell's curve is now read at its gate in the slice's own deck, so the ideal-sine deck is gone. Each block is a Rapp limiter on a gain that expands from its small-signal value by a bounded factor, g(x) = gain (1 + expansion u) / (1 + u) with u = (x / onset)^2, which holds the cell's expansion of about 1.8 dB before its compression. The earlier exp(expansion x^2) gain fitted the same data only with a 67-fold gain term.

The block runs with long holds showed that the chain recovers from rectification in about 250 ns (section HP output read before the gate bias settled). Steps held 100 ns with no correction left 0.46 dB of ramp error (tt, schematic), and a 120 ns recovery used for the reference as well left 0.28 dB at 0 dBm. The model now reads each HP step as the final value of a single-exponential recovery from its two 20 ns half windows, with 120 ns for the slice and 250 ns for the reference, which lands within 0.03 dB of 1.6 us holds. On the drawn core before the winding was retuned, the model gave 13.63 dBm at 0 dBm available against 13.59 dBm from its transistor reference, a largest ramp error of 0.10 dB and a P1dB of 12.49 dBm against the reference's 12.59 dBm (model at tt).

At ss_hot the LP path reaches only 6.66 dBm, so the bench prints the LP path's largest output in place of the input for 10 dBm. At ss_cold the trim's operating point fell back to a transient operating point, which the model's log check refused, and the trim now takes such a point where the fallback reports success, because the trim reads the cells' drain current and no latch carries it.

Sign-off run time
-----------------

The CI run of c3ee34d on a clean clone took 88 minutes on 8 cores, against the 30 aimed at: 61 minutes for the specification runs, 24 for the planted faults and 3 for the core's own configuration. Three things set it, read from the run folders. The sweep (20.2 min) started last among the specification runs. lp_pae at ss_cold took 28.1 min, because its input search bisects towards the top of its range, where the LP output stays at 9.84 dBm, and used all eight passes; a pass within a fraction of a dB of the top that stays short should end the search as a pass at the top does. At ss_cold every operating point of the cal post-processing's DAC levels falls back to a transient operating point, about 10 minutes a run. The faults ran one after another, the model fault alone about 13 minutes.

The CI run of e975fea on a clean clone took 41 minutes (exit 0, jactap SIGNOFF OPEN with 19 of 24 specification items, faults 3 of 3, pa_core SIGNOFF PASS): 32.5 minutes of specification runs and 8 of planted faults, with the core's own configuration run beside them. The changes, each checked by a `signoff sim` run at tt or at the corner named before the CI run:

- cal: the logic's A devices held trtol at 1; at xtrtol 7 the codes, currents and HP switch-on were the same at tt, in 166 s against 234 s (section Step control in the co-simulated benches). In CI a run took about 2.8 minutes.
- cal post-processing: the DAC levels come from one dc sweep of a code offset per cell, each code starting from the last one's solution, in place of 128 separate operating points; at tt the levels agreed with the operating points within 1 uV, and at ss_cold the deck took 1 minute against about 10. The first sweep printed pairs of equal levels at ss_cold, because the bits were taken from the swept value without rounding; they are now rounded, and only the integer points of the sweep are printed.
- model: its HP and LP slices and its transistor reference, which do not depend on one another, run side by side: 7.3 minutes at tt against 13 (signoff sim), 9.1 minutes in the CI run, and the fault aimed at model_agreement with it.
- sweep: four 2 dB steps from 0 to +6 dBm available (0.56 us, 4 minutes in CI), as it is the last run of the sign-off. Its saturated output reads 15.92 dBm against 15.70 dBm from the 16 steps from -12 dBm, because the bias has had less time to recover from the rectification; the transistors' curve below compression is the model bench's transistor reference, read on a settled bias.
- lp_pae: a pass below 10 dBm whose slope is under 0.3 dB a dB sends the next pass to the top of the range, so at ss_cold the search took 4 passes against 8 (signoff sim starting at 2 dBm available); it now starts at 4 dBm, near the answer at tt (4.23 dBm), and took 3 passes at every corner but ff_cold (4) in the CI run, 8 to 11.5 minutes a run under the run's load.
- The extracted capacitors of the core are sorted by their nets: Magic's order changed between builds and moved the model's P1dB by 0.01 dB.

The CI run of 583ce6d on a clean clone took 21 minutes on 8 cores (exit 0, jactap SIGNOFF OPEN with 20 of 24 specification items, faults 3 of 3, pa_core SIGNOFF PASS): 16.6 minutes of specification runs and 4.1 of planted faults. The specification runs took 118 core-minutes in all, read from their run folders, of which the chip bench took 30 (5.7 to 9.2 minutes a corner) and the 24 cal runs 32. The step control of the benches is as it was for e975fea, and each bench took about half its time there, which points to the machine, which was not the same one; on 2 cores the same work would take about an hour. The first CI run of that change, on 9c21b9d, stopped on the model bench (section Model blocks without the clamp).

What sets the 41 minutes now: the chip bench (12.6 to 18.6 minutes a corner, section Step control in the co-simulated benches), 24 cal runs of about 2.8 minutes, lp_pae at 8 to 11.5 minutes a corner, and the model at tt, whose transistor reference (about 7 minutes) sets the fault phase. The rows are run in the order of the locked limits, so the sweep, the stress runs and the flow come last.

Step control in the co-simulated benches
----------------------------------------

The logic's co-simulation set the chip burst's step, not failed Newton steps. With any XSPICE A device in the circuit ngspice cuts trtol to 1 at the start of every analysis, and at every resume, unless the control variable xtrtol is set ("Reducing trtol to 1 for xspice 'A' devices" in each log of cal and chip, and in no log of the RF benches). The trtol of 20 and 100 tried in the chip bench (section Chip bench time) therefore never reached the solver. Runs of the chip deck at tt (extracted core, signoff sim, codes 32 in every run):

.. list-table::
   :header-rows: 1

   * - trtol, calibration / burst
     - calibration
     - burst, 0.35 us
     - HP output, settled
   * - 1 / 1 (as committed in c71ff53)
     - 63 s
     - about 11 min
     - 14.18 dBm
   * - 7 / 1
     - 30 s
     - 703 s
     - 14.19 dBm
   * - 7 / 7
     - 37 s
     - 298 s
     - 13.77 dBm
   * - 20 / 20
     - 
     - 7.0 min for the whole run
     - 13.91 dBm
   * - 7 / 20, 10 ps limit in the burst
     - 40 s
     - 487 s
     - 14.12 dBm (ss_hot: 10.02 against 9.99 dBm at 7 / 1, 413 s)

The three burst windows (200 to 350 ns into the burst) lie 0.4 dB above the value that the extrapolation takes, and their ratio (0.81 at trtol 1, 0.86 at 7) sets that correction, so the settled figure moves by 0.3 to 0.4 dB with the step control. hp_pae, which has no A devices, gives 14.16 dBm at its 20 ps limit and trtol 20, 14.25 dBm at 10 ps and 14.30 dBm at trtol 1 (tt, extracted core, 2, 6 and 9.8 minutes): the benches at 20 ps read about 0.15 dB low. The chip bench keeps trtol 1 in its burst and runs its calibration at 7; it takes about 12 minutes at tt, against the 8 aimed at. The 10 ps limit at trtol 20, tried after the CI run of e975fea, reads within 0.06 dB of trtol 1 at tt and ss_hot and saves about 3.5 minutes a corner; it was not taken, because the bench would still take about 10 minutes at tt with sign-off's extraction, and a change of the deck after the CI run needs a CI run of its own.

Calibration phase under gear: an attempt to run the chip's calibration under gear and its burst under trap, by setting the method between the stop and the resume, ran its calibration in 103 s and had not finished its burst after 17 minutes (tt), so the method set at the resume did not take or gear was kept; it was stopped and dropped.

LP efficiency at the ss_bcs crossing
------------------------------------

The crossings rerun on e975fea (make crossings, extracted core) gave lp_pae 7.08% at ss_bcs (slow devices, 1.8 V, 1.2 V, 27 C, best-case passives) against 8%: the LP chain needed +6.75 dBm available for 9.97 dBm out (4.23 dBm at tt), so 4.7 of the 9.9 mW of output is input power, with 73.5 mW from the rails; LP code 44. On the design before the calibration repairs and the winding's retune the same crossing gave 10.14% at 4.28 dBm available. The LP slice's load is an rppd resistor at its low corner there, which probably lowers the slice's gain together with the slow devices' transconductance, but the slice's output swing and the LP gate swing were not read from this run's waveforms, so the cause is not shown. Not mended; on the pending list as crossing_lp_pae.

The model bench's first parallel version opened each ngspice as a read pipeline with its output redirected to the log, which Tcl refuses ("can't read output from command: standard output was redirected"); the decks are now opened as write pipelines, whose close waits for ngspice and reports its exit status (signoff sim of the model at tt).

Centre tap and package line
---------------------------

Every macro bench fed VPA from an ideal source through the winding's 0.1 nH strap, so the bench itself held the centre tap. The benches now take VPA through one package line (benches/lib/package.spice: a 1 nH bond wire with 0.1 ohm and a 0.3 pF pad). The line alone cost 0.37 dB and 2.2 points at tt: hp_pae gave 13.79 dBm and 16.60% against 14.16 dBm and 18.80% (extracted core, signoff sim on a copy with the network's values as deck parameters, like every trial figure of this section).

Both drains' even harmonics meet at the centre tap. An AC run that drives 1 A into each HP drain in phase (benches/ctap.sp, tt, extracted core) puts 39.5 ohm at 3.6 GHz on each drain with the ideal feed and 41 ohm with the package line, because the halves' common-mode leakage, the tap lines and the strap add up to about 0.7 nH and the drain capacitance resonates with them near 4.7 GHz. A capacitor from VPA to VSS at the macro's pin is the only place where a trap can sit, since the pin is the centre tap at dc. 6 pF brought the drains' 2f impedance to 2.9 ohm and hp_pae at tt to 14.75 dBm and 20.64%, but with the bond wire it formed a tank at 1.58 GHz, 12 % below the carrier, where each drain saw 446 ohm in common mode.

The decoupling is therefore damped and designed with the trap as one network (xschem/vpa_network.sch). A branch of R in series with 60 pF across the trap takes the tank's energy, but its resistor also carries part of the 2f current, so the 2f impedance and the tank's peak trade against each other (AC, tt, 60 pF):

.. list-table::
   :header-rows: 1

   * - trap, damping resistor
     - drain at 3.6 GHz
     - largest at the drain, 0.1 to 3 GHz
     - hp_pae at tt
   * - none (package line only)
     - 41.3 ohm
     - 316 ohm at 2.30 GHz
     - 13.79 dBm, 16.60%
   * - 6 pF, undamped
     - 2.9 ohm
     - 446 ohm at 1.58 GHz
     - 14.75 dBm, 20.64%
   * - 6 pF, 10 ohm
     - 15.5 ohm
     - 43 ohm
     - 14.38 dBm, 19.26%
   * - 6 pF, 20 ohm
     - about 13 ohm
     - about 40 ohm
     - 14.47 dBm, 19.49%
   * - 6 pF, 40 ohm
     - 6.6 ohm
     - 84 ohm at 1.56 GHz
     - 14.59 dBm, 19.96%

The 40 ohm rsil resistor and three 20 pF MIM capacitors were kept, with a 30 pH wire load on the trap's return. The drawn network gives each HP drain 7.0 ohm at 3.6 GHz and 82 ohm at most (at 1.55 GHz), and the tap itself 5.7 and 37 ohm (ctap, tt, extracted core). hp_pae at tt on the committed network reads 14.60 dBm and 20.01% (139.1 mW), with 0.88 V of drain fundamental a side and 0.12 V of even-mode second harmonic, against 0.80 and 0.61 V at the review. The common-mode step of the stability bench now decays to 0.008 of its first swing in HP mode and 0.010 in LP mode (0.059 and 0.068 before), and K and Delta stay within their rows (stability, tt, extracted core). At ss_hot the network gave 10.33 dBm against 10.09 dBm for the package line alone.

Inner-node clamp
----------------

At 2.0 V and +6 dBm available the on cell's inner node rose towards the cascode gate while its common-source device was off, to 1.75 V at tt and 2.07 V at ff_cold (stress, extracted core), and the off LP cell's node followed the drain swing through its cascode. Each inner node now has a PMOS clamp to VSS beside the core (xschem/inner_clamp.sch). The clamp's gate rests at 10/11 of V12 (1.20 V at 1.32 V) from a divider that is enabled in either mode, so its source must pass about 1.6 V before it conducts at idle. Under drive an sg13_hv_nmos detector from the gate to the inner node pulls the gate down to the node's trough plus one threshold, and a MIM capacitor holds it there, so only a node that swings is clamped. The on cell's node sits near 1.2 V at ff_cold and the off cell's at 1.16 to 1.39 V on its bleed, and neither reaches the clamp's threshold at idle.

The first cut (HP clamp 1600 um, detector 60 um, gate fed through 33 kohm) met 1.5 V at tt, ss_hot and ff_cold (1.43, 1.39 and 1.49 V) but reached 1.525 V at ss_cold, where the thresholds of the detector and of the PMOS are both highest and the clamp sank only 2.1 mA mean. Read in 20 ns slices, the HP gate was still falling through the stress window (0.865 V at 100 to 120 ns, 0.823 V at 280 to 300 ns), so the peak was set by how fast the detector pulled the gate down:

.. list-table::
   :header-rows: 1

   * - Change
     - stress_lv at ss_cold
     - hp_pae at tt
   * - first cut
     - 1.525 V
     - 14.61 dBm, 19.96%
   * - HP clamp 2400 um
     - 1.503 V
     - not run
   * - and 130 kohm gate feed
     - 1.500 V
     - 14.47 dBm, 19.04%
   * - and detectors four times wider (HP 240 um, LP 120 um), kept
     - 1.469 V
     - 14.63 dBm, 19.70%
   * - the same with the HP clamp back at 1600 um
     - 1.487 V
     - 14.67 dBm, 19.91%

(stress and hp_pae, extracted core, signoff sim on e3ac0f4 with the clamp added.) The 2400 um clamp was kept for its margin into a mismatched load. With it, stress gives 1.36 V at tt, 1.34 V at ss_hot (a driver device, the inner nodes 1.32 V), 1.47 V at ss_cold and 1.46 V at ff_cold (the off LP common-source device). With RF idle the largest clamp current is 1.7 uA a side (ss_hot, LP mode), against the 4 mA LP target. cal ends on the codes and currents it gave without the clamp: 32 and 37 with 15.92 and 4.03 mA at tt, 26 and 30 with 16.22 and 3.95 mA at ff_cold, and 34 and 40 with 15.88 and 4.09 mA at ss_cold. At the end of each search the off cell draws 15 to 16 uA at tt, 21 to 22 uA at ff_cold and 8 uA at ss_cold, nearly all of it its inner-node bleeds, and the clamps at most 1.3 uA.

The clamp's n-well is tied to V12, so at the peak its source forward-biases the well by up to about 0.15 V, which the stress bench does not count. After a burst the gate returns through 130 kohm in a few microseconds, during which the clamp can conduct at the on cell's idle node. The clamp is drawn and matched (layout/inner_clamp.tcl, DRC and LVS in the core's configuration), and the benches simulate its reduced extraction; only the strap from the core's edge to the clamp, which is not drawn, stays an estimate of 1.5 ohm and 50 fF a node. Magic extracts each rhigh body as a node of its own that no device touches, which left the operating point of cal singular at ff_cold (timestep too small), so layout/reduce.tcl drops the 55 capacitors of those nodes (83 fF), whose capacitance the kit's resistor model already carries. With the extracted clamp, cal gives the same codes and currents at every corner as with its schematic, stress_lv stays met at every corner (1.35 V tt, 1.34 V ss_hot, 1.45 V ss_cold, 1.44 V ff_cold) and the largest clamp current at RF idle is 1.7 uA (ss_hot), as before; lp_pae at tt gives 9.98% (CI run of 583ce6d, extracted core and clamp) against 10.13% with the clamp's schematic (lp_pae, extracted core, first row of the LP attempts in section Cells at ss_hot, second pass).

Cells at ss_hot, second pass
----------------------------

Each change below was preceded by a reading of the cell at its current peak at ss_hot (1.6 V, 1.08 V, 105 C). Runs marked schematic used the schematic core with the package line and the centre-tap network (signoff sim on e3ac0f4); the extracted runs used the drawn core, redrawn where the widths changed (layout/pa_core.tcl, DRC and LVS clean).

With the e3ac0f4 cells the HP cell at ss_hot peaked at 53.6 mA a side with the drain at 1.05 V, 0.89 V across the cascode and 0.16 V on the common-source device, and the drain trough at 1.03 V (hp_pae, schematic, 9.46 dBm and 8.87%). The LP cell with +12 dBm available peaked at 31.4 mA with 1.14 V across the cascode, 0.11 V on the common-source device and its trough at 1.17 V (6.48 dBm), so it was short of current with drain headroom to spare.

On the drawn core with the centre-tap network and the clamp the HP reading at ss_hot is much the same: the cell peaks at 54.6 mA with the drain at 0.98 V, 0.80 V across the cascode and 0.18 V on the common-source device, the trough is at 0.93 V, and the output is 10.17 dBm at 10.41% (hp_pae, extracted, signoff sim at ss_hot on 1c9b3ec). The cascode, with its gate at VPA (1.6 V) and its source near 0.18 V, is in saturation at the peak and carries no more, and the common-source device is in triode.

HP attempts, each read against the one before it:

.. list-table::
   :header-rows: 1

   * - Change
     - hp_pae at ss_hot
     - at the current peak
   * - 0.9 pF across the HP taps (schematic): the drains saw 36.9+j15.9 ohm at 1.8 GHz and 44.4+j0.4 ohm with it
     - 10.03 dBm, 10.43%
     - 51.8 mA, cascode 0.73 V, common source 0.25 V
   * - HP cascode 1650 um and common-source banks 8 x 180 um, with the LP changes below and 0.4 pF (schematic)
     - 9.96 dBm, 9.98%
     - 56.1 mA, 0.73 V, 0.23 V
   * - e3ac0f4 HP cell, HP load 45.9 ohm, 0.55 pF (schematic)
     - 9.87 dBm, 10.04%
     - 51.8 mA, 0.78 V, 0.19 V
   * - HP cascode 1650 um and banks 8 x 270 um (schematic)
     - 9.54 dBm, 9.13%
     - 51.7 mA, 0.69 V, 0.29 V

The peak stayed between 51.7 and 56.1 mA in every case, so neither the widths nor the load set the HP current at ss_hot. The tap capacitor helped only on the schematic core: on the drawn core, whose wiring already loads the taps, the HP drains see 43.3+j5.1 ohm at tt with no capacitor (tap_z, extracted), and 0.25 pF across the HP taps took hp_pae at ss_cold from 14.00 to 13.96 dBm (extracted). At ss_cold the HP cell peaks at 82.8 mA with 0.59 V across the cascode and 0.14 V on the common-source device, and the trough at 0.61 V (hp_pae, extracted, 14.00 dBm). The HP cell keeps its sizes, and main at ss_hot stays on the pending list.

LP attempts (extracted unless marked):

.. list-table::
   :header-rows: 1

   * - Change
     - LP with +12 dBm at ss_hot
     - lp_pae
     - hp_pae at tt
     - stress_lv
   * - none (clamp in place)
     - 6.46 dBm
     - 10.13% tt, 9.84 dBm with +12 dBm at ss_cold
     - 14.63 dBm, 19.70%
     - met, 1.47 V at worst
   * - LP cascode 1400 um
     - 8.83 dBm
     - 13.30% ss_cold
     - 14.38 dBm, 19.00%
     - 1.58 V tt, 1.62 V ff_cold (the off LP inner node in HP mode)
   * - and the LP tap beyond the output, 30 turns with the output at 25 (72 ohm)
     - 10.16 dBm (schematic)
     - not run
     - 14.09 dBm, 17.66%
     - not run
   * - and the output at 24 turns (LP 78 ohm, HP 45.9 ohm)
     - 10.14 dBm, -3.05% at 10.04 dBm for 10.70 dBm in
     - 14.58% tt
     - 14.17 dBm, 18.09%
     - 1.60 V tt, 1.63 V ff_cold

The wider cascode took the LP peak at ss_hot to 42.9 mA with 0.59 V across the cascode (schematic, 78 ohm), and the higher LP load raised the LP efficiency at tt by four points, because the LP cell was short of current on its old load line. Both cost HP output, because in HP mode the off LP cell now hangs on a larger swing: with the LP tap at 30 turns, the off LP cell's inner node rose to 1.60 V at tt, beyond the reach of its clamp, whose detector sees no trough on a node that does not swing. The 1400 um cascode alone did the same on the old tap, 1.58 V at tt and 1.62 V at ff_cold, because a wider cascode pumps its source higher for the same subthreshold current. A three times wider LP clamp (2400 um, 240 um detector) on the moved tap gave 1.59 V at tt and 1.60 V at ff_cold (stress, extracted). The LP cell therefore keeps its 500 um cascode and its tap, and the LP rows at ss_hot and ss_cold stay on the pending list until the off cell's inner node is held by other means.

Model blocks without the clamp
------------------------------

The first CI run with the clamp simulated from its extraction stopped the model bench at tt: the transistor reference's P1dB input had moved to 1.01 dBm, and its ramp ended at 3 dBm, short of the 2 dB past compression over which the model's error is read. With the ramp taken to 4 dBm the bench ran, but the model's largest ramp error was 0.58 dB, at -12 dBm, where the blocks gave 3.57 dBm and the reference 2.99 dBm, and the model's P1dB was 14.56 dBm against the reference's 15.20 dBm (`signoff sim` of the model at tt on 9c21b9d with the ramp to 4 dBm, extracted core and clamp). The cause was the block decks (model/blocks/slice.sp), which held the slice, the core and the output network but not the inner-node clamp that the reference's macro netlist carries. With the clamp and its straps added to the block decks the largest ramp error is 0.15 dB, the model's P1dB is 15.13 dBm and its output at 0 dBm available is within 0.15 dB of the reference (`signoff sim` of the model at tt on the tree committed as 583ce6d, and the same in the CI run of 583ce6d, extracted core and clamp). The schematic clamp had moved the reference by much less (the model agreed with it within 0.05 dB at 0 dBm available, `signoff sim` of the model at tt with the clamp's schematic, extracted core), so the drawn clamp loads the chain at small signal more than its schematic does; which of its parts does this was not traced.

Calibration ERR at a code boundary
----------------------------------

At tt with VPA at 1.7796 V, a legal and steady supply, the calibration ended with ERR high and both cells off (0.031 mA in each mode), while 1.7795 V gave HP code 33 (16.34 mA) and 1.7797 V code 32 (15.72 mA) without ERR (`signoff sim` of cal at each step on 2ef9542, extracted core and clamp). The HP threshold at 1.7796 V lies within a few hundredths of an LSB of the boundary between codes 32 and 33. The search ended with a final-code check at code + 1, where the replica had to read above IREF, and one at the final code, where it had to read below. Whichever way bit 0 went, one of the two checks read again the very code on which bit 0 had been decided, and a replica that moves by 1 to 2% of an LSB between the two readings, well inside the quarter-LSB settling budget, or comparator noise, turns that reading the other way.

The checks now run with the half-weight element on, at code + 1.5 and code - 0.5. The threshold lies between the final code and the next, so neither reading comes within half an LSB of it, and a calibration that passes both leaves its current within one LSB of the threshold at the time of the checks. The same steps then end without ERR, with code 33 at 1.7794 and 1.7795 V and code 32 from 1.7796 to 1.7798 V, at 15.72 to 16.34 mA (HP) and 3.98 mA (LP), and the tt figures of cal are unchanged (15.92 and 4.03 mA, residuals at the strobes 0.009 and 0.029 LSB; `signoff sim` of cal at tt on the mended tree). The DAC level deck now also sweeps each DAC with its half-weight element on, so that the residuals of the two checks are read against their own settled levels. With VPA rising from 0 to 1.8 V between 2 and 7 us after EN (cal_vpa at tt, mended tree) the calibration ends without ERR on codes 32 and 37, at 15.92 and 4.03 mA; cal_vpa was not run at the other corners. The cal rows cal_step_err, cal_step_iq_hp and cal_step_iq_lp keep the steps, and the logic testbench moves the threshold by 0.02 LSB across a code boundary after bit 0 in each search and each direction.

Winding sections at Q of 7
--------------------------

Every section of the autotransformer had Q of 7.0 at 1.8 GHz, not 10: the two 1.693 nH primary sections carried 2.74 ohm and the four 3.2 pH sections 5.17 mohm (tap_z, `signoff sim` at tt on f6d7654, section1_q to section6_q 7.00, 7.00, 6.99, 6.99, 7.00, 7.00). When the winding was retuned from 4.57 to 3.20 pH per turn squared, the inductors were scaled and the series resistors of the old inductors were kept, and no bench printed a section's Q. The quiescent-current probe of the benches reads each primary half across its series resistor, so it carried the same 2.74 ohm.

Each inductor and resistor of the winding is now written from the turns, the inductance per turn squared, the frequency and Q (R = 2 pi f L / Q, 1.915 ohm and 3.62 mohm), so that a retuning carries the resistors, and the probe's resistance is the same formula for the primary, which a unit test holds equal to the schematic's. tap_z prints Q of 10.00 for every section, and the rows winding_q_low and winding_q_high keep it. With nothing else changed (`signoff sim` of each bench on the mended tree, extracted core and clamp): hp_pae at tt gives 14.75 dBm and 20.19% (14.59 dBm and 19.41% before, CI run of 583ce6d) and at ss_hot 10.47% (10.13%), lp_pae at tt 10.34% (9.98%), the LP output with +12 dBm available at ss_cold 9.95 dBm (9.82 dBm, still short of 10 dBm), chip at tt 14.59 dBm (14.49 dBm), the model's P1dB at tt 15.37 dBm (15.13 dBm) with model_agreement 0.149 dB, the sweep's saturated output at tt 17.02 dBm (16.83 dBm), and cal at tt 15.93 and 4.03 mA, as before. The lower loss swings the drains further: the largest sg13_lv stress is 1.352 V at tt, 1.340 V at ss_hot, 1.452 V at ss_cold and 1.449 V at ff_cold (1.35, 1.34, 1.45 and 1.44 V before), and the largest sg13_hv stress 2.18 V at tt, 2.18 V at ss_hot, 2.20 V at ss_cold and 2.22 V at ff_cold, each within its rating. The CI run of 5c70738 gave the same figures at tt, and at ff_cold it puts hp_pae at 25.05% (24.03% before), the first corner at which that row is met. Into a 2:1 VSWR at tt the worst sg13_lv peak is 1.42 V and the worst sg13_hv 2.53 V (stress_vswr, `signoff sim` on 5c70738; 1.41 and 2.46 V before).
