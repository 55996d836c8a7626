ctap: even-mode impedance at the drains and at the centre tap, each mode from its trimmed operating point
.include $ROOT/spice/jactap_analog.spice
.include $ROOT/benches/lib/iq_probe.spice
.include $ROOT/benches/analog_harness.spice

.param ahp=0 alp=0

* one ampere into each drain of a pair, in phase, so v at a drain is the impedance that each
* side's even harmonics see, and v at the centre tap over two is the tap's own impedance
ICMHPP 0 xdut.tap_hp_p dc 0 ac {ahp}
ICMHPN 0 xdut.tap_hp_n dc 0 ac {ahp}
ICMLPP 0 xdut.tap_lp_p dc 0 ac {alp}
ICMLPN 0 xdut.tap_lp_n dc 0 ac {alp}
RL rfout_p rfout_n 50
RSP rfin_p 0 25
RSN rfin_n 0 25

.control
set num_threads=1
set noaskquit

let code = 0
let bit = 0
let trial = 0
let target = 0
let iq = 0

foreach cell 1 0
  alterparam mode = $cell
  alterparam ahp = 0
  alterparam alp = 0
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
    alterparam ahp = 1
  else
    alterparam clp = $&code
    alterparam lhalf = 1
    alterparam alp = 1
  end
  reset
  ac lin 600 0.01g 6g
  if $cell eq 1
    let zdrain = mag(v(xdut.tap_hp_p))
  else
    let zdrain = mag(v(xdut.tap_lp_p))
  end
  let ztap = mag(v(xdut.xtransformer.ctap))/2
  meas ac drain_z2f find zdrain at=3.6e9
  meas ac drain_zmax max zdrain from=0.1e9 to=6e9
  meas ac tap_z2f find ztap at=3.6e9
  meas ac tap_zmax max ztap from=0.1e9 to=6e9
  let band = (real(frequency) ge 0.1e9)*(real(frequency) le 6e9)
  let drain_fmax_ghz = vecmax(real(frequency)*band*(zdrain ge drain_zmax*0.99999))/1e9
  if $cell eq 1
    echo "hp_drain_z2f_ohm = $&drain_z2f"
    echo "hp_drain_zmax_ohm = $&drain_zmax"
    echo "hp_drain_fmax_ghz = $&drain_fmax_ghz"
    echo "hp_tap_z2f_ohm = $&tap_z2f"
    echo "hp_tap_zmax_ohm = $&tap_zmax"
  else
    echo "lp_drain_z2f_ohm = $&drain_z2f"
    echo "lp_drain_zmax_ohm = $&drain_zmax"
    echo "lp_drain_fmax_ghz = $&drain_fmax_ghz"
    echo "lp_tap_z2f_ohm = $&tap_z2f"
    echo "lp_tap_zmax_ohm = $&tap_zmax"
  end
end
.endc
.end
