v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M1 l=0.5u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l1 lab=d1}
C {lab_pin.sym} -20 600 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 630 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 600 0 1 {name=l4 lab=vss}
T {M1: input, diode side: W/L 160 for weak inversion (gm/Id 29 /V at tt) and 63 uS at ss 70 C for tau, W L 40 um^2 for 1.6 mV offset, L 0.5u is safe because the cascode holds Vds under 1.2 V, sixteen 5u fingers to fit the strip} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=M2 l=0.5u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l5 lab=d2}
C {lab_pin.sym} 1180 600 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 1220 630 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 1220 600 0 1 {name=l8 lab=vss}
T {M2: input, output side: same as M1} 1260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M3 l=1.5u w=15u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=x}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=vcn}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=d1}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vss}
T {M3: NMOS cascode: L 1.5u for gm ro near 185 with its source pole well above the reset loop crossing, W/L 10 leaves out room down to 1.25 V, vcn window 0.2 to 0.64 V over vclamp, three 5u fingers to fit the strip} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=M4 l=1.5u w=15u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l13 lab=out}
C {lab_pin.sym} 1180 400 0 0 {name=l14 lab=vcn}
C {lab_pin.sym} 1220 430 0 1 {name=l15 lab=d2}
C {lab_pin.sym} 1220 400 0 1 {name=l16 lab=vss}
T {M4: NMOS cascode: same as M3} 1260 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=M5 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=p1}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=vcp}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=x}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vdd}
T {M5: PMOS cascode: W/L 8 keeps Vdsat near 0.15 V, so out reaches 2.2 V at 3.0 V} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=M6 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l21 lab=p2}
C {lab_pin.sym} 1180 200 0 0 {name=l22 lab=vcp}
C {lab_pin.sym} 1220 230 0 1 {name=l23 lab=out}
C {lab_pin.sym} 1220 200 0 1 {name=l24 lab=vdd}
T {M6: PMOS cascode: same as M5} 1260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M7 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l26 lab=x}
C {lab_pin.sym} 20 30 0 1 {name=l27 lab=p1}
C {lab_pin.sym} 20 0 0 1 {name=l28 lab=vdd}
T {M7: mirror load, diode side: W L 4 um^2 puts the mirror pole at 57 MHz at ss 70 C, six times the reset loop crossing, and with gm_p/gm_n near 0.16 gives 0.4 mV input offset} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M8 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l30 lab=x}
C {lab_pin.sym} 1220 30 0 1 {name=l31 lab=p2}
C {lab_pin.sym} 1220 0 0 1 {name=l32 lab=vdd}
T {M8: mirror load, output side: same as M7} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 800 0 0 {name=M9 l=2u w=10u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 580 800 0 0 {name=l34 lab=vbt}
C {lab_pin.sym} 620 830 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 620 800 0 1 {name=l36 lab=vss}
T {M9: tail: five 2u/2u fingers of the bias diode, 5.0 uA, Vds above 0.5 V at vclamp} 660 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 600 0 0 {name=C1 model=cap_cmim w=3.4e-6 l=9.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 1 {name=l37 lab=vcn}
C {lab_pin.sym} 1600 630 0 1 {name=l38 lab=vss}
T {C1: one MIM unit of vcn decoupling, 33 um^2 (about 50 fF), so that a step of the other columns of the array does not move the shared bias line here} 1640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 200 0 0 {name=C2 model=cap_cmim w=3.4e-6 l=9.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 170 0 1 {name=l39 lab=vcp}
C {lab_pin.sym} 1600 230 0 1 {name=l40 lab=vdd}
T {C2: one MIM unit of vcp decoupling to vdd, the same as C1} 1640 240 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 40 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 80 0 0 {name=p3 lab=out}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vbt}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vcn}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vcp}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
