* full chain ramped from the stepped envelope, made as the hp_pae bench makes it

xsource envelope rfin_p rfin_n rf_source frf={frf}
RL rfout_p rfout_n 50

* trapezoidal steps of at most 20 ps, as in the other RF benches
.option method=trap reltol=1e-3 trtol=20

.control
set num_threads=1
set noaskquit

* trim search: the centre tap carries both cells' drain current
let code = 0
let bit = 32
while bit >= 1
  let trial = code + bit
  alterparam chp = $&trial
  reset
  op
  let iq = v(iq)
  if iq < 16m
    let code = trial
  end
  let bit = floor(bit/2)
end
alterparam chp = $&code
alterparam hhalf = 1
reset
echo "reference $&code"

save xdut.ghp_p xdut.ghp_n rfout_p rfout_n vpa#branch
tran 20p $&tstop

* fundamental by a Fourier sum over whole cycles of each window
let vgate = v(xdut.ghp_p) - v(xdut.ghp_n)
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
