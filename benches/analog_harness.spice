* jactap_analog with its logic inputs at rail levels, for the benches that do not run the logic
* mode = 1 selects the high-power cell, 0 the low-power cell; chp and clp are the trimmed codes

.param mode=1 chp=0 clp=0 hhalf=0 lhalf=0

VPA vpa 0 {vdd}
V12 v12 0 {v12}

* the reference is drawn from the 1.2 V rail, so its power is counted there
IREF v12 iref 50u

VHPON hp_on 0 {v12*mode}
VHPOFF hp_off 0 {v12*(1-mode)}
VLPON lp_on 0 {v12*(1-mode)}
VLPOFF lp_off 0 {v12*mode}
VHOLDH hold_hp 0 {v12}
VHOLDL hold_lp 0 {v12}
VSENSE sense_on 0 0
VSTROBE strobe 0 0
VH5 ch5 0 {v12*mode*(floor(chp/32)-2*floor(chp/64))}
VH4 ch4 0 {v12*mode*(floor(chp/16)-2*floor(chp/32))}
VH3 ch3 0 {v12*mode*(floor(chp/8)-2*floor(chp/16))}
VH2 ch2 0 {v12*mode*(floor(chp/4)-2*floor(chp/8))}
VH1 ch1 0 {v12*mode*(floor(chp/2)-2*floor(chp/4))}
VH0 ch0 0 {v12*mode*(chp-2*floor(chp/2))}
VHH chh 0 {v12*mode*hhalf}
VL5 cl5 0 {v12*(1-mode)*(floor(clp/32)-2*floor(clp/64))}
VL4 cl4 0 {v12*(1-mode)*(floor(clp/16)-2*floor(clp/32))}
VL3 cl3 0 {v12*(1-mode)*(floor(clp/8)-2*floor(clp/16))}
VL2 cl2 0 {v12*(1-mode)*(floor(clp/4)-2*floor(clp/8))}
VL1 cl1 0 {v12*(1-mode)*(floor(clp/2)-2*floor(clp/4))}
VL0 cl0 0 {v12*(1-mode)*(clp-2*floor(clp/2))}
VLH clh 0 {v12*(1-mode)*lhalf}

xdut rfin_p rfin_n rfout_p rfout_n vpa v12 0 iref
+ hp_on hp_off lp_on lp_off hold_hp hold_lp sense_on strobe
+ ch5 ch4 ch3 ch2 ch1 ch0 chh cl5 cl4 cl3 cl2 cl1 cl0 clh cmp jactap_analog

* iq_probe comes from benches/lib/iq_probe.spice, included by the deck
xiq xdut.xtransformer.ctap xdut.xtransformer.n3 xdut.xtransformer.n4 xdut.xtransformer.wtap_hp_p iq iq_probe
