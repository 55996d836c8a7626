v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VSS}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=TAP_HP_P}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=TAP_HP_N}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=TAP_LP_P}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=TAP_LP_N}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=VCG}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=GHP_P}
C {ipin.sym} -600 -190 0 0 {name=p8 lab=GHP_N}
C {ipin.sym} -600 -160 0 0 {name=p9 lab=GLP_P}
C {ipin.sym} -600 -130 0 0 {name=p10 lab=GLP_N}
C {iopin.sym} -600 -100 0 0 {name=p11 lab=XHP_P}
C {iopin.sym} -600 -70 0 0 {name=p12 lab=XHP_N}
C {iopin.sym} -600 -40 0 0 {name=p13 lab=XLP_P}
C {iopin.sym} -600 -10 0 0 {name=p14 lab=XLP_N}
C {ipin.sym} -600 20 0 0 {name=p15 lab=HP_OFF}
C {ipin.sym} -600 50 0 0 {name=p16 lab=LP_OFF}
C {ipin.sym} -600 80 0 0 {name=p17 lab=VB_HP}
C {ipin.sym} -600 110 0 0 {name=p18 lab=VB_LP}
C {ipin.sym} -600 140 0 0 {name=p19 lab=VCGRHP}
C {ipin.sym} -600 170 0 0 {name=p20 lab=VCGRLP}
C {ipin.sym} -600 200 0 0 {name=p21 lab=HOLD_HP}
C {ipin.sym} -600 230 0 0 {name=p22 lab=HOLD_LP}
C {iopin.sym} -600 260 0 0 {name=p23 lab=REPD}
C {iopin.sym} -600 290 0 0 {name=p24 lab=XRHP}
C {iopin.sym} -600 320 0 0 {name=p25 lab=XRLP}
T {hp cell} 0 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -400 0 0 {name=MCGHP_P l=0.45u w=1100u ng=110 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=TAP_HP_P}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=VCG}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=XHP_P}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VSS}
T {1100 um: wider cascodes lose more to their own gate capacitance at 1.8 GHz than they gain in headroom} 60 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MCSHP_P[7:0] l=0.13u w=225u ng=45 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l5 lab=XHP_P}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=GHP_P}
C {lab_pin.sym} 20 -270 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -300 0 1 {name=l8 lab=VSS}
T {8 x 225 um in 5 um fingers like the replica and the pedestal: 140 mA peaks from 0.3 V of gate drive} 60 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -400 0 0 {name=MCGHP_N l=0.45u w=1100u ng=110 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=l9 lab=TAP_HP_N}
C {lab_pin.sym} 680 -400 0 0 {name=l10 lab=VCG}
C {lab_pin.sym} 720 -370 0 1 {name=l11 lab=XHP_N}
C {lab_pin.sym} 720 -400 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 0 {name=MCSHP_N[7:0] l=0.13u w=225u ng=45 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l13 lab=XHP_N}
C {lab_pin.sym} 680 -300 0 0 {name=l14 lab=GHP_N}
C {lab_pin.sym} 720 -270 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 720 -300 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -80 0 0 {name=MDISHP_P l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l29 lab=GHP_P}
C {lab_pin.sym} -20 -80 0 0 {name=l30 lab=HP_OFF}
C {lab_pin.sym} 20 -50 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 20 -80 0 1 {name=l32 lab=VSS}
T {gate disable: a few hundred ohm against 5 kohm holds the gate near VSS} 60 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -80 0 0 {name=MDISHP_N l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -110 0 1 {name=l33 lab=GHP_N}
C {lab_pin.sym} 680 -80 0 0 {name=l34 lab=HP_OFF}
C {lab_pin.sym} 720 -50 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 720 -80 0 1 {name=l36 lab=VSS}
T {lp cell} 0 20 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MCGLP_P l=0.45u w=500u ng=50 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l41 lab=TAP_LP_P}
C {lab_pin.sym} -20 100 0 0 {name=l42 lab=VCG}
C {lab_pin.sym} 20 130 0 1 {name=l43 lab=XLP_P}
C {lab_pin.sym} 20 100 0 1 {name=l44 lab=VSS}
T {500 um: 65 mA peaks at ss_hot} 60 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MCSLP_P[7:0] l=0.13u w=55u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l45 lab=XLP_P}
C {lab_pin.sym} -20 200 0 0 {name=l46 lab=GLP_P}
C {lab_pin.sym} 20 230 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l48 lab=VSS}
T {8 x 55 um: the hp cell's current density at 2 mA a side, so one pedestal serves both cells} 60 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 100 0 0 {name=MCGLP_N l=0.45u w=500u ng=50 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l49 lab=TAP_LP_N}
C {lab_pin.sym} 680 100 0 0 {name=l50 lab=VCG}
C {lab_pin.sym} 720 130 0 1 {name=l51 lab=XLP_N}
C {lab_pin.sym} 720 100 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=MCSLP_N[7:0] l=0.13u w=55u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l53 lab=XLP_N}
C {lab_pin.sym} 680 200 0 0 {name=l54 lab=GLP_N}
C {lab_pin.sym} 720 230 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 720 200 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 420 0 0 {name=MDISLP_P l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l69 lab=GLP_P}
C {lab_pin.sym} -20 420 0 0 {name=l70 lab=LP_OFF}
C {lab_pin.sym} 20 450 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 20 420 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 420 0 0 {name=MDISLP_N l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 390 0 1 {name=l73 lab=GLP_N}
C {lab_pin.sym} 680 420 0 0 {name=l74 lab=LP_OFF}
C {lab_pin.sym} 720 450 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 720 420 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -100 0 0 {name=MCGRHP l=0.45u w=275u ng=25 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l85 lab=REPD}
C {lab_pin.sym} 1280 -100 0 0 {name=l86 lab=VCGRHP}
C {lab_pin.sym} 1320 -70 0 1 {name=l87 lab=XRHP}
C {lab_pin.sym} 1320 -100 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MCSRHP[9:0] l=0.13u w=45u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l89 lab=XRHP}
C {lab_pin.sym} 1280 0 0 0 {name=l90 lab=VB_HP}
C {lab_pin.sym} 1320 30 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1320 0 0 1 {name=l92 lab=VSS}
T {10 x 45 um = 450 um, one eighth of the cell's 3600 um, so each instance is one unit of the interleaved array} 1360 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -100 0 0 {name=MHLDHP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 1 {name=l97 lab=VCGRHP}
C {lab_pin.sym} 1780 -100 0 0 {name=l98 lab=HOLD_HP}
C {lab_pin.sym} 1820 -70 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1820 -100 0 1 {name=l100 lab=VSS}
T {lp replica, one half of the cell} 1300 120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 200 0 0 {name=MCGRLP l=0.45u w=500u ng=50 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l101 lab=REPD}
C {lab_pin.sym} 1280 200 0 0 {name=l102 lab=VCGRLP}
C {lab_pin.sym} 1320 230 0 1 {name=l103 lab=XRLP}
C {lab_pin.sym} 1320 200 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=MCSRLP[7:0] l=0.13u w=55u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 1 {name=l105 lab=XRLP}
C {lab_pin.sym} 1280 300 0 0 {name=l106 lab=VB_LP}
C {lab_pin.sym} 1320 330 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1320 300 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 200 0 0 {name=MHLDLP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l113 lab=VCGRLP}
C {lab_pin.sym} 1780 200 0 0 {name=l114 lab=HOLD_LP}
C {lab_pin.sym} 1820 230 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 1820 200 0 1 {name=l116 lab=VSS}
T {hp replica, one eighth of the cell} 1300 -180 0 0 0.4 0.4 {}
