* driver slice of one mode loaded by its cell and the output network
* the cell's gate bias is held at the trimmed DAC output, so the DACs and sense block are left out
* mode = 1 runs the HP slice and cell, 0 the LP ones

* the package line and the macro's own vpa network, as in the benches of the macro
VPA vpa_board 0 {vdd}
xpackage vpa_board vpa package_line
xvpanet vpa 0 vpa_network
V12 v12 0 {v12}
IREF v12 iref 50u
VHPON hp_on 0 {v12*mode}
VHPOFF hp_off 0 {v12*(1-mode)}
VLPON lp_on 0 {v12*(1-mode)}
VLPOFF lp_off 0 {v12*mode}
VHOLD hold 0 {v12}
VREPD repd 0 {vdd}
VBHP vb_hp 0 {vb_hp}
VBLP vb_lp 0 {vb_lp}

xdriver rfin_p rfin_n iref hp_on lp_on hpin_p hpin_n lpin_p lpin_n v12 0 driver
xcore 0 tap_hp_p tap_hp_n tap_lp_p tap_lp_n vcg ghp_p ghp_n glp_p glp_n
+ xhp_p xhp_n xlp_p xlp_n hp_off lp_off vb_hp vb_lp vcgrhp vcgrlp hold hold repd xrhp xrlp pa_core
xfeed vpa 0 hpin_p hpin_n lpin_p lpin_n vb_hp vb_lp ghp_p ghp_n glp_p glp_n vcg
+ xhp_p xhp_n xlp_p xlp_n vcgrhp vcgrlp xrhp xrlp 0 0 pa_feed
xtransformer rfout_p rfout_n tap_hp_p tap_hp_n tap_lp_p tap_lp_n vpa 0 autotransformer

* the inner-node clamps behind their straps, as in the macro netlist
RWCL1 xhp_p clamp_hp_p 1.5
RWCL2 xhp_n clamp_hp_n 1.5
RWCL3 xlp_p clamp_lp_p 1.5
RWCL4 xlp_n clamp_lp_n 1.5
CWCL1 clamp_hp_p 0 50f
CWCL2 clamp_hp_n 0 50f
CWCL3 clamp_lp_p 0 50f
CWCL4 clamp_lp_n 0 50f
xclamp clamp_hp_p clamp_hp_n clamp_lp_p clamp_lp_n hp_on lp_on v12 0 inner_clamp

* open-circuit amplitude a side from the stepped envelope
xsource envelope rfin_p rfin_n rf_source frf={frf}
RL rfout_p rfout_n 50

* trapezoidal steps of at most 20 ps, as in the other RF benches
.option method=trap reltol=1e-3 trtol=20

.control
set num_threads=1
set noaskquit
save ghp_p ghp_n glp_p glp_n rfout_p rfout_n vpa#branch
tran 20p $&tstop

* fundamental by a Fourier sum over whole cycles of each window
let vgate = mode*(v(ghp_p) - v(ghp_n)) + (1 - mode)*(v(glp_p) - v(glp_n))
let gate_cos = vgate*cos(2*pi*frf*time)
let gate_sin = vgate*sin(2*pi*frf*time)
let pload = (v(rfout_p) - v(rfout_n))^2/50
let step = 0
while step < steps
  let t_end = tfirst + thold*step
  let t_mid = t_end - window/2
  let t_start = t_end - window
  meas tran c_early integ gate_cos from=$&t_start to=$&t_mid
  meas tran s_early integ gate_sin from=$&t_start to=$&t_mid
  meas tran c_late integ gate_cos from=$&t_mid to=$&t_end
  meas tran s_late integ gate_sin from=$&t_mid to=$&t_end
  meas tran p_early avg pload from=$&t_start to=$&t_mid
  meas tran p_late avg pload from=$&t_mid to=$&t_end
  meas tran i_late avg vpa#branch from=$&t_mid to=$&t_end
  let amp_early = 4*sqrt(c_early^2 + s_early^2)/window
  let amp_late = 4*sqrt(c_late^2 + s_late^2)/window
  let ivpa = -i_late
  echo "block_step $&step $&amp_early $&amp_late $&p_early $&p_late $&ivpa"
  let step = step + 1
end
.endc
