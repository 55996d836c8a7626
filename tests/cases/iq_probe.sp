iq_probe against known branch currents
* Each case stands in for the centre-tap half of the winding: the centre node feeds the N half
* through R3 and the P half through a short L4 and R4, and a load resistor to ground sets each
* half's current. Rload = 1.8 V / I - 1.91451 ohm, the primary section at Q of 10.
.include ../../benches/lib/iq_probe.spice

Vcentre centre 0 1.8

* N 10 mA, P 6 mA
Rn_a n3_a centre 1.91451
Ln_a n3_a tap_n_a 1n
Rload_n_a tap_n_a 0 178.08549
Lp_a centre n4_a 2.42n
Rp_a n4_a tap_p_a 1.91451
Rload_p_a tap_p_a 0 298.08549
xiq_a centre n3_a n4_a tap_p_a iq_a iq_probe

* N 6 mA, P 10 mA
Rn_b n3_b centre 1.91451
Ln_b n3_b tap_n_b 1n
Rload_n_b tap_n_b 0 298.08549
Lp_b centre n4_b 2.42n
Rp_b n4_b tap_p_b 1.91451
Rload_p_b tap_p_b 0 178.08549
xiq_b centre n3_b n4_b tap_p_b iq_b iq_probe

* N 2 mA, P 1 mA across 5 ohm halves, read with rprimary = 5
Rn_c n3_c centre 5
Rload_n_c n3_c 0 895
Lp_c centre n4_c 2.42n
Rp_c n4_c tap_p_c 5
Rload_p_c tap_p_c 0 1795
xiq_c centre n3_c n4_c tap_p_c iq_c iq_probe rprimary=5

* no current in either half
Rn_d n3_d centre 1.91451
Lp_d centre n4_d 2.42n
Rp_d n4_d tap_p_d 1.91451
xiq_d centre n3_d n4_d tap_p_d iq_d iq_probe

.control
set num_threads=1
op
let n_high = v(iq_a)
let p_high = v(iq_b)
let own_resistance = v(iq_c)
let idle = v(iq_d)
echo iq_probe n_high $&n_high
echo iq_probe p_high $&p_high
echo iq_probe own_resistance $&own_resistance
echo iq_probe idle $&idle
.endc
.end
