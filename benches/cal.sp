cal: calibration from enable with the rf input idle, then the quiescent current in each mode
.include $ROOT/spice/jactap_analog.spice
.include $ROOT/spice/jactap.spice
.include $ROOT/benches/lib/iq_probe.spice
.model cal_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/cal_ctrl_cosim.vvp"]
.param iref=50u

* vpa is the board's supply, and the macro's pin sits behind the package line
VPA vpa 0 {vdd}
.include $ROOT/benches/lib/package.spice
xpackage vpa vpa_pin package_line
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

xdut rfin_p rfin_n rfout_p rfout_n vpa_pin v12 0 iref clk en mode ready err jactap
xiq xdut.xanalog.xtransformer.ctap xdut.xanalog.xtransformer.n3 xdut.xanalog.xtransformer.n4 xdut.xanalog.xtransformer.wtap_hp_p iq iq_probe

* each cell's drain current from its tap wire loads, and the current of each inner-node clamp
.save all @r.xdut.xanalog.xtransformer.rw1[i] @r.xdut.xanalog.xtransformer.rw2[i]
+ @r.xdut.xanalog.xtransformer.rw3[i] @r.xdut.xanalog.xtransformer.rw4[i]
+ @r.xdut.xanalog.rwcl1[i] @r.xdut.xanalog.rwcl2[i] @r.xdut.xanalog.rwcl3[i] @r.xdut.xanalog.rwcl4[i]

.control
set num_threads=1
set noaskquit
* steps of up to 5 ns give the same codes, currents and residuals as 1 ns in 60% of the time;
* the logic's A devices make ngspice cut trtol to 1; its default of 7 gave the same codes, currents
* and HP switch-on at tt, the LP residual 0.028 against 0.029 LSB, in 166 s against 234 s
set xtrtol=7
tran 1n 25u 0 5n

* switch-on and strobe waveforms for the post-processing
set wr_singlescale
set wr_vecnames
let iq = v(iq)
let code_hp_level = (32*v(xdut.code_hp5) + 16*v(xdut.code_hp4) + 8*v(xdut.code_hp3) + 4*v(xdut.code_hp2) + 2*v(xdut.code_hp1) + v(xdut.code_hp0) + 0.5*v(xdut.half_hp))/v(v12)
let code_lp_level = (32*v(xdut.code_lp5) + 16*v(xdut.code_lp4) + 8*v(xdut.code_lp3) + 4*v(xdut.code_lp2) + 2*v(xdut.code_lp1) + v(xdut.code_lp0) + 0.5*v(xdut.half_lp))/v(v12)
wrdata cal_wave.txt iq v(xdut.xanalog.vb_hp) v(xdut.xanalog.vb_lp) v(xdut.strobe) v(ready) v(xdut.hp_on) v(xdut.hp_off) v(xdut.lp_on) v(xdut.lp_off) code_hp_level code_lp_level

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
* shutdown: EN low from the start, the clock running and IREF applied; the rails' power only,
* because the co-simulated logic draws none
meas tran p_en_low avg prail from=20n to=180n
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

* the current leaves each cell's drain towards the winding, so both tap sums are negated
let i_hp_cell = -(@r.xdut.xanalog.xtransformer.rw1[i] + @r.xdut.xanalog.xtransformer.rw2[i])
let i_lp_cell = -(@r.xdut.xanalog.xtransformer.rw3[i] + @r.xdut.xanalog.xtransformer.rw4[i])
let i_clamp_hp = @r.xdut.xanalog.rwcl1[i] + @r.xdut.xanalog.rwcl2[i]
let i_clamp_lp = @r.xdut.xanalog.rwcl3[i] + @r.xdut.xanalog.rwcl4[i]

