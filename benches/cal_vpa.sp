cal_vpa: calibration from enable while the pa supply ramps up, then the quiescent current in each mode
.include $ROOT/spice/jactap_analog.spice
.include $ROOT/spice/jactap.spice
.include $ROOT/benches/lib/iq_probe.spice

* VPA rises from 0 over 5 us, starting 2 us after EN, so the HP search begins on a starved replica
* vpa is the board's supply, and the macro's pin sits behind the package line
VPA vpa 0 PWL(0 0 2.2u 0 7.2u {vdd})
.include $ROOT/benches/lib/package.spice
xpackage vpa vpa_pin package_line
V12 v12 0 {v12}
IREF v12 iref 50u

RSP 0 rfin_p 25
RSN 0 rfin_n 25
RL rfout_p rfout_n 50

VCLK clk_s 0 PULSE(0 {v12} 100n 2n 2n 248n 500n)
VEN en_s 0 PWL(0 0 200n 0 202n {v12})
VMODE mode_s 0 PWL(0 {v12} 21u {v12} 21.002u 0)
RCLK clk_s clk 100
REN en_s en 100
RMODE mode_s mode 100

xdut rfin_p rfin_n rfout_p rfout_n vpa_pin v12 0 iref clk en mode ready err jactap
xiq xdut.xanalog.xtransformer.ctap xdut.xanalog.xtransformer.n3 xdut.xanalog.xtransformer.n4 xdut.xanalog.xtransformer.wtap_hp_p iq iq_probe

.control
set num_threads=1
set noaskquit
tran 1n 25u

* currents in the same windows as the cal bench, whether or not the cells come on
let iq = v(iq)
let t1 = 20.2u
let t2 = t1 + 0.2u
meas tran iq_hp avg iq from=$&t1 to=$&t2
let t3 = 24.6u
let t4 = t3 + 0.2u
meas tran iq_lp avg iq from=$&t3 to=$&t4

meas tran h5 find v(xdut.code_hp5) at=$&t1
meas tran h4 find v(xdut.code_hp4) at=$&t1
meas tran h3 find v(xdut.code_hp3) at=$&t1
meas tran h2 find v(xdut.code_hp2) at=$&t1
meas tran h1 find v(xdut.code_hp1) at=$&t1
meas tran h0 find v(xdut.code_hp0) at=$&t1
meas tran l5 find v(xdut.code_lp5) at=$&t3
meas tran l4 find v(xdut.code_lp4) at=$&t3
meas tran l3 find v(xdut.code_lp3) at=$&t3
meas tran l2 find v(xdut.code_lp2) at=$&t3
meas tran l1 find v(xdut.code_lp1) at=$&t3
meas tran l0 find v(xdut.code_lp0) at=$&t3
meas tran err_level find v(err) at=$&t3
meas tran ready_level find v(ready) at=$&t3
let vt = v(v12)[0]/2
let code_hp = 32*(h5 gt vt) + 16*(h4 gt vt) + 8*(h3 gt vt) + 4*(h2 gt vt) + 2*(h1 gt vt) + (h0 gt vt)
let code_lp = 32*(l5 gt vt) + 16*(l4 gt vt) + 8*(l3 gt vt) + 4*(l2 gt vt) + 2*(l1 gt vt) + (l0 gt vt)
let err_flag = err_level gt vt
let ready_flag = ready_level gt vt

let iq_hp_ma = iq_hp*1e3
let iq_lp_ma = iq_lp*1e3
echo "err_flag = $&err_flag"
echo "ready_flag = $&ready_flag"
echo "code_hp = $&code_hp"
echo "code_lp = $&code_lp"
echo "iq_hp_ma = $&iq_hp_ma"
echo "iq_lp_ma = $&iq_lp_ma"
.endc
.end
