* two levels of hierarchy with bus names, continuations and mixed case

.subckt inner IN OUT VDD vss params: scale=1
XMN[1] out IN mid VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMN[0] OUT in MID vss sg13_lv_nmos w=1u
+ l=0.13u ng=1 m=1
xmc MID bias VSS vss sg13_hv_nmos w = 2u l = 0.45u ng=1 m=1 $ spaces around the equals signs
XR1 OUT VDD VSS rppd w=1u l=10u m=1 b=0
C1 out vss 10f
.param inner_only=2
.ends inner

.SUBCKT Outer a b vdd gnd_local
Xstage1 a n1 vdd gnd_local INNER
XSTAGE2 n1
* a comment between continuation lines
+ b vdd 0 inner scale=2
XMP b a VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 m=1 ; trailing comment
L1 b n2 1n
R1 n2 vdd 1
K1 L1 L2 0.5
.ends Outer

xtop in out supply 0 outer
