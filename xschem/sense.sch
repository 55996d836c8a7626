v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 0 0 0 {name=p1 lab=VPA}
C {iopin.sym} -800 40 0 0 {name=p2 lab=V12}
C {iopin.sym} -800 80 0 0 {name=p3 lab=VSS}
C {iopin.sym} -800 120 0 0 {name=p4 lab=REPD}
C {iopin.sym} -800 160 0 0 {name=p5 lab=IREF}
C {ipin.sym} -800 200 0 0 {name=p6 lab=SENSE_ON}
C {ipin.sym} -800 240 0 0 {name=p7 lab=STROBE}
C {opin.sym} -800 280 0 0 {name=p8 lab=CMP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MREP l=1u w=1600u ng=320 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p9 lab=VPA}
C {lab_pin.sym} 20 30 0 1 {name=p10 lab=REPD}
C {lab_pin.sym} -20 0 0 0 {name=p11 lab=REPD}
C {lab_pin.sym} 20 0 0 1 {name=p12 lab=VPA}
T {replica diode, 320 fingers of 5 um, about 0.5 V at 2 mA} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MOUT l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=p13 lab=VPA}
C {lab_pin.sym} 420 30 0 1 {name=p14 lab=Y}
C {lab_pin.sym} 380 0 0 0 {name=p15 lab=REPD}
C {lab_pin.sym} 420 0 0 1 {name=p16 lab=VPA}
T {8 of 320 fingers, 1/40} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MCAS l=0.45u w=160u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=p17 lab=Y}
C {lab_pin.sym} 820 30 0 1 {name=p18 lab=N1}
C {lab_pin.sym} 780 0 0 0 {name=p19 lab=CG}
C {lab_pin.sym} 820 0 0 1 {name=p20 lab=VPA}
T {cascode at 0.3 uA/um, low Vsg for headroom at 1.6 V} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MSTL l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=p21 lab=VPA}
C {lab_pin.sym} 1220 30 0 1 {name=p22 lab=A}
C {lab_pin.sym} 1180 0 0 0 {name=p23 lab=A}
C {lab_pin.sym} 1220 0 0 1 {name=p24 lab=VPA}
T {two replica units at 12.5 uA, so MOUT sees the diode voltage} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MSTH l=0.45u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=p25 lab=A}
C {lab_pin.sym} 1620 30 0 1 {name=p26 lab=CG}
C {lab_pin.sym} 1580 0 0 0 {name=p27 lab=CG}
C {lab_pin.sym} 1620 0 0 1 {name=p28 lab=VPA}
T {cascode density, 2 of 8 units} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MSTS l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=p29 lab=CG}
C {lab_pin.sym} 2020 30 0 1 {name=p30 lab=K}
C {lab_pin.sym} 1980 0 0 0 {name=p31 lab=SENSE_ON}
C {lab_pin.sym} 2020 0 0 1 {name=p32 lab=VSS}
T {hv switch, also keeps VPA off the lv sink} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MSTN l=4u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=p33 lab=K}
C {lab_pin.sym} 2420 30 0 1 {name=p34 lab=VSS}
C {lab_pin.sym} 2380 0 0 0 {name=p35 lab=IREF}
C {lab_pin.sym} 2420 0 0 1 {name=p36 lab=VSS}
T {two IREF units} 2340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MND l=4u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=p37 lab=N1}
C {lab_pin.sym} 2820 30 0 1 {name=p38 lab=VSS}
C {lab_pin.sym} 2780 0 0 0 {name=p39 lab=N1}
C {lab_pin.sym} 2820 0 0 1 {name=p40 lab=VSS}
T {IREF master copy, 50 uA at the trip point} 2740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNM l=4u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=p41 lab=LA}
C {lab_pin.sym} 20 330 0 1 {name=p42 lab=SA}
C {lab_pin.sym} -20 300 0 0 {name=p43 lab=N1}
C {lab_pin.sym} 20 300 0 1 {name=p44 lab=VSS}
T {replica side} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MNR l=4u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=p45 lab=LB}
C {lab_pin.sym} 420 330 0 1 {name=p46 lab=SB}
C {lab_pin.sym} 380 300 0 0 {name=p47 lab=IREF}
C {lab_pin.sym} 420 300 0 1 {name=p48 lab=VSS}
T {IREF side, eight 8/4 um units = 50 uA, sized for 0.3% sigma against the master} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MENA l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=p49 lab=SA}
C {lab_pin.sym} 820 330 0 1 {name=p50 lab=VSS}
C {lab_pin.sym} 780 300 0 0 {name=p51 lab=SENSE_ON}
C {lab_pin.sym} 820 300 0 1 {name=p52 lab=VSS}
T {enables, equal on both sides} 740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MENB l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=p53 lab=SB}
C {lab_pin.sym} 1220 330 0 1 {name=p54 lab=VSS}
C {lab_pin.sym} 1180 300 0 0 {name=p55 lab=SENSE_ON}
C {lab_pin.sym} 1220 300 0 1 {name=p56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MXA l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=p57 lab=V12}
C {lab_pin.sym} 1620 330 0 1 {name=p58 lab=LA}
C {lab_pin.sym} 1580 300 0 0 {name=p59 lab=LB}
C {lab_pin.sym} 1620 300 0 1 {name=p60 lab=V12}
T {cross-coupled pair} 1540 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MXB l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=p61 lab=V12}
C {lab_pin.sym} 2020 330 0 1 {name=p62 lab=LB}
C {lab_pin.sym} 1980 300 0 0 {name=p63 lab=LA}
C {lab_pin.sym} 2020 300 0 1 {name=p64 lab=V12}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=MPRA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=p65 lab=V12}
C {lab_pin.sym} 2420 330 0 1 {name=p66 lab=LA}
C {lab_pin.sym} 2380 300 0 0 {name=p67 lab=STROBE}
C {lab_pin.sym} 2420 300 0 1 {name=p68 lab=V12}
T {reset to V12 while STROBE is low} 2340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 300 0 0 {name=MPRB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=p69 lab=V12}
C {lab_pin.sym} 2820 330 0 1 {name=p70 lab=LB}
C {lab_pin.sym} 2780 300 0 0 {name=p71 lab=STROBE}
C {lab_pin.sym} 2820 300 0 1 {name=p72 lab=V12}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MEQ l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=p73 lab=LA}
C {lab_pin.sym} 20 630 0 1 {name=p74 lab=LB}
C {lab_pin.sym} -20 600 0 0 {name=p75 lab=STROBE}
C {lab_pin.sym} 20 600 0 1 {name=p76 lab=V12}
T {equaliser} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=p77 lab=V12}
C {lab_pin.sym} 420 630 0 1 {name=p78 lab=NB1}
C {lab_pin.sym} 380 600 0 0 {name=p79 lab=LB}
C {lab_pin.sym} 420 600 0 1 {name=p80 lab=V12}
T {CMP is the complement of LB, so both nodes high reads 0} 340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=p81 lab=NB1}
C {lab_pin.sym} 820 630 0 1 {name=p82 lab=VSS}
C {lab_pin.sym} 780 600 0 0 {name=p83 lab=LB}
C {lab_pin.sym} 820 600 0 1 {name=p84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MIDP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=p85 lab=V12}
C {lab_pin.sym} 1220 630 0 1 {name=p86 lab=NA1}
C {lab_pin.sym} 1180 600 0 0 {name=p87 lab=LA}
C {lab_pin.sym} 1220 600 0 1 {name=p88 lab=V12}
T {dummy load on LA} 1140 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MIDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=p89 lab=NA1}
C {lab_pin.sym} 1620 630 0 1 {name=p90 lab=VSS}
C {lab_pin.sym} 1580 600 0 0 {name=p91 lab=LA}
C {lab_pin.sym} 1620 600 0 1 {name=p92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MI2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=p93 lab=V12}
C {lab_pin.sym} 2020 630 0 1 {name=p94 lab=NB2}
C {lab_pin.sym} 1980 600 0 0 {name=p95 lab=NB1}
C {lab_pin.sym} 2020 600 0 1 {name=p96 lab=V12}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MI2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=p97 lab=NB2}
C {lab_pin.sym} 2420 630 0 1 {name=p98 lab=VSS}
C {lab_pin.sym} 2380 600 0 0 {name=p99 lab=NB1}
C {lab_pin.sym} 2420 600 0 1 {name=p100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=MI3P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=p101 lab=V12}
C {lab_pin.sym} 2820 630 0 1 {name=p102 lab=CMP}
C {lab_pin.sym} 2780 600 0 0 {name=p103 lab=NB2}
C {lab_pin.sym} 2820 600 0 1 {name=p104 lab=V12}
T {drives 20 fF} 2740 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MI3N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=p105 lab=CMP}
C {lab_pin.sym} 20 930 0 1 {name=p106 lab=VSS}
C {lab_pin.sym} -20 900 0 0 {name=p107 lab=NB2}
C {lab_pin.sym} 20 900 0 1 {name=p108 lab=VSS}
