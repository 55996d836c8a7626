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
VMODE mode_s 0 PWL(0 {v12} 18.5u {v12} 18.502u 0)
RCLK clk_s clk 100
REN en_s en 100
RMODE mode_s mode 100

xdut rfin_p rfin_n rfout_p rfout_n vpa v12 0 iref clk en mode ready err jactap
xiq xdut.xanalog.xtransformer.ctap xdut.xanalog.xtransformer.n3 xdut.xanalog.xtransformer.n4 xdut.xanalog.xtransformer.wtap_hp_p iq iq_probe

* Settled DAC voltage of every code, from a copy of the DAC stepped through its codes every
* 300 ns. It has its own rail, so the rail power is untouched, and in mismatch samples its own
* draw, so there the residual also holds the difference between the two DACs.
VPROBE v12p 0 {v12}
VP5 p5 0 PULSE(0 {v12} 9.9u 1n 1n 9.599u 19.2u)
VP4 p4 0 PULSE(0 {v12} 5.1u 1n 1n 4.799u 9.6u)
VP3 p3 0 PULSE(0 {v12} 2.7u 1n 1n 2.399u 4.8u)
VP2 p2 0 PULSE(0 {v12} 1.5u 1n 1n 1.199u 2.4u)
VP1 p1 0 PULSE(0 {v12} 0.9u 1n 1n 0.599u 1.2u)
VP0 p0 0 PULSE(0 {v12} 0.6u 1n 1n 0.299u 0.6u)
VPH ph 0 0
xprobe v12p 0 iref p5 p4 p3 p2 p1 p0 ph vb_probe bias_dac
* breakpoints at the sampling times, so that no sample is interpolated across a code change
VTICK tick 0 PULSE(0 1 0.58u 1n 1n 10n 300n)
RTICK tick 0 1k

.control
set num_threads=1
set noaskquit
tran 1n 23u

* switch-on and strobe waveforms for the post-processing
set wr_singlescale
set wr_vecnames
let iq = v(iq)
let code_hp_level = (32*v(xdut.code_hp5) + 16*v(xdut.code_hp4) + 8*v(xdut.code_hp3) + 4*v(xdut.code_hp2) + 2*v(xdut.code_hp1) + v(xdut.code_hp0))/v(v12)
let code_lp_level = (32*v(xdut.code_lp5) + 16*v(xdut.code_lp4) + 8*v(xdut.code_lp3) + 4*v(xdut.code_lp2) + 2*v(xdut.code_lp1) + v(xdut.code_lp0))/v(v12)
wrdata cal_wave.txt iq v(xdut.xanalog.vb_hp) v(xdut.xanalog.vb_lp) v(xdut.strobe) v(ready) v(xdut.hp_on) v(xdut.hp_off) v(xdut.lp_on) v(xdut.lp_off) code_hp_level code_lp_level

let code = 0
while code < 64
  let at_end = 0.3u*(code + 2) - 20n
  meas tran probe_v find v(vb_probe) at=$&at_end
  echo "dac_point $&code $&probe_v"
  let code = code + 1
end
meas tran t_en when v(en)=0.6 rise=1
meas tran t_ready when v(ready)=0.6 rise=1

let prail = -i(VPA)*v(vpa) - i(V12)*v(v12)
* fixed windows, 2.5 us after the HP gate is released (15.1 us) and 2 us after the LP gate is
* released (20.1 us), so that a run whose cells stay off still gives its currents
let t1 = 17.6u
let t2 = t1 + 0.2u
meas tran iq_hp avg iq from=$&t1 to=$&t2
let t3 = 22.1u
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
shell tclsh $ROOT/benches/cal_post.tcl
.endc
.end
