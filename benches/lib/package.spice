* VPA package line, between the board's supply (an ideal source, its own decoupling) and the macro's pin
.subckt package_line board pin
* one 1 mm bond wire of 25 um gold: about 1 nH, 0.05 ohm at dc and 0.17 ohm at 1.8 GHz by its skin depth
Lbond board bond 1n
Rbond bond pin 0.1
* 80 um pad on TopMetal2 with its ESD diodes
Cpad pin 0 0.3p
.ends package_line
