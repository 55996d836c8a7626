sweep: high-power input stepped from 0 to +6 dBm available in 2 dB steps, codes from a dc trim search
.include $ROOT/spice/jactap_analog.spice
.include $ROOT/benches/lib/iq_probe.spice
.include $ROOT/benches/lib/rf_source.spice
.include $ROOT/benches/analog_harness.spice

* trapezoidal steps of at most 20 ps keep the 1.8 GHz swing undamped and run several times faster than gear
.option method=trap reltol=1e-3 trtol=20

* the saturated output up to +6 dBm available: a 200 ns first step at 0 dBm settles the bias
* networks, then 2 dB steps held 120 ns each (0.56 us). The transistors' curve below compression,
* read on a settled bias, is the model bench's reference ramp from -12 dBm; the sweep is the last
* run of the sign-off, so it is kept short (16 steps from -12 dBm, 2.55 us, took 15 to 20 minutes).
* Each amplitude is sqrt(0.1 V^2 per mW of available power) open-circuit a side.
VEMF emf 0 PWL(
+ 0 0.31623
+ 2e-07 0.31623
+ 2.01e-07 0.39811
+ 3.2e-07 0.39811
+ 3.21e-07 0.50119
+ 4.4e-07 0.50119
+ 4.41e-07 0.63096
+ )
xsource emf rfin_p rfin_n rf_source
RL rfout_p rfout_n 50

.control
set num_threads=1
set noaskquit

* trim search: the centre tap carries both cells' drain current
let code = 0
let bit = 32
while bit ge 1
  let trial = code + bit
  alterparam chp = $&trial
  reset
  op
  let iq = v(iq)
  if iq lt 16m
    let code = trial
  end
  let bit = floor(bit/2)
end
alterparam chp = $&code
alterparam hhalf = 1
reset
echo "code_hp = $&code"

tran 20p 560n 0 20p
let pload = (v(rfout_p)-v(rfout_n))^2/50
let step = 0
while step lt 4
  let t_end = 200n + 120n*step
  let t_mid = t_end - 50n
  let t_start = t_end - 100n
  meas tran early avg pload from=$&t_start to=$&t_mid
  meas tran late avg pload from=$&t_mid to=$&t_end
  let pin = 2*step
  let early_dbm = 10*log10(early/1m)
  let late_dbm = 10*log10(late/1m)
  echo "ramp_point $&pin $&early_dbm $&late_dbm"
  let step = step + 1
end

* p half at the cell's current peak in the last cycles of the 0 and +6 dBm steps, taken from the tap
* line, whose current peaks within about 11 ps of the cascode's channel current (ss_hot, schematic core)
let cell_current = -l.xdut.xtransformer.lw1#branch
meas tran t_peak_0dbm max_at cell_current from=190n to=200n
meas tran drain_0dbm find v(xdut.tap_hp_p) at=t_peak_0dbm
meas tran inner_0dbm find v(xdut.xhp_p) at=t_peak_0dbm
meas tran t_peak_6dbm max_at cell_current from=550n to=560n
meas tran drain_6dbm find v(xdut.tap_hp_p) at=t_peak_6dbm
meas tran inner_6dbm find v(xdut.xhp_p) at=t_peak_6dbm
let drop_0dbm = drain_0dbm - inner_0dbm
let drop_6dbm = drain_6dbm - inner_6dbm
echo "peak_cascode_drop_0dbm_v = $&drop_0dbm"
echo "peak_cs_vds_0dbm_v = $&inner_0dbm"
echo "peak_cascode_drop_6dbm_v = $&drop_6dbm"
echo "peak_cs_vds_6dbm_v = $&inner_6dbm"
.endc
.end
