v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -200 0 0 {name=p1 lab=col}
C {iopin.sym} -600 -160 0 0 {name=p2 lab=vbs}
C {iopin.sym} -600 -120 0 0 {name=p3 lab=vcs}
C {iopin.sym} -600 -80 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=M2 l=2u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=col}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=vcs}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vss}
T {M2: cascode, W/L 20 keeps it near weak inversion, and with about 0.05 V across it at col = 0.25 V the current moves under 0.6%, eight 5u fingers to fit the strip} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M1 l=2u w=6.64u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=tail}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=vbs}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
T {M1: three fingers sized against the bias block's MBS diode, which sets 3.95 uA at tt; about 0.1 V of saturation margin at the vcs level the block sets} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 100 0 0 {name=C1 model=cap_cmim w=3.4e-6 l=9.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 70 0 1 {name=l9 lab=vcs}
C {lab_pin.sym} 300 130 0 1 {name=l10 lab=vss}
T {C1: one MIM unit of vcs decoupling, 33 um^2 (about 50 fF), so that the col steps of the other columns, coupled through their cascodes' Cgd, do not move the shared vcs here} 340 140 0 0 0.2 0.2 {}
