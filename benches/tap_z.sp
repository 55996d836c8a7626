tap_z: differential impedance at each pair of taps, from the output network alone and from the drains with the cells at their trimmed operating point
.include $ROOT/spice/jactap_analog.spice
.include $ROOT/benches/lib/iq_probe.spice
.include $ROOT/benches/analog_harness.spice

.param ahp=0 alp=0

* one ampere into the p drain and out of the n drain, so v(p) - v(n) is the differential impedance
IDHPP 0 xdut.tap_hp_p dc 0 ac {ahp}
IDHPN 0 xdut.tap_hp_n dc 0 ac {ahp} 180
IDLPP 0 xdut.tap_lp_p dc 0 ac {alp}
IDLPN 0 xdut.tap_lp_n dc 0 ac {alp} 180
RL rfout_p rfout_n 50
RSP rfin_p 0 25
RSN rfin_n 0 25

* the output network alone (winding, tap lines and tap capacitor), loaded by 50 ohm, with its centre tap held by the supply
xbare bout_p bout_n bhp_p bhp_n blp_p blp_n vpa 0 autotransformer
RLB bout_p bout_n 50
IBHPP 0 bhp_p dc 0 ac {ahp}
IBHPN 0 bhp_n dc 0 ac {ahp} 180
IBLPP 0 blp_p dc 0 ac {alp}
IBLPN 0 blp_n dc 0 ac {alp} 180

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
  ac lin 201 1.0g 3.0g
  if $cell eq 1
    let zdrain = v(xdut.tap_hp_p) - v(xdut.tap_hp_n)
    let zbare = v(bhp_p) - v(bhp_n)
    set tag = hp
  else
    let zdrain = v(xdut.tap_lp_p) - v(xdut.tap_lp_n)
    let zbare = v(blp_p) - v(blp_n)
    set tag = lp
  end

  let rbare = real(zbare)
  let xbare = imag(zbare)
  let rdrain = real(zdrain)
  let xdrain = imag(zdrain)

  foreach f 1.6e9 1.8e9 2.0e9
    meas ac rb find rbare at=$f
    meas ac xb find xbare at=$f
    meas ac rd find rdrain at=$f
    meas ac xd find xdrain at=$f
    echo "{$tag}_z $f network $&rb $&xb drains $&rd $&xd"
  end

  meas ac network_r find rbare at=1.8e9
  meas ac network_x find xbare at=1.8e9
  meas ac drain_r find rdrain at=1.8e9
  meas ac drain_x find xdrain at=1.8e9

  * the lowest frequency at which the drains turn capacitive, 3 GHz or more if none does
  let capacitive = xdrain lt 0
  let fres_ghz = vecmin(real(frequency)*capacitive + 3e9*(1 - capacitive))/1e9

  echo "{$tag}_network_r_ohm = $&network_r"
  echo "{$tag}_network_x_ohm = $&network_x"
  echo "{$tag}_drain_r_ohm = $&drain_r"
  echo "{$tag}_drain_x_ohm = $&drain_x"
  echo "{$tag}_drain_resonance_ghz = $&fres_ghz"
end

* each winding section's Q at 1.8 GHz, from its inductance and series resistor as simulated
let q_min = 1e9
let q_max = 0
foreach section 1 2 3 4 5 6
  let q = 2*pi*1.8e9*@l.xbare.l{$section}[inductance]/@r.xbare.r{$section}[resistance]
  if q lt q_min
    let q_min = q
  end
  if q gt q_max
    let q_max = q
  end
  echo "section{$section}_q = $&q"
end
echo "section_q_min = $&q_min"
echo "section_q_max = $&q_max"
.endc
.end
