* a MOS primitive outside the kit subcircuits

.subckt holder a b
M1 a b 0 0 nch w=1u l=0.13u
.ends holder
