cal: calibration from enable with the rf input idle, then the quiescent current in each mode
.include $ROOT/spice/jactap_analog.spice
.include $ROOT/spice/jactap.spice
.include $ROOT/benches/lib/iq_probe.spice
.model cal_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/cal_ctrl_cosim.vvp"]
.param iref=50u

VPA vpa 0 {vdd}
V12 v12 0 {v12}
IREF v12 iref {iref}

RSP 0 rfin_p 25
RSN 0 rfin_n 25
RL rfout_p rfout_n 50

* 2 MHz clock, enable and mode through 100 ohm with 2 ns edges
VCLK clk_s 0 PULSE(0 {v12} 100n 2n 2n 248n 500n)
VEN en_s 0 PWL(0 0 200n 0 202n {v12})
VMODE mode_s 0 PWL(0 {v12} 21u {v12} 21.002u 0)
RCLK clk_s clk 100
REN en_s en 100
RMODE mode_s mode 100

xdut rfin_p rfin_n rfout_p rfout_n vpa v12 0 iref clk en mode ready err jactap
xiq xdut.xanalog.xtransformer.ctap xdut.xanalog.xtransformer.n3 xdut.xanalog.xtransformer.n4 xdut.xanalog.xtransformer.wtap_hp_p iq iq_probe

* Settled DAC voltage of every code, from four copies of the DAC, each holding one quarter of the
* codes for 1.4 us apiece in Gray order. A copy stepped through every code at 300 ns had not settled
* after multi-bit changes. The copies have their own rail, so the rail power is untouched, and in
* mismatch samples their own draw, so there the residual also holds the difference between the DACs.
VPROBE v12p 0 {v12}
VPH ph 0 0
VPZ pz 0 0
VPO po 0 {v12}
VPG0 pg0 0 PWL(0 0 2u 0 2.001u {v12} 4.8u {v12} 4.801u 0 7.6u 0 7.601u {v12} 10.4u {v12} 10.401u 0 13.2u 0 13.201u {v12} 16u {v12} 16.001u 0 18.8u 0 18.801u {v12} 21.6u {v12} 21.601u 0)
VPG1 pg1 0 PWL(0 0 3.4u 0 3.401u {v12} 9u {v12} 9.001u 0 14.6u 0 14.601u {v12} 20.2u {v12} 20.201u 0)
VPG2 pg2 0 PWL(0 0 6.2u 0 6.201u {v12} 17.4u {v12} 17.401u 0)
VPG3 pg3 0 PWL(0 0 11.8u 0 11.801u {v12})
xprobe0 v12p 0 iref pz pz pg3 pg2 pg1 pg0 ph vb_probe0 bias_dac
xprobe1 v12p 0 iref pz po pg3 pg2 pg1 pg0 ph vb_probe1 bias_dac
xprobe2 v12p 0 iref po pz pg3 pg2 pg1 pg0 ph vb_probe2 bias_dac
xprobe3 v12p 0 iref po po pg3 pg2 pg1 pg0 ph vb_probe3 bias_dac
* breakpoints at the sampling times, so that no sample is interpolated across a code change
VTICK tick 0 PULSE(0 1 1.98u 1n 1n 10n 1.4u)
RTICK tick 0 1k

.control
set num_threads=1
set noaskquit
tran 1n 25u

* switch-on and strobe waveforms for the post-processing
set wr_singlescale
set wr_vecnames
let iq = v(iq)
let code_hp_level = (32*v(xdut.code_hp5) + 16*v(xdut.code_hp4) + 8*v(xdut.code_hp3) + 4*v(xdut.code_hp2) + 2*v(xdut.code_hp1) + v(xdut.code_hp0))/v(v12)
let code_lp_level = (32*v(xdut.code_lp5) + 16*v(xdut.code_lp4) + 8*v(xdut.code_lp3) + 4*v(xdut.code_lp2) + 2*v(xdut.code_lp1) + v(xdut.code_lp0))/v(v12)
wrdata cal_wave.txt iq v(xdut.xanalog.vb_hp) v(xdut.xanalog.vb_lp) v(xdut.strobe) v(ready) v(xdut.hp_on) v(xdut.hp_off) v(xdut.lp_on) v(xdut.lp_off) code_hp_level code_lp_level

compose grays values 0 1 3 2 6 7 5 4 12 13 15 14 10 11 9 8
let step = 0
while step < 16
  let at_end = 0.6u + 1.4u*(step + 1) - 20n
  let gray = grays[$&step]
  meas tran probe0 find v(vb_probe0) at=$&at_end
  meas tran probe1 find v(vb_probe1) at=$&at_end
  meas tran probe2 find v(vb_probe2) at=$&at_end
  meas tran probe3 find v(vb_probe3) at=$&at_end
  let code = gray
  echo "dac_point $&code $&probe0"
  let code = gray + 16
  echo "dac_point $&code $&probe1"
  let code = gray + 32
  echo "dac_point $&code $&probe2"
  let code = gray + 48
  echo "dac_point $&code $&probe3"
  let step = step + 1
end
meas tran t_en when v(en)=0.6 rise=1
meas tran t_ready when v(ready)=0.6 rise=1
meas tran t_mode when v(mode)=0.6 fall=1
echo "mode_change $&t_mode"

let prail = -i(VPA)*v(vpa) - i(V12)*v(v12)
* Fixed windows, 2.6 us after the HP gate is released at READY and 2.5 us after the LP gate is
* released by the fall of MODE, so that a run whose cells stay off still gives its currents.
let t1 = 20.2u
let t2 = t1 + 0.2u
meas tran iq_hp avg iq from=$&t1 to=$&t2
let t3 = 24.6u
let t4 = t3 + 0.2u
meas tran iq_lp avg iq from=$&t3 to=$&t4
meas tran p_lp avg prail from=$&t3 to=$&t4
echo "settled_window hp $&t1 $&t2"
echo "settled_window lp $&t3 $&t4"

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
let iq_hp_err_pct = 100*(iq_hp/(16m*iref/50u) - 1)
let iq_lp_err_pct = 100*(iq_lp/(4m*iref/50u) - 1)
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
