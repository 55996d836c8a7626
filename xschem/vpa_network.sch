v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VPA}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=VSS}
T {centre tap even-harmonic termination} 0 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=CT model=cap_cmim w=63e-6 l=63e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 1 {name=l1 lab=VPA}
C {lab_pin.sym} 0 -270 0 1 {name=l2 lab=trap}
T {6 pF: with the strap and the halves' common-mode leakage it resonates near 3.6 GHz, so the drains see about 7 ohm at 2f instead of 40} 40 -300 0 0 0.25 0.25 {}
C {res.sym} 0 -200 0 0 {name=RWT value=0.02 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l3 lab=trap}
C {lab_pin.sym} 0 -170 0 0 {name=l4 lab=wt}
C {ind.sym} 100 -200 0 0 {name=LWT value=30p m=1}
C {lab_pin.sym} 100 -230 0 1 {name=l5 lab=wt}
C {lab_pin.sym} 100 -170 0 1 {name=l6 lab=VSS}
T {wire load: 60 um of TopMetal2 and its vias from the capacitor to the VSS bus} 140 -200 0 0 0.25 0.25 {}
T {damped decoupling} 0 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=RD w=6e-6 l=33e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l7 lab=VPA}
C {lab_pin.sym} 0 30 0 1 {name=l8 lab=damp}
T {40 ohm, three times the 13 ohm of the bond wire against CT: Q near 3 at 1.6 GHz, and little of the 2f current taken from the trap} 40 0 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 120 0 0 {name=CD[2:0] model=cap_cmim w=115e-6 l=115e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 90 0 1 {name=l9 lab=damp}
C {lab_pin.sym} 0 150 0 1 {name=l10 lab=VSS}
T {60 pF, ten times CT, so the damping resistor carries the bond wire's resonance} 40 120 0 0 0.25 0.25 {}
