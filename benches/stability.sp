stability: differential s-parameters and a common-mode step in each mode
.include $ROOT/spice/jactap_analog.spice
.include $ROOT/benches/lib/iq_probe.spice
.include $ROOT/benches/analog_harness.spice

* trapezoidal steps of at most 20 ps keep the 1.8 GHz swing undamped and run several times faster than gear
.option method=trap reltol=1e-3 trtol=20

.param icm=0 cport=1 rload=1e12

* four single-ended ports behind ideal dc blocks, combined into the differential mode below:
* 50 ohm a side at the input (100 ohm differential) and 25 ohm a side at the output (50 ohm differential)
VP1 p1 0 dc 0 ac 1 portnum 1 z0 50
VP2 p2 0 dc 0 ac 1 portnum 2 z0 50
VP3 p3 0 dc 0 ac 1 portnum 3 z0 25
VP4 p4 0 dc 0 ac 1 portnum 4 z0 25
CP1 p1 rfin_p {cport}
CP2 p2 rfin_n {cport}
CP3 p3 rfout_p {cport}
CP4 p4 rfout_n {cport}

* the step runs with the ports cut off and the real 50 ohm source and load in place
RSRCP rfin_p 0 {rload}
RSRCN rfin_n 0 {rload}
RLOAD rfout_p rfout_n {rload}

* common-mode current step into both output pins
ICMP 0 rfout_p PULSE(0 {icm} 1n 0.1n 0.1n 1 1)
ICMN 0 rfout_n PULSE(0 {icm} 1n 0.1n 0.1n 1 1)

.control
set num_threads=1
set noaskquit

* vectors made before the first analysis live in the constant plot and survive every run below
let code = 0
let bit = 0
let trial = 0
let target = 0
let iq = 0
let k_min = 0
let delta_max = 0
let cm_decay = 0

foreach cell 1 0
  alterparam mode = $cell
  alterparam icm = 0
  alterparam cport = 1
  alterparam rload = 1e12
  let code = 0
  let bit = 32
  let target = 4m + 12m*$cell
  while bit ge 1
    let trial = code + bit
    if $cell eq 1
      alterparam chp = $&trial
    else
      alterparam clp = $&trial
    end
    reset
    op
    let iq = v(iq)
    if iq lt target
      let code = trial
    end
    let bit = floor(bit/2)
  end
  if $cell eq 1
    alterparam chp = $&code
    alterparam hhalf = 1
  else
    alterparam clp = $&code
    alterparam lhalf = 1
  end
  reset
  sp lin 300 0.1g 6g
  let d11 = (s_1_1 - s_1_2 - s_2_1 + s_2_2)/2
  let d12 = (s_1_3 - s_1_4 - s_2_3 + s_2_4)/2
  let d21 = (s_3_1 - s_3_2 - s_4_1 + s_4_2)/2
  let d22 = (s_3_3 - s_3_4 - s_4_3 + s_4_4)/2
  let delta = d11*d22 - d12*d21
  let k = (1 - mag(d11)^2 - mag(d22)^2 + mag(delta)^2)/(2*mag(d12*d21))
  let k_min = vecmin(k)
  let delta_max = vecmax(mag(delta))

  alterparam icm = 2m
  alterparam cport = 1e-18
  alterparam rload = 50
  reset
  tran 10p 40n 0 20p
  let vcm = (v(rfout_p) + v(rfout_n))/2
  meas tran early pp vcm from=3n to=13n
  meas tran late pp vcm from=25n to=35n
  let cm_decay = late/early
  if $cell eq 1
    echo "hp_k_min = $&k_min"
    echo "hp_delta_max = $&delta_max"
    echo "hp_cm_decay = $&cm_decay"
  else
    echo "lp_k_min = $&k_min"
    echo "lp_delta_max = $&delta_max"
    echo "lp_cm_decay = $&cm_decay"
  end
end
.endc
.end
