v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=OUT_P}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=OUT_N}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=TAP_HP_P}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=TAP_HP_N}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=TAP_LP_P}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=TAP_LP_N}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=VPA}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=VSS}
T {the hp load is (23/25)^2 x 50 = 42 ohm and the lp load (24/25)^2 x 50 = 46 ohm, because at 33 ohm the hp drain swing was too small for the efficiency rows} -400 130 0 0 0.3 0.3 {}
T {one winding, sections of 23 : 1 : 1 turns a half, 3.20 pH per turn squared} -400 40 0 0 0.3 0.3 {}
C {code.sym} 700 200 0 0 {name=WINDING only_toplevel=false value=".param l_turn=3.2p n_p=23 n_s=1 n_t=1 f_q=1.8g q_w=10 twopi=8*atan(1)"}
T {each series resistor is 2 pi f L / Q of its own section, Q of 10 at 1.8 GHz, and carries the drain current} -400 70 0 0 0.3 0.3 {}
T {the sections are written in winding order from OUT_N to OUT_P, so every k is positive} -400 100 0 0 0.3 0.3 {}
C {ind.sym} 0 0 0 0 {name=L1 value="'n_t**2*l_turn'" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=p11 lab=OUT_N}
C {lab_pin.sym} 0 30 0 0 {name=p12 lab=n1}
C {res.sym} 60 0 0 0 {name=R1 value="'twopi*f_q*n_t**2*l_turn/q_w'" m=1}
C {lab_pin.sym} 60 -30 0 1 {name=p13 lab=n1}
C {lab_pin.sym} 60 30 0 1 {name=p14 lab=WTAP_LP_N}
T {tertiary, 1 turn} 100 0 0 0 0.3 0.3 {}
C {ind.sym} 0 120 0 0 {name=L2 value="'n_s**2*l_turn'" m=1}
C {lab_pin.sym} 0 90 0 0 {name=p21 lab=WTAP_LP_N}
C {lab_pin.sym} 0 150 0 0 {name=p22 lab=n2}
C {res.sym} 60 120 0 0 {name=R2 value="'twopi*f_q*n_s**2*l_turn/q_w'" m=1}
C {lab_pin.sym} 60 90 0 1 {name=p23 lab=n2}
C {lab_pin.sym} 60 150 0 1 {name=p24 lab=WTAP_HP_N}
T {secondary, 1 turn} 100 120 0 0 0.3 0.3 {}
C {ind.sym} 0 240 0 0 {name=L3 value="'n_p**2*l_turn'" m=1}
C {lab_pin.sym} 0 210 0 0 {name=p31 lab=WTAP_HP_N}
C {lab_pin.sym} 0 270 0 0 {name=p32 lab=n3}
C {res.sym} 60 240 0 0 {name=R3 value="'twopi*f_q*n_p**2*l_turn/q_w'" m=1}
C {lab_pin.sym} 60 210 0 1 {name=p33 lab=n3}
C {lab_pin.sym} 60 270 0 1 {name=p34 lab=CTAP}
T {primary, 23 turns} 100 240 0 0 0.3 0.3 {}
C {ind.sym} 0 360 0 0 {name=L4 value="'n_p**2*l_turn'" m=1}
C {lab_pin.sym} 0 330 0 0 {name=p41 lab=CTAP}
C {lab_pin.sym} 0 390 0 0 {name=p42 lab=n4}
C {res.sym} 60 360 0 0 {name=R4 value="'twopi*f_q*n_p**2*l_turn/q_w'" m=1}
C {lab_pin.sym} 60 330 0 1 {name=p43 lab=n4}
C {lab_pin.sym} 60 390 0 1 {name=p44 lab=WTAP_HP_P}
T {primary, 23 turns} 100 360 0 0 0.3 0.3 {}
C {ind.sym} 0 480 0 0 {name=L5 value="'n_s**2*l_turn'" m=1}
C {lab_pin.sym} 0 450 0 0 {name=p51 lab=WTAP_HP_P}
C {lab_pin.sym} 0 510 0 0 {name=p52 lab=n5}
C {res.sym} 60 480 0 0 {name=R5 value="'twopi*f_q*n_s**2*l_turn/q_w'" m=1}
C {lab_pin.sym} 60 450 0 1 {name=p53 lab=n5}
C {lab_pin.sym} 60 510 0 1 {name=p54 lab=WTAP_LP_P}
T {secondary, 1 turn} 100 480 0 0 0.3 0.3 {}
C {ind.sym} 0 600 0 0 {name=L6 value="'n_t**2*l_turn'" m=1}
C {lab_pin.sym} 0 570 0 0 {name=p61 lab=WTAP_LP_P}
C {lab_pin.sym} 0 630 0 0 {name=p62 lab=n6}
C {res.sym} 60 600 0 0 {name=R6 value="'twopi*f_q*n_t**2*l_turn/q_w'" m=1}
C {lab_pin.sym} 60 570 0 1 {name=p63 lab=n6}
C {lab_pin.sym} 60 630 0 1 {name=p64 lab=OUT_P}
T {tertiary, 1 turn} 100 600 0 0 0.3 0.3 {}
C {k.sym} 400 0 0 0 {name=K12 K=0.75 L1=L1 L2=L2}
C {k.sym} 400 40 0 0 {name=K13 K=0.75 L1=L1 L2=L3}
C {k.sym} 400 80 0 0 {name=K14 K=0.75 L1=L1 L2=L4}
C {k.sym} 400 120 0 0 {name=K15 K=0.75 L1=L1 L2=L5}
C {k.sym} 400 160 0 0 {name=K16 K=0.75 L1=L1 L2=L6}
C {k.sym} 400 200 0 0 {name=K23 K=0.75 L1=L2 L2=L3}
C {k.sym} 400 240 0 0 {name=K24 K=0.75 L1=L2 L2=L4}
C {k.sym} 400 280 0 0 {name=K25 K=0.75 L1=L2 L2=L5}
C {k.sym} 400 320 0 0 {name=K26 K=0.75 L1=L2 L2=L6}
C {k.sym} 400 360 0 0 {name=K34 K=0.75 L1=L3 L2=L4}
C {k.sym} 400 400 0 0 {name=K35 K=0.75 L1=L3 L2=L5}
C {k.sym} 400 440 0 0 {name=K36 K=0.75 L1=L3 L2=L6}
C {k.sym} 400 480 0 0 {name=K45 K=0.75 L1=L4 L2=L5}
C {k.sym} 400 520 0 0 {name=K46 K=0.75 L1=L4 L2=L6}
C {k.sym} 400 560 0 0 {name=K56 K=0.75 L1=L5 L2=L6}
T {k of 0.75 between every pair of sections} 450 0 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=p71 lab=OUT_P}
C {lab_pin.sym} 700 30 0 1 {name=p72 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=p73 lab=OUT_N}
C {lab_pin.sym} 800 30 0 1 {name=p74 lab=VSS}
T {0.1 pF a side: the tap lines' 0.15 nH moved the tuning, and hp_pae at tt gave 13.97, 14.18, 14.27 and 14.29 dBm with 0.6, 0.34, 0.15 and 0.05 pF} 700 60 0 0 0.3 0.3 {}
T {wire loads} 0 720 0 0 0.4 0.4 {}
C {res.sym} 0 800 0 0 {name=RW1 value=0.1 m=1}
C {lab_pin.sym} 0 770 0 0 {name=pw1a lab=TAP_HP_P}
C {lab_pin.sym} 0 830 0 0 {name=pw1b lab=wl1}
C {ind.sym} 100 800 0 0 {name=LW1 value=0.15n m=1}
C {lab_pin.sym} 100 770 0 1 {name=pw1c lab=wl1}
C {lab_pin.sym} 100 830 0 1 {name=pw1d lab=WTAP_HP_P}
T {150 um of TopMetal2, 10 um wide, from the core edge to the winding: 0.1 ohm, 0.15 nH} 160 800 0 0 0.3 0.3 {}
C {res.sym} 0 920 0 0 {name=RW2 value=0.1 m=1}
C {lab_pin.sym} 0 890 0 0 {name=pw2a lab=TAP_HP_N}
C {lab_pin.sym} 0 950 0 0 {name=pw2b lab=wl2}
C {ind.sym} 100 920 0 0 {name=LW2 value=0.15n m=1}
C {lab_pin.sym} 100 890 0 1 {name=pw2c lab=wl2}
C {lab_pin.sym} 100 950 0 1 {name=pw2d lab=WTAP_HP_N}
T {as the other hp tap line} 160 920 0 0 0.3 0.3 {}
C {res.sym} 0 1040 0 0 {name=RW3 value=0.15 m=1}
C {lab_pin.sym} 0 1010 0 0 {name=pw3a lab=TAP_LP_P}
C {lab_pin.sym} 0 1070 0 0 {name=pw3b lab=wl3}
C {ind.sym} 100 1040 0 0 {name=LW3 value=0.2n m=1}
C {lab_pin.sym} 100 1010 0 1 {name=pw3c lab=wl3}
C {lab_pin.sym} 100 1070 0 1 {name=pw3d lab=WTAP_LP_P}
T {200 um of TopMetal2, 10 um wide, to the lp taps} 160 1040 0 0 0.3 0.3 {}
C {res.sym} 0 1160 0 0 {name=RW4 value=0.15 m=1}
C {lab_pin.sym} 0 1130 0 0 {name=pw4a lab=TAP_LP_N}
C {lab_pin.sym} 0 1190 0 0 {name=pw4b lab=wl4}
C {ind.sym} 100 1160 0 0 {name=LW4 value=0.2n m=1}
C {lab_pin.sym} 100 1130 0 1 {name=pw4c lab=wl4}
C {lab_pin.sym} 100 1190 0 1 {name=pw4d lab=WTAP_LP_N}
T {as the other lp tap line} 160 1160 0 0 0.3 0.3 {}
C {res.sym} 0 1280 0 0 {name=RW5 value=0.05 m=1}
C {lab_pin.sym} 0 1250 0 0 {name=pw5a lab=VPA}
C {lab_pin.sym} 0 1310 0 0 {name=pw5b lab=wl5}
C {ind.sym} 100 1280 0 0 {name=LW5 value=0.1n m=1}
C {lab_pin.sym} 100 1250 0 1 {name=pw5c lab=wl5}
C {lab_pin.sym} 100 1310 0 1 {name=pw5d lab=CTAP}
T {supply strap to the centre tap, 200 um by 30 um of TopMetal2} 160 1280 0 0 0.3 0.3 {}
