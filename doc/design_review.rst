Design review
=============

The plan was reviewed before design work began. Each finding below was fixed in the plan. No circuit exists yet, so none of the runs named in the last column has been made, and every one of them is listed in the pending list.

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The DAC pedestal diode at the cell's own density put the needed code below zero, and Iq came out 13 to 35% high.
     - serious
     - Pedestal diode at one eighth of the density, about 80 mV below the typical target, so typical lands near code 32.
     - cal prints code_hp and code_lp at every corner (not built)
   * - R2
     - A high-voltage cascode at the comparator input could not rise far enough at 1.08 V and -40 C, so every strobe read low.
     - serious
     - A diode-connected sg13_lv mirror feeds the latch, and the sg13_hv PMOS output cascode is biased from VPA.
     - cal at ss_cold and ss_hot (not built)
   * - R3
     - The off LP gate shared the driver node and saw 1.71 V gate to drain at full drive.
     - serious
     - One driver slice per cell, with the off slice biased off.
     - stress at 2.0 V and 1.32 V, +6 dBm, every corner (not built)
   * - R4
     - A held replica pulled the shared cascode gate net low and starved the other replica.
     - serious
     - Each replica cascode gate has its own 100 kohm feed from VPA and its own hold switch.
     - cal codes in range, chip output after READY (not built)
   * - R5
     - With cascode gates at 0.9 VPA the HP current clipped near 78 mA at ss_hot.
     - serious
     - Cascode gates at VPA, cascodes widened to 2200 um (HP) and 1050 um (LP).
     - sweep and hp_pae at ss_hot, stress (not built)
   * - R6
     - The driver could not give the HP gate its planned swing at 1.08 V.
     - serious
     - HP slice at 14 mA per side into about 38 ohm, LP slice in class AB.
     - hp_pae at ss_hot, lp_idle at tt (not built)
   * - R7
     - A truncating search errs by up to one LSB on one side.
     - serious
     - The reference is offset by half an LSB so that the search ends within half an LSB.
     - cal at ss_cold, the 20-seed mismatch run (not built)
   * - R8
     - CI needed about 295 core-minutes against 240.
     - serious
     - 5 kohm gate-bias resistors, the sweep as one ramp, faults aimed at short benches.
     - CPU table in the README (not built)
   * - R9
     - The first HP strobe came before the DAC node had settled.
     - minor
     - Two settling cycles after each cell is released.
     - cal done_us, codes against the DC trim search (not built)
   * - R10
     - The S-parameter bench sees only the differential mode.
     - minor
     - A common-mode step in each mode, with its decay printed.
     - stability prints cm_decay (not built)
   * - R11
     - The series loss resistors carry the DC drain current and cost HP headroom.
     - minor
     - Kept as the conservative model.
     - hp_pae, sweep (not built)
   * - R12
     - Replica mismatch came to 4.1% at 3 sigma against 3.9% budgeted.
     - minor
     - Replica from eight or more instances, budgeted over 20 seeds.
     - the 20-seed mismatch run (not built)
