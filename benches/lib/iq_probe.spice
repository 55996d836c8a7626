* quiescent current of the pa cells at the centre tap
* both halves are read across their primary series resistors, never across an inductor, which drops
* nothing at dc; rprimary must equal R3 and R4 of the autotransformer
.subckt iq_probe centre primary_n primary_p tap_p iq rprimary=2.74
Biq iq 0 V = ((v(centre) - v(primary_n)) + (v(primary_p) - v(tap_p)))/rprimary
.ends iq_probe
