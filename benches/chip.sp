chip: jactap from enable, both calibrations by the logic, then a high-power burst
.include $ROOT/spice/jactap_analog.spice
.include $ROOT/spice/jactap.spice
.include $ROOT/benches/lib/rf_source.spice
.model cal_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/cal_ctrl_cosim.vvp"]

* trapezoidal steps keep the 1.8 GHz swing undamped and run several times faster than gear; a little
* damping (xmu 0.4) cuts the rejected steps of the burst by a tenth
.option method=trap reltol=1e-3 trtol=20 xmu=0.4

* vpa is the board's supply, and the macro's pin sits behind the package line
VPA vpa 0 {vdd}
.include $ROOT/benches/lib/package.spice
xpackage vpa vpa_pin package_line
V12 v12 0 {v12}
IREF v12 iref 50u

* 2 MHz clock, enable and mode through 100 ohm with 2 ns edges
VCLK clk_s 0 PULSE(0 {v12} 100n 2n 2n 248n 500n)
VEN en_s 0 PWL(0 0 200n 0 202n {v12})
VMODE mode_s 0 DC {v12}
RCLK clk_s clk 100
REN en_s en 100
RMODE mode_s mode 100

* 0 dBm available, in one burst 2.7 us after READY, once the high-power cell's current has settled
* (the cal bench prints the settling time and runs the change of MODE); the envelope is a pwl
* source so that the solver places breakpoints at the burst
VEMF emf 0 PWL(0 0 19.6u 0 19.605u 0.3162 20u 0.3162)
xsource emf rfin_p rfin_n rf_source
RL rfout_p rfout_n 50

xdut rfin_p rfin_n rfout_p rfout_n vpa_pin v12 0 iref clk en mode ready err jactap

.control
set num_threads=1
set noaskquit
save v(rfout_p) v(rfout_n) v(ready) v(err) v(xdut.hp_on) v(en) v(v12)
save v(xdut.code_hp5) v(xdut.code_hp4) v(xdut.code_hp3) v(xdut.code_hp2) v(xdut.code_hp1) v(xdut.code_hp0)
* The calibration runs on steps set by the truncation error alone and the burst on steps of at
* most 20 ps: the limit of a paused run is taken again from its own step when it resumes, and with
* nostepsizelimit set it is a fiftieth of the run instead. Steps of at most 0.1 ns throughout took
* over 50 minutes a corner, nearly all of it in the calibration.
* The logic's A devices make ngspice cut trtol to 1 unless xtrtol is set. The calibration runs at 7
* (30 s against 63 s, the same codes); the burst keeps 1, because its three windows are
* extrapolated to the settled output, which read 14.18 dBm at 1, 13.77 dBm at 7 and 13.91 dBm at
* 20 (tt), and the burst's 12 minutes at 1 are most of the bench's time.
set xtrtol=7
set nostepsizelimit
stop when time > 19.59u
tran 20p 19.95u
delete all
unset nostepsizelimit
unset xtrtol
resume
meas tran t_en when v(en)=0.6 rise=1
meas tran t_ready when v(ready)=0.6 rise=1
let pload = (v(rfout_p)-v(rfout_n))^2/50

* three 50 ns windows from 200 ns into the burst, for the post-processing's settled output
let window = 0
while window lt 3
  let t1 = 19.8u + 50n*window
  let t2 = t1 + 50n
  meas tran pw avg pload from=$&t1 to=$&t2
  echo "window_point pout $&window $&pw"
  let window = window + 1
end
meas tran hp_on_min min v(xdut.hp_on) from=19.6u to=19.95u
meas tran err_max max v(err) from=19.6u to=19.95u

meas tran h5 find v(xdut.code_hp5) at=19.6u
meas tran h4 find v(xdut.code_hp4) at=19.6u
meas tran h3 find v(xdut.code_hp3) at=19.6u
meas tran h2 find v(xdut.code_hp2) at=19.6u
meas tran h1 find v(xdut.code_hp1) at=19.6u
meas tran h0 find v(xdut.code_hp0) at=19.6u
let vt = v(v12)[0]/2
let code_hp = 32*(h5 gt vt) + 16*(h4 gt vt) + 8*(h3 gt vt) + 4*(h2 gt vt) + 2*(h1 gt vt) + (h0 gt vt)
let ready_us = (t_ready - t_en)*1e6
let burst_valid = 1
if hp_on_min lt 0.6 or err_max gt 0.6
  echo "chip: the high-power cell was not on through its burst, or ERR rose"
  let burst_valid = 0
end
echo "code_hp = $&code_hp"
echo "ready_us = $&ready_us"
echo "burst_valid = $&burst_valid"
.endc
.end
