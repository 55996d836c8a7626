* rf input of every bench: 50 ohm differential, 25 ohm a side
* v(emf) is the open-circuit amplitude a side, so 0 dBm available is 0.3162 V
.subckt rf_source emf rfin_p rfin_n frf=1.8e9
Bp emf_p 0 V = v(emf)*sin(2*pi*frf*time)
Bn emf_n 0 V = -v(emf)*sin(2*pi*frf*time)
Rp emf_p rfin_p 25
Rn emf_n rfin_n 25
.ends rf_source
