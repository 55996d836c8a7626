* quiescent current of the pa cells at the centre tap
* both halves are read across their primary series resistors, never across an inductor, which drops
* nothing at dc; rprimary must equal R3 and R4 of the autotransformer, 2 pi f L / Q of its 23-turn
* primary section at 3.2 pH per turn squared, Q of 10 at 1.8 GHz
.subckt iq_probe centre primary_n primary_p tap_p iq rprimary='8*atan(1)*1.8g*23**2*3.2p/10'
Biq iq 0 V = ((v(centre) - v(primary_n)) + (v(primary_p) - v(tap_p)))/rprimary
.ends iq_probe
