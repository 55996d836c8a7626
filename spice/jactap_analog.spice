* jactap analog blocks

.subckt jactap_analog RFIN_P RFIN_N RFOUT_P RFOUT_N VPA V12 VSS IREF
+ HP_ON HP_OFF LP_ON LP_OFF HOLD_HP HOLD_LP SENSE_ON STROBE
+ CODE_HP5 CODE_HP4 CODE_HP3 CODE_HP2 CODE_HP1 CODE_HP0 HALF_HP
+ CODE_LP5 CODE_LP4 CODE_LP3 CODE_LP2 CODE_LP1 CODE_LP0 HALF_LP CMP BYPASS_HP BYPASS_LP

* driver slices and the master reference diode
xdriver RFIN_P RFIN_N IREF HP_ON LP_ON hpin_p hpin_n lpin_p lpin_n V12 VSS driver

* gate bias of each cell
xdac_hp V12 VSS IREF CODE_HP5 CODE_HP4 CODE_HP3 CODE_HP2 CODE_HP1 CODE_HP0 HALF_HP vb_hp bias_dac
xdac_lp V12 VSS IREF CODE_LP5 CODE_LP4 CODE_LP3 CODE_LP2 CODE_LP1 CODE_LP0 HALF_LP vb_lp bias_dac

* cascode cells, switches and replicas
xcore VSS tap_hp_p tap_hp_n tap_lp_p tap_lp_n vcg ghp_p ghp_n glp_p glp_n
+ xhp_p xhp_n xlp_p xlp_n HP_OFF LP_OFF vb_hp vb_lp vcgrhp vcgrlp HOLD_HP HOLD_LP repd xrhp xrlp pa_core

* coupling, gate bias feeds, bleeds and cascode gate feed
xfeed VPA VSS hpin_p hpin_n lpin_p lpin_n vb_hp vb_lp ghp_p ghp_n glp_p glp_n vcg
+ xhp_p xhp_n xlp_p xlp_n vcgrhp vcgrlp xrhp xrlp BYPASS_HP BYPASS_LP pa_feed

* inner-node clamps beside the core
* Each wire load is a 150 um Metal3 strap 10 um wide from the core edge to the clamp
* (1.3 ohm, 18 fF of area and about 30 fF of fringe), taken as 1.5 ohm and 50 fF; the strap
* is not drawn, and the clamp's own wiring comes with its extraction.
RWCL1 xhp_p clamp_hp_p 1.5
RWCL2 xhp_n clamp_hp_n 1.5
RWCL3 xlp_p clamp_lp_p 1.5
RWCL4 xlp_n clamp_lp_n 1.5
CWCL1 clamp_hp_p VSS 50f
CWCL2 clamp_hp_n VSS 50f
CWCL3 clamp_lp_p VSS 50f
CWCL4 clamp_lp_n VSS 50f
xclamp clamp_hp_p clamp_hp_n clamp_lp_p clamp_lp_n HP_ON LP_ON V12 VSS inner_clamp

* replica current against IREF
xsense VPA V12 VSS repd IREF SENSE_ON STROBE CMP sense

* centre-tap termination and damped decoupling on VPA, which is the winding's centre tap
xvpanet VPA VSS vpa_network

* output network, kept outside the drawn core
xtransformer RFOUT_P RFOUT_N tap_hp_p tap_hp_n tap_lp_p tap_lp_n VPA VSS autotransformer

.ends jactap_analog
