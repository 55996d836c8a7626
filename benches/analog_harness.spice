* jactap_analog with its logic inputs at rail levels, for the benches that do not run the logic
* mode = 1 selects the high-power cell, 0 the low-power cell; chp and clp are the trimmed codes

.param mode=1 chp=0 clp=0 hhalf=0 lhalf=0

* vpa is the board's supply, and the macro's pin sits behind the package line
VPA vpa 0 {vdd}
.include lib/package.spice
xpackage vpa vpa_pin package_line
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
VBYPASSH bypass_hp 0 0
VBYPASSL bypass_lp 0 0
* each code bit from the trimmed code plus an offset source held at 0 V; the DAC level deck sweeps
* the offset with dc, so that each code starts from the previous code's solution; the sum is
* rounded, so a swept value a little off its integer still gives that code's bits
.func code_bit(x, k) {floor(floor(x+0.5)/2^k) - 2*floor(floor(x+0.5)/2^(k+1))}
VHCODE hcode 0 0
VLCODE lcode 0 0
BH5 ch5 0 V={v12*mode}*code_bit(v(hcode)+{chp}, 5)
BH4 ch4 0 V={v12*mode}*code_bit(v(hcode)+{chp}, 4)
BH3 ch3 0 V={v12*mode}*code_bit(v(hcode)+{chp}, 3)
BH2 ch2 0 V={v12*mode}*code_bit(v(hcode)+{chp}, 2)
BH1 ch1 0 V={v12*mode}*code_bit(v(hcode)+{chp}, 1)
BH0 ch0 0 V={v12*mode}*code_bit(v(hcode)+{chp}, 0)
VHH chh 0 {v12*mode*hhalf}
BL5 cl5 0 V={v12*(1-mode)}*code_bit(v(lcode)+{clp}, 5)
BL4 cl4 0 V={v12*(1-mode)}*code_bit(v(lcode)+{clp}, 4)
BL3 cl3 0 V={v12*(1-mode)}*code_bit(v(lcode)+{clp}, 3)
BL2 cl2 0 V={v12*(1-mode)}*code_bit(v(lcode)+{clp}, 2)
BL1 cl1 0 V={v12*(1-mode)}*code_bit(v(lcode)+{clp}, 1)
BL0 cl0 0 V={v12*(1-mode)}*code_bit(v(lcode)+{clp}, 0)
VLH clh 0 {v12*(1-mode)*lhalf}

xdut rfin_p rfin_n rfout_p rfout_n vpa_pin v12 0 iref
+ hp_on hp_off lp_on lp_off hold_hp hold_lp sense_on strobe
+ ch5 ch4 ch3 ch2 ch1 ch0 chh cl5 cl4 cl3 cl2 cl1 cl0 clh cmp bypass_hp bypass_lp jactap_analog

* iq_probe comes from benches/lib/iq_probe.spice, included by the deck
xiq xdut.xtransformer.ctap xdut.xtransformer.n3 xdut.xtransformer.n4 xdut.xtransformer.wtap_hp_p iq iq_probe
