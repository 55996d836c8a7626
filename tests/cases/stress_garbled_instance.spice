* a kit device whose parameter list is cut off

.subckt holder a b
XM1 a b 0 0 sg13_lv_nmos w=1u l
.ends holder
