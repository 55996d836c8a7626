cal: calibration from enable with the rf input idle, then the quiescent current in each mode
.include $ROOT/spice/jactap_analog.spice
.include $ROOT/spice/jactap.spice
.model cal_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/cal_ctrl_cosim.vvp"]

VPA vpa 0 {vdd}
V12 v12 0 {v12}
IREF v12 iref 50u

RSP 0 rfin_p 50
RSN 0 rfin_n 50
RL rfout_p rfout_n 50

* 2 MHz clock, enable and mode through 100 ohm with 2 ns edges
VCLK clk_s 0 PULSE(0 {v12} 100n 2n 2n 248n 500n)
VEN en_s 0 PWL(0 0 200n 0 202n {v12})
VMODE mode_s 0 PWL(0 {v12} 18.5u {v12} 18.502u 0)
RCLK clk_s clk 100
REN en_s en 100
RMODE mode_s mode 100

xdut rfin_p rfin_n rfout_p rfout_n vpa v12 0 iref clk en mode ready err jactap

.control
set num_threads=1
set noaskquit
tran 1n 23u
meas tran t_en when v(en)=0.6 rise=1
meas tran t_ready when v(ready)=0.6 rise=1

let iq = (v(vpa) - v(xdut.xanalog.xtransformer.n3))/2.74 + (v(xdut.xanalog.xtransformer.n4) - v(xdut.xanalog.tap_hp_p))/2.74
let prail = -i(VPA)*v(vpa) - i(V12)*v(v12)
* fixed windows, 2 us after READY (15.6 us) and 2 us after the LP cell comes on (20.1 us), so that a run
* whose cells stay off still gives its currents
let t1 = 17.6u
let t2 = t1 + 0.2u
meas tran iq_hp avg iq from=$&t1 to=$&t2
let t3 = 22.1u
let t4 = t3 + 0.2u
meas tran iq_lp avg iq from=$&t3 to=$&t4
meas tran p_lp avg prail from=$&t3 to=$&t4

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
let vt = v(v12)[0]/2
let code_hp = 32*(h5 gt vt) + 16*(h4 gt vt) + 8*(h3 gt vt) + 4*(h2 gt vt) + 2*(h1 gt vt) + (h0 gt vt)
let code_lp = 32*(l5 gt vt) + 16*(l4 gt vt) + 8*(l3 gt vt) + 4*(l2 gt vt) + 2*(l1 gt vt) + (l0 gt vt)
let err_flag = err_level gt vt

let done_us = (t_ready - t_en)*1e6
let iq_hp_ma = iq_hp*1e3
let iq_lp_ma = iq_lp*1e3
let iq_hp_err_pct = 100*(iq_hp/16m - 1)
let iq_lp_err_pct = 100*(iq_lp/4m - 1)
* the logic is a co-simulated model that draws no current, so an estimate of its power is added
let logic_mw = 0.1
let lp_idle_mw = p_lp*1e3 + logic_mw
echo "done_us = $&done_us"
echo "code_hp = $&code_hp"
echo "code_lp = $&code_lp"
echo "err_flag = $&err_flag"
echo "iq_hp_ma = $&iq_hp_ma"
echo "iq_lp_ma = $&iq_lp_ma"
echo "iq_hp_err_pct = $&iq_hp_err_pct"
echo "iq_lp_err_pct = $&iq_lp_err_pct"
echo "lp_idle_mw = $&lp_idle_mw"
.endc
.end
