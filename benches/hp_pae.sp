hp_pae: high-power mode at 0 dBm available, codes from a dc trim search
.include $ROOT/spice/jactap_analog.spice

.include $ROOT/benches/lib/iq_probe.spice
.include $ROOT/benches/lib/rf_source.spice
.include $ROOT/benches/analog_harness.spice

* trapezoidal steps of at most 20 ps keep the 1.8 GHz swing undamped and run several times faster than gear
.option method=trap reltol=1e-3 trtol=20

.param arf=0 frf=1.8e9

VEMF emf 0 {arf}
xsource emf rfin_p rfin_n rf_source frf={frf}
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
alterparam arf = 0.3162
reset
echo "code_hp = $&code"

* The gate bias recovers from the burst's rectification in about 250 ns, so the output is still
* falling at 400 ns (14.02 dBm at 300 to 400 ns against 13.60 dBm after 2 us, tt, extracted).
* Three 50 ns windows from 250 ns give the settled output and supply power to the post-processing,
* which reads 13.61 dBm and 17.10% from them against 13.60 dBm and 17.07% from the long run.
tran 20p 400n 200n 20p
let pload = (v(rfout_p)-v(rfout_n))^2/50
let prail = -i(VPA)*v(vpa)[0] - i(V12)*v(v12)[0]
let window = 0
while window lt 3
  let t1 = 250n + 50n*window
  let t2 = t1 + 50n
  meas tran pw avg pload from=$&t1 to=$&t2
  meas tran pd avg prail from=$&t1 to=$&t2
  echo "window_point pout $&window $&pw"
  echo "window_point pdc $&window $&pd"
  let window = window + 1
end
meas tran pout avg pload from=300n to=400n
meas tran iv12 avg i(V12) from=300n to=400n
let pout_early_dbm = 10*log10(pout/1m)

* limiting nodes of the p half: drain trough, the cascode's drop and the inner node there, slice output
meas tran drain_trough_v min v(xdut.tap_hp_p) from=300n to=400n
let level = drain_trough_v + 1m
meas tran t_trough when v(xdut.tap_hp_p)=$&level fall=last
meas tran inner_at_trough_v find v(xdut.xhp_p) at=t_trough
let cascode_drop_v = drain_trough_v - inner_at_trough_v
meas tran inner_peak_v max v(xdut.xhp_p) from=300n to=400n
meas tran slice_dc_v avg v(xdut.hpin_p) from=300n to=400n
meas tran slice_trough_v min v(xdut.hpin_p) from=300n to=400n
let rail12_mw = -iv12*v(v12)[0]*1e3

* the cell's current peak, as the tap line carries it toward the drain
let cell_current = -l.xdut.xtransformer.lw1#branch
meas tran peak_drain_a max cell_current from=300n to=400n
let level = peak_drain_a - 1u
meas tran t_peak when cell_current=$&level rise=last
meas tran drain_at_peak_v find v(xdut.tap_hp_p) at=t_peak
meas tran inner_at_peak_v find v(xdut.xhp_p) at=t_peak
let peak_cascode_drop_v = drain_at_peak_v - inner_at_peak_v
let peak_drain_ma = peak_drain_a*1e3

* drain fundamental a side and the pair's even-mode second harmonic, over 180 whole cycles
let carrier = 1.8e9
let drain_side = v(xdut.tap_hp_p)
let drain_even = (v(xdut.tap_hp_p) + v(xdut.tap_hp_n))/2
let side_cos = drain_side*cos(2*pi*carrier*time)
let side_sin = drain_side*sin(2*pi*carrier*time)
let even_cos = drain_even*cos(4*pi*carrier*time)
let even_sin = drain_even*sin(4*pi*carrier*time)
meas tran h1c avg side_cos from=300n to=400n
meas tran h1s avg side_sin from=300n to=400n
meas tran h2c avg even_cos from=300n to=400n
meas tran h2s avg even_sin from=300n to=400n
let drain_h1_v = 2*sqrt(h1c^2 + h1s^2)
let drain_even_h2_v = 2*sqrt(h2c^2 + h2s^2)

* the output's second and third harmonics against its fundamental, over the same 180 cycles;
* 20 ps steps give about nine points a cycle at 5.4 GHz, so they are read to about a dB
let vout = v(rfout_p) - v(rfout_n)
let out1c = vout*cos(2*pi*carrier*time)
let out1s = vout*sin(2*pi*carrier*time)
let out2c = vout*cos(4*pi*carrier*time)
let out2s = vout*sin(4*pi*carrier*time)
let out3c = vout*cos(6*pi*carrier*time)
let out3s = vout*sin(6*pi*carrier*time)
meas tran o1c avg out1c from=300n to=400n
meas tran o1s avg out1s from=300n to=400n
meas tran o2c avg out2c from=300n to=400n
meas tran o2s avg out2s from=300n to=400n
meas tran o3c avg out3c from=300n to=400n
meas tran o3s avg out3s from=300n to=400n
let out_h2_dbc = 10*log10((o2c^2 + o2s^2)/(o1c^2 + o1s^2))
let out_h3_dbc = 10*log10((o3c^2 + o3s^2)/(o1c^2 + o1s^2))
echo "pout_early_dbm = $&pout_early_dbm"
echo "drain_trough_v = $&drain_trough_v"
echo "cascode_drop_v = $&cascode_drop_v"
echo "inner_peak_v = $&inner_peak_v"
echo "slice_dc_v = $&slice_dc_v"
echo "slice_trough_v = $&slice_trough_v"
echo "rail12_mw = $&rail12_mw"
echo "peak_drain_ma = $&peak_drain_ma"
echo "peak_cascode_drop_v = $&peak_cascode_drop_v"
echo "peak_cs_vds_v = $&inner_at_peak_v"
echo "drain_h1_v = $&drain_h1_v"
echo "drain_even_h2_v = $&drain_even_h2_v"
echo "out_h2_dbc = $&out_h2_dbc"
echo "out_h3_dbc = $&out_h3_dbc"
.endc
.end
