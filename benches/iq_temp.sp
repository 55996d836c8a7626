iq_temp: quiescent current of each cell trimmed once at 27 C, then held at -40 C and 105 C
.include $ROOT/spice/jactap_analog.spice
.include $ROOT/benches/lib/iq_probe.spice
.include $ROOT/benches/analog_harness.spice

RSP 0 rfin_p 25
RSN 0 rfin_n 25
RL rfout_p rfout_n 50

.control
set num_threads=1
set noaskquit
save iq xdut.vb_hp xdut.vb_lp

* vectors made before the first analysis live in the constant plot and survive every run below
let code = 0
let bit = 0
let trial = 0
let code_hp = 0
let code_lp = 0
let pass = 0
let index = 0
let now = 0
let active = 0
let failed = 0
compose temps values -40 27 105
compose modes values 1 0
compose iq_held values 0 0 0 0 0 0
compose vb_held values 0 0 0 0 0 0

* hp trim search at 27 C
alterparam mode = 1
let code = 0
let bit = 32
while bit ge 1
  let trial = code + bit
  alterparam chp = $&trial
  reset
  op
  if v(iq) lt 16m
    let code = trial
  end
  let bit = floor(bit/2)
end
let code_hp = code

* lp trim search at 27 C
alterparam mode = 0
let code = 0
let bit = 32
while bit ge 1
  let trial = code + bit
  alterparam clp = $&trial
  reset
  op
  if v(iq) lt 4m
    let code = trial
  end
  let bit = floor(bit/2)
end
let code_lp = code
echo "code_hp = $&code_hp"
echo "code_lp = $&code_lp"

* Each cell keeps its codes and half-weight element while only the temperature moves. The
* temperature is set after the reset, because a reset reloads the deck and with it its .temp line.
* The currents come from the end of a 2 us transient, because an operating point that fails turns
* silently into a transient one.
alterparam chp = $&code_hp
alterparam clp = $&code_lp
alterparam hhalf = 1
alterparam lhalf = 1

let pass = 0
while pass lt 2
  let active = modes[pass]
  alterparam mode = $&active
  reset
  let index = 0
  while index lt 3
    let now = temps[index]
    option temp = $&now
    tran 2n 2u 0 2n
    let iq_avg = -1
    let vb_hp_end = -1
    let vb_lp_end = -1
    meas tran iq_avg avg v(iq) from=1.6u to=2u
    meas tran vb_hp_end find v(xdut.vb_hp) at=2u
    meas tran vb_lp_end find v(xdut.vb_lp) at=2u
    let vb_end = active*vb_hp_end + (1 - active)*vb_lp_end
    if iq_avg le 0 or vb_end le 0
      echo "iq_temp: the measurement failed in mode $&active at $&now C"
      let failed = 1
    end
    let iq_held[3*pass + index] = iq_avg
    let vb_held[3*pass + index] = vb_end
    let index = index + 1
  end
  let pass = pass + 1
end

* The DAC pedestal follows temperature by design, so a gate bias that stays put within 5 mV
* means the temperature never reached the devices.
if abs(vb_held[0] - vb_held[2]) lt 5m or abs(vb_held[3] - vb_held[5]) lt 5m
  echo "iq_temp: the gate bias did not move with temperature"
  let failed = 1
end
if failed
  let iq_held = -1m + 0*iq_held
end

let iq_hp_m40c_ma = iq_held[0]*1e3
let iq_hp_27c_ma = iq_held[1]*1e3
let iq_hp_105c_ma = iq_held[2]*1e3
let iq_lp_m40c_ma = iq_held[3]*1e3
let iq_lp_27c_ma = iq_held[4]*1e3
let iq_lp_105c_ma = iq_held[5]*1e3
let vb_hp_m40c_v = vb_held[0]
let vb_hp_27c_v = vb_held[1]
let vb_hp_105c_v = vb_held[2]
let vb_lp_m40c_v = vb_held[3]
let vb_lp_27c_v = vb_held[4]
let vb_lp_105c_v = vb_held[5]
echo "iq_hp_m40c_ma = $&iq_hp_m40c_ma"
echo "iq_hp_27c_ma = $&iq_hp_27c_ma"
echo "iq_hp_105c_ma = $&iq_hp_105c_ma"
echo "iq_lp_m40c_ma = $&iq_lp_m40c_ma"
echo "iq_lp_27c_ma = $&iq_lp_27c_ma"
echo "iq_lp_105c_ma = $&iq_lp_105c_ma"
echo "vb_hp_m40c_v = $&vb_hp_m40c_v"
echo "vb_hp_27c_v = $&vb_hp_27c_v"
echo "vb_hp_105c_v = $&vb_hp_105c_v"
echo "vb_lp_m40c_v = $&vb_lp_m40c_v"
echo "vb_lp_27c_v = $&vb_lp_27c_v"
echo "vb_lp_105c_v = $&vb_lp_105c_v"
.endc
.end
