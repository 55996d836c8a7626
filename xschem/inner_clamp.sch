v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=XHP_P}
C {iopin.sym} -400 40 0 0 {name=p2 lab=XHP_N}
C {iopin.sym} -400 80 0 0 {name=p3 lab=XLP_P}
C {iopin.sym} -400 120 0 0 {name=p4 lab=XLP_N}
C {ipin.sym} -400 160 0 0 {name=p5 lab=HP_ON}
C {ipin.sym} -400 200 0 0 {name=p6 lab=LP_ON}
C {iopin.sym} -400 240 0 0 {name=p7 lab=V12}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
T {clamp gate level} 0 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RTOP[9:0] w=0.5e-6 l=44e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=p9 lab=V12}
C {lab_pin.sym} 0 30 0 1 {name=p10 lab=gate_dc}
T {ten bleed units in parallel, 13 kohm} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 0 0 0 {name=RBOT w=0.5e-6 l=44e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 1 {name=p11 lab=gate_dc}
C {lab_pin.sym} 300 30 0 1 {name=p12 lab=divider}
T {one bleed unit, 130 kohm, so the gate rests at 10/11 of V12} 240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MENHP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=p13 lab=divider}
C {lab_pin.sym} 620 30 0 1 {name=p14 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=p15 lab=HP_ON}
C {lab_pin.sym} 620 0 0 1 {name=p16 lab=VSS}
T {divider on in HP mode} 540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MENLP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=p17 lab=divider}
C {lab_pin.sym} 920 30 0 1 {name=p18 lab=VSS}
C {lab_pin.sym} 880 0 0 0 {name=p19 lab=LP_ON}
C {lab_pin.sym} 920 0 0 1 {name=p20 lab=VSS}
T {divider on in LP mode} 840 45 0 0 0.2 0.2 {}
T {HP clamp, P side} 0 180 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 0 300 0 0 {name=RGHP_P w=0.5e-6 l=44e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 1 {name=p21 lab=gate_dc}
C {lab_pin.sym} 0 330 0 1 {name=p22 lab=gate_hp_p}
T {one bleed unit, 130 kohm, so the detector holds the gate near its threshold. After a burst the gate takes microseconds to return.} -60 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=CGHP_P model=cap_cmim w=115u l=115u m=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 1 {name=p23 lab=gate_hp_p}
C {lab_pin.sym} 300 330 0 1 {name=p24 lab=VSS}
T {holds the gate against the clamp's own gate-source coupling} 240 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=MDETHP_P l=0.45u w=240u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=p25 lab=gate_hp_p}
C {lab_pin.sym} 580 300 0 0 {name=p26 lab=gate_hp_p}
C {lab_pin.sym} 620 330 0 1 {name=p27 lab=XHP_P}
C {lab_pin.sym} 620 300 0 1 {name=p28 lab=VSS}
T {pulls the gate to a threshold above the inner-node trough, so only a swinging node is clamped. 240 um, because 60 um left the gate still falling 300 ns into full drive} 540 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MCLHP_P l=0.13u w=2400u ng=240 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=p29 lab=XHP_P}
C {lab_pin.sym} 920 330 0 1 {name=p30 lab=VSS}
C {lab_pin.sym} 880 300 0 0 {name=p31 lab=gate_hp_p}
C {lab_pin.sym} 920 300 0 1 {name=p32 lab=V12}
T {sinks the cascode current at the drain peak. 2400 um for 1.5 V at ss_cold, where both thresholds are highest} 840 345 0 0 0.2 0.2 {}
T {HP clamp, N side} 0 480 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=RGHP_N w=0.5e-6 l=44e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 1 {name=p33 lab=gate_dc}
C {lab_pin.sym} 0 630 0 1 {name=p34 lab=gate_hp_n}
T {one bleed unit, 130 kohm, so the detector holds the gate near its threshold. After a burst the gate takes microseconds to return.} -60 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=CGHP_N model=cap_cmim w=115u l=115u m=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 1 {name=p35 lab=gate_hp_n}
C {lab_pin.sym} 300 630 0 1 {name=p36 lab=VSS}
T {holds the gate against the clamp's own gate-source coupling} 240 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MDETHP_N l=0.45u w=240u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=p37 lab=gate_hp_n}
C {lab_pin.sym} 580 600 0 0 {name=p38 lab=gate_hp_n}
C {lab_pin.sym} 620 630 0 1 {name=p39 lab=XHP_N}
C {lab_pin.sym} 620 600 0 1 {name=p40 lab=VSS}
T {as the P side} 540 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MCLHP_N l=0.13u w=2400u ng=240 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=p41 lab=XHP_N}
C {lab_pin.sym} 920 630 0 1 {name=p42 lab=VSS}
C {lab_pin.sym} 880 600 0 0 {name=p43 lab=gate_hp_n}
C {lab_pin.sym} 920 600 0 1 {name=p44 lab=V12}
T {as the P side} 840 645 0 0 0.2 0.2 {}
T {LP clamp, P side} 0 780 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 0 900 0 0 {name=RGLP_P w=0.5e-6 l=44e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 1 {name=p45 lab=gate_dc}
C {lab_pin.sym} 0 930 0 1 {name=p46 lab=gate_lp_p}
T {one bleed unit, 130 kohm, so the detector holds the gate near its threshold. After a burst the gate takes microseconds to return.} -60 945 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 900 0 0 {name=CGLP_P model=cap_cmim w=82u l=82u m=1 spiceprefix=X}
C {lab_pin.sym} 300 870 0 1 {name=p47 lab=gate_lp_p}
C {lab_pin.sym} 300 930 0 1 {name=p48 lab=VSS}
T {holds the gate against the clamp's own gate-source coupling} 240 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 900 0 0 {name=MDETLP_P l=0.45u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=p49 lab=gate_lp_p}
C {lab_pin.sym} 580 900 0 0 {name=p50 lab=gate_lp_p}
C {lab_pin.sym} 620 930 0 1 {name=p51 lab=XLP_P}
C {lab_pin.sym} 620 900 0 1 {name=p52 lab=VSS}
T {half the HP detector} 540 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 900 0 0 {name=MCLLP_P l=0.13u w=800u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 1 {name=p53 lab=XLP_P}
C {lab_pin.sym} 920 930 0 1 {name=p54 lab=VSS}
C {lab_pin.sym} 880 900 0 0 {name=p55 lab=gate_lp_p}
C {lab_pin.sym} 920 900 0 1 {name=p56 lab=V12}
T {800 um holds the off LP node to 1.46 V at ff_cold, its worst case} 840 945 0 0 0.2 0.2 {}
T {LP clamp, N side} 0 1080 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 0 1200 0 0 {name=RGLP_N w=0.5e-6 l=44e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 1 {name=p57 lab=gate_dc}
C {lab_pin.sym} 0 1230 0 1 {name=p58 lab=gate_lp_n}
T {one bleed unit, 130 kohm, so the detector holds the gate near its threshold. After a burst the gate takes microseconds to return.} -60 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1200 0 0 {name=CGLP_N model=cap_cmim w=82u l=82u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1170 0 1 {name=p59 lab=gate_lp_n}
C {lab_pin.sym} 300 1230 0 1 {name=p60 lab=VSS}
T {holds the gate against the clamp's own gate-source coupling} 240 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1200 0 0 {name=MDETLP_N l=0.45u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=p61 lab=gate_lp_n}
C {lab_pin.sym} 580 1200 0 0 {name=p62 lab=gate_lp_n}
C {lab_pin.sym} 620 1230 0 1 {name=p63 lab=XLP_N}
C {lab_pin.sym} 620 1200 0 1 {name=p64 lab=VSS}
T {half the HP detector} 540 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=MCLLP_N l=0.13u w=800u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=p65 lab=XLP_N}
C {lab_pin.sym} 920 1230 0 1 {name=p66 lab=VSS}
C {lab_pin.sym} 880 1200 0 0 {name=p67 lab=gate_lp_n}
C {lab_pin.sym} 920 1200 0 1 {name=p68 lab=V12}
T {800 um holds the off LP node to 1.46 V at ff_cold, its worst case} 840 1245 0 0 0.2 0.2 {}
