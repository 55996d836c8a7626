* an instance of a subcircuit that is defined nowhere

.subckt holder a b
XM1 a b 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xmissing a b no_such_cell
.ends holder

xtop n1 n2 holder
