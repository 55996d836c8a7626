Crossing corners
================

The four locked corners of jactap pair each device corner with the supply, temperature and passive corner that usually goes with it: slow devices at 1.6 V with worst-case passives, fast devices at 2.0 V, -40 C and best-case passives. A block can still fail where the specification's ranges allow a combination that none of the four corners contains. The crossings below cover those combinations. Each is simulated once, on the shortest bench of each block, outside CI.

Crossings
---------

VPA is the PA supply (the corner's ``vdd``) and V12 is the 1.2 V rail (the parameter ``v12``), as in the locked corners. Passives are the kit's rppd, rhigh and cmim corners (``res`` and ``cap``). The design contains no HBT, so the ``hbt`` corner stays typical.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - VPA
     - V12
     - Temperature
     - Passives
   * - sf
     - sf
     - 1.8 V
     - 1.2 V
     - 27 C
     - typical
   * - fs
     - fs
     - 1.8 V
     - 1.2 V
     - 27 C
     - typical
   * - ff_hot_low
     - ff
     - 1.6 V
     - 1.08 V
     - 105 C
     - typical
   * - ss_cold_high
     - ss
     - 2.0 V
     - 1.32 V
     - -40 C
     - typical
   * - ff_wcs
     - ff
     - 1.8 V
     - 1.2 V
     - 27 C
     - worst case
   * - ss_bcs
     - ss
     - 1.8 V
     - 1.2 V
     - 27 C
     - best case

The temperature and supply crossings keep typical passives, and the passive crossings keep 27 C and the nominal supplies, so that each crossing moves the devices against one other group of conditions. The device stress rows are judged at 2.0 V and 1.32 V at every locked corner and are not repeated here.

The benches and the blocks they cover:

.. list-table::
   :header-rows: 1

   * - Bench
     - Blocks
   * - hp_pae
     - driver, pa_core, pa_feed, autotransformer (HP mode)
   * - cal
     - bias_dac, sense and the calibration logic acting on them
   * - lp_pae
     - the LP cell and LP driver slice
   * - chip
     - the whole macro with the logic acting (main), run by ``signoff sim`` at each crossing apart from ``make crossings``

Running
-------

The crossings are defined in ``crossings/crossings.toml``, which includes the project's sign-off configuration and adds the six corners. It lies outside ``signoff/``, so CI never runs it. The specification's rows come with the include, and ``signoff sim`` judges every row of the bench at the crossing given. One run is made with::

    signoff sim crossings/crossings.toml cal --corner ss_bcs --samples 0

``--samples 0`` leaves out the 20-seed mismatch rows of cal, which are asked at tt only.

``make crossings`` runs every bench at every crossing and writes ``build/crossings/table.md``. Two runs of one bench share a signoff folder, so each bench is one make target that takes its crossings in turn, and the targets run two at a time. The table fails the target when a run crashed, printed no figure or left a row unmeasured. A row that is missed is printed as missed and does not fail the target.

Results
-------

The figures below are from one ``make crossings`` run on commit e975fea (hp_pae, cal and lp_pae), and from one ``signoff sim`` run of the chip bench at each crossing on the same commit, with the drawn PA core simulated from its reduced extraction and the other blocks from their schematics, and the logic co-simulated in cal and chip. Each figure is from one run of the bench named in its row, at the crossing of its column. lp_idle is set at tt only and is given for information. The earlier run of these crossings (commit af2566b, every block from its schematic, before the calibration repairs and the winding's retune) is replaced by this one. These runs predate the centre-tap network and the inner-node clamp and were not repeated on the present design.

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - Limit
     - sf
     - fs
     - ff_hot_low
     - ss_cold_high
     - ff_wcs
     - ss_bcs
   * - main
     - chip
     - 14 dBm min
     - 14.19 dBm, met
     - 14.22 dBm, met
     - 10.73 dBm, missed
     - 16.66 dBm, met
     - 14.05 dBm, met
     - 14.09 dBm, met
   * - HP code after calibration
     - chip
     - (information)
     - 33
     - 31
     - 36
     - 28
     - 26
     - 39
   * - hp_pae
     - hp_pae
     - 25% min
     - 18.84%, missed
     - 18.90%, missed
     - 11.71%, missed
     - 24.55%, missed
     - 18.98%, missed
     - 18.18%, missed
   * - HP output at 0 dBm available
     - hp_pae
     - (information)
     - 14.20 dBm
     - 14.19 dBm
     - 10.79 dBm
     - 16.61 dBm
     - 14.12 dBm
     - 14.08 dBm
   * - HP code of the bench trim
     - hp_pae
     - (information)
     - 33
     - 31
     - 36
     - 28
     - 26
     - 38
   * - iq_hp
     - cal
     - 14.72 to 17.28 mA
     - 16.24 mA, met
     - 15.94 mA, met
     - 16.00 mA, met
     - 16.04 mA, met
     - 15.93 mA, met
     - 16.35 mA, met
   * - iq_lp
     - cal
     - 3.68 to 4.32 mA
     - 4.07 mA, met
     - 4.06 mA, met
     - 4.03 mA, met
     - 4.12 mA, met
     - 4.02 mA, met
     - 3.97 mA, met
   * - code_hp, code_lp after calibration
     - cal
     - (information)
     - 33, 38
     - 31, 36
     - 36, 40
     - 28, 34
     - 26, 30
     - 39, 44
   * - cal_time
     - cal
     - 20 us max
     - 16.90 us, met
     - 16.90 us, met
     - 16.90 us, met
     - 16.90 us, met
     - 16.90 us, met
     - 16.90 us, met
   * - lp_idle (set at tt)
     - cal
     - 22 mW max
     - 19.27 mW, met
     - 19.71 mW, met
     - 17.52 mW, met
     - 21.57 mW, met
     - 19.92 mW, met
     - 18.81 mW, met
   * - HP settling within 2% after switch-on
     - cal
     - 0.5 us (plan)
     - 1.01 us
     - 0.96 us
     - 0.91 us
     - 1.04 us
     - 1.15 us
     - 0.84 us
   * - lp_pae at 10 dBm output
     - lp_pae
     - 8% min
     - 10.06%, met
     - 10.77%, met
     - 10 dBm not reached, missed
     - 11.38%, met
     - 11.99%, met
     - 7.08%, missed
   * - LP output and input available
     - lp_pae
     - (information)
     - 9.99, 4.44 dBm
     - 10.00, 3.75 dBm
     - 8.19, 12.00 dBm
     - 10.01, 0.32 dBm
     - 10.01, 2.31 dBm
     - 9.97, 6.75 dBm

Misses
------

main misses 14 dBm at ff_hot_low (10.73 dBm, chip) and holds at the other five crossings (14.05 to 16.66 dBm). ff_hot_low (fast devices at 1.6 V, 1.08 V and 105 C) gives about the output of ss_hot (9.99 dBm at that locked corner): the HP slice's swing on 1.08 V and the cascode's headroom at 1.6 V set the knee, and the fast devices do not recover it. The row stands on the pending list as jactap:spec:main does at ss_hot.

hp_pae misses its 25% at every crossing except ss_cold_high (24.55%), as it does at the locked corners, for the cause recorded there: the HP slice's power on the 1.2 V rail and the cascode's drop at the current peak.

lp_pae misses 8% at ss_bcs (slow devices at 1.8 V, 1.2 V and 27 C with best-case passives): 7.08%, because the LP chain needs +6.75 dBm available for 10 dBm (4.23 dBm at tt), and PAE subtracts that input power (4.7 of 9.9 mW) from the output, with 73.5 mW from the rails. The LP slice's load is an rppd resistor, whose best-case corner is its low value, so the slice's gain probably falls there together with the slow devices' transconductance; the slice's swing was not read from the waveforms of this run. On the earlier design this crossing gave 10.14% at 4.28 dBm available. It is listed on the pending list (crossing_lp_pae) and not mended: a mend changes the LP slice, which the sign-off run of this design has not covered.

lp_pae at ff_hot_low gives no efficiency, because the LP output saturates at 8.19 dBm with +12 dBm available and the input search cannot reach 10.0 dBm. The LP slice on 1.08 V at 105 C gives its cell too little swing, as at ss_hot.

The HP current settles within 2% in 0.84 to 1.15 us after switch-on at the crossings, against the 0.5 us of the plan (pending list, switch_on_settling). The calibration holds at every crossing: the HP current within 2.2% and the LP current within 3.0% of their targets.
