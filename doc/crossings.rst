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

Running
-------

The crossings are defined in ``crossings/crossings.toml``, which includes the project's sign-off configuration and adds the six corners. It lies outside ``signoff/``, so CI never runs it. The specification's rows come with the include, and ``signoff sim`` judges every row of the bench at the crossing given. One run is made with::

    signoff sim crossings/crossings.toml cal --corner ss_bcs --samples 0

``--samples 0`` leaves out the 20-seed mismatch rows of cal, which are asked at tt only.

``make crossings`` runs every bench at every crossing and writes ``build/crossings/table.md``. Two runs of one bench share a signoff folder, so each bench is one make target that takes its crossings in turn, and the targets run two at a time. The table fails the target when a run crashed, printed no figure or left a row unmeasured. A row that is missed is printed as missed and does not fail the target.

Results
-------

The figures below are from one ``make crossings`` run on commit af2566b of the design, with every block simulated from its schematic netlist (no block is drawn yet) and the logic co-simulated in cal. Each figure is from one run of the bench named in its row, at the crossing of its column. lp_idle is set at tt only and is given for information. The main row was not run at the crossings, because its chip bench takes about 27 minutes a corner.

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
   * - hp_pae
     - hp_pae
     - 25% min
     - 17.75%, missed
     - 18.22%, missed
     - 11.82%, missed
     - 22.68%, missed
     - 18.54%, missed
     - 17.07%, missed
   * - HP output at 0 dBm available
     - hp_pae
     - (information)
     - 13.89 dBm
     - 14.04 dBm
     - 10.92 dBm
     - 16.16 dBm
     - 14.09 dBm
     - 13.76 dBm
   * - HP code of the bench trim
     - hp_pae
     - (information)
     - 33
     - 32
     - 37
     - 29
     - 27
     - 39
   * - iq_hp
     - cal
     - 14.72 to 17.28 mA
     - 16.37 mA, met
     - 16.72 mA, met
     - 16.27 mA, met
     - 16.77 mA, met
     - 16.76 mA, met
     - 16.49 mA, met
   * - iq_lp
     - cal
     - 3.68 to 4.32 mA
     - 4.12 mA, met
     - 4.04 mA, met
     - 4.15 mA, met
     - 4.18 mA, met
     - 4.03 mA, met
     - 4.16 mA, met
   * - code_hp, code_lp after calibration
     - cal
     - (information)
     - 33, 33
     - 32, 31
     - 36, 36
     - 29, 29
     - 27, 26
     - 39, 39
   * - cal_time
     - cal
     - 20 us max
     - 15.40 us, met
     - 15.40 us, met
     - 15.40 us, met
     - 15.40 us, met
     - 15.40 us, met
     - 15.40 us, met
   * - lp_idle (set at tt)
     - cal
     - 22 mW max
     - 19.23 mW, met
     - 19.54 mW, met
     - 17.58 mW, met
     - 21.55 mW, met
     - 19.82 mW, met
     - 19.02 mW, met
   * - lp_pae at 10 dBm output
     - lp_pae
     - 8% min
     - 11.74%, met
     - 12.04%, met
     - 10 dBm not reached, missed
     - 11.96%, met
     - 12.91%, met
     - 10.14%, met
   * - LP output and input available
     - lp_pae
     - (information)
     - 9.99, 2.49 dBm
     - 9.97, 2.08 dBm
     - 9.01, 11.97 dBm
     - 10.00, -0.62 dBm
     - 10.00, 0.84 dBm
     - 9.99, 4.28 dBm



Misses
------

hp_pae misses its 25% at every crossing, as it does at the locked corners. The cause is the one recorded for those corners: the cascode stack leaves about 0.75 V of drain swing, and the driver takes about 49 mW. The lowest figure is at ff_hot_low, where the HP output falls to 10.92 dBm at 0 dBm available. That is close to the 10.58 dBm that the same bench gives at ss_hot, so at 1.6 V and 105 C the fast devices do not recover the output. The driver swing on 1.08 V and the cascode headroom at 1.6 V set it. The main row (14 dBm from the chip bench) is therefore expected to miss at ff_hot_low as well.

lp_pae at ff_hot_low gives no efficiency, because the LP output saturates at 9.01 dBm with +11.97 dBm available and the input search cannot reach 10.0 dBm. The LP slice on 1.08 V at 105 C gives its cell too little swing, as at ss_hot.

The calibration holds at every crossing. Both quiescent currents stay within 8% of their targets, both codes stay clear of 0 and 63 (ERR low), and READY rises 15.4 us after EN.