* each search runs with its cell on and the other cell off, so the off cell is read as each search ends
meas tran t_lp_search when v(xdut.lp_on)=0.6 rise=1
let t5 = t_lp_search - 0.2u
let t6 = t_ready - 0.2u
meas tran off_lp_search avg i_lp_cell from=$&t5 to=$&t_lp_search
meas tran off_hp_search avg i_hp_cell from=$&t6 to=$&t_ready
meas tran clamp_hp_hp_search avg i_clamp_hp from=$&t5 to=$&t_lp_search
meas tran clamp_lp_hp_search avg i_clamp_lp from=$&t5 to=$&t_lp_search
meas tran clamp_hp_lp_search avg i_clamp_hp from=$&t6 to=$&t_ready
meas tran clamp_lp_lp_search avg i_clamp_lp from=$&t6 to=$&t_ready
meas tran off_lp avg i_lp_cell from=$&t1 to=$&t2
meas tran off_hp avg i_hp_cell from=$&t3 to=$&t4
meas tran clamp_hp_in_hp avg i_clamp_hp from=$&t1 to=$&t2
meas tran clamp_lp_in_hp avg i_clamp_lp from=$&t1 to=$&t2
meas tran clamp_hp_in_lp avg i_clamp_hp from=$&t3 to=$&t4
meas tran clamp_lp_in_lp avg i_clamp_lp from=$&t3 to=$&t4
let off_lp_search_ua = off_lp_search*1e6
let off_hp_search_ua = off_hp_search*1e6
let clamp_hp_hp_search_ua = clamp_hp_hp_search*1e6
let clamp_lp_hp_search_ua = clamp_lp_hp_search*1e6
let clamp_hp_lp_search_ua = clamp_hp_lp_search*1e6
let clamp_lp_lp_search_ua = clamp_lp_lp_search*1e6
let off_lp_ua = off_lp*1e6
let off_hp_ua = off_hp*1e6
let clamp_hp_in_hp_ua = clamp_hp_in_hp*1e6
let clamp_lp_in_hp_ua = clamp_lp_in_hp*1e6
let clamp_hp_in_lp_ua = clamp_hp_in_lp*1e6
let clamp_lp_in_lp_ua = clamp_lp_in_lp*1e6

let done_us = (t_ready - t_en)*1e6
let iq_hp_ma = iq_hp*1e3
let iq_lp_ma = iq_lp*1e3
let iq_hp_err_pct = 100*(iq_hp/(16m*iref/50u) - 1)
let iq_lp_err_pct = 100*(iq_lp/(4m*iref/50u) - 1)
* the logic is a co-simulated model that draws no current, so an estimate of its power is added
let logic_mw = 0.1
let lp_idle_mw = p_lp*1e3 + logic_mw
let en_low_mw = p_en_low*1e3
echo "done_us = $&done_us"
echo "code_hp = $&code_hp"
echo "code_lp = $&code_lp"
echo "err_flag = $&err_flag"
echo "iq_hp_ma = $&iq_hp_ma"
echo "iq_lp_ma = $&iq_lp_ma"
echo "iq_hp_err_pct = $&iq_hp_err_pct"
echo "iq_lp_err_pct = $&iq_lp_err_pct"
echo "lp_idle_mw = $&lp_idle_mw"
echo "en_low_mw = $&en_low_mw"
echo "off_lp_end_hp_search_ua = $&off_lp_search_ua"
echo "off_hp_end_lp_search_ua = $&off_hp_search_ua"
echo "clamp_hp_end_hp_search_ua = $&clamp_hp_hp_search_ua"
echo "clamp_lp_end_hp_search_ua = $&clamp_lp_hp_search_ua"
echo "clamp_hp_end_lp_search_ua = $&clamp_hp_lp_search_ua"
echo "clamp_lp_end_lp_search_ua = $&clamp_lp_lp_search_ua"
echo "off_lp_in_hp_ua = $&off_lp_ua"
echo "off_hp_in_lp_ua = $&off_hp_ua"
echo "clamp_hp_in_hp_ua = $&clamp_hp_in_hp_ua"
echo "clamp_lp_in_hp_ua = $&clamp_lp_in_hp_ua"
echo "clamp_hp_in_lp_ua = $&clamp_hp_in_lp_ua"
echo "clamp_lp_in_lp_ua = $&clamp_lp_in_lp_ua"
.endc
.end
