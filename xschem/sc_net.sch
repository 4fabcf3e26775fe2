v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNR l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ota}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ph_rst}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=inn}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {MNR: reset gate N: small, it takes the HCG reset sample with both sides at vclamp} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MPR l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=inn}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ph_rst_b}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=ota}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {MPR: reset gate P: 4x the N width, so N and P charges cancel at 1.30 V (within 0.14 fC over corners)} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MNO l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=ota}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=ph_out}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=out}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=vss}
T {MNO: output gate N: covers out up to about 1.8 V, small for low charge} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=MPO l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l13 lab=out}
C {lab_pin.sym} 380 300 0 0 {name=l14 lab=ph_out_b}
C {lab_pin.sym} 420 330 0 1 {name=l15 lab=ota}
C {lab_pin.sym} 420 300 0 1 {name=l16 lab=vdd}
T {MPO: output gate P: carries out near 2.2 V where N is off, ron under 5 kohm, sized with N so the LCG sample charge cancels} 460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNL l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l17 lab=col}
C {lab_pin.sym} -20 600 0 0 {name=l18 lab=ph_ls}
C {lab_pin.sym} 20 630 0 1 {name=l19 lab=cser_b}
C {lab_pin.sym} 20 600 0 1 {name=l20 lab=vss}
T {MNL: column gate N: carries the low end of the column down to 0.30 V} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MPL l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l21 lab=cser_b}
C {lab_pin.sym} 380 600 0 0 {name=l22 lab=ph_ls_b}
C {lab_pin.sym} 420 630 0 1 {name=l23 lab=col}
C {lab_pin.sym} 420 600 0 1 {name=l24 lab=vdd}
T {MPL: column gate P: carries the top of the column at vdd - 1.2 V} 460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MNP1 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l25 lab=cser_b}
C {lab_pin.sym} -20 900 0 0 {name=l26 lab=ph_ls_b}
C {lab_pin.sym} 20 930 0 1 {name=l27 lab=cser_mid}
C {lab_pin.sym} 20 900 0 1 {name=l28 lab=vss}
T {MNP1: plate reset, plate side: off in the LCG read, so the plate sees one off drain} 60 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 900 0 0 {name=MNP2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l29 lab=cser_mid}
C {lab_pin.sym} 380 900 0 0 {name=l30 lab=ph_rst}
C {lab_pin.sym} 420 930 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 420 900 0 1 {name=l32 lab=vss}
T {MNP2: plate reset, vss side: tau with Cser about 10 ns against a 2 us reset} 460 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MPI1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l34 lab=ph_rst}
C {lab_pin.sym} 20 1230 0 1 {name=l35 lab=ph_rst_b}
C {lab_pin.sym} 20 1200 0 1 {name=l36 lab=vdd}
T {MPI1: ph_rst inverter P: near minimum, 10 ns edges set by the phase} 60 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1200 0 0 {name=MNI1 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l37 lab=ph_rst_b}
C {lab_pin.sym} 380 1200 0 0 {name=l38 lab=ph_rst}
C {lab_pin.sym} 420 1230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 420 1200 0 1 {name=l40 lab=vss}
T {MNI1: ph_rst inverter N: small, full-supply L} 460 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=MPI2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -20 1500 0 0 {name=l42 lab=ph_out}
C {lab_pin.sym} 20 1530 0 1 {name=l43 lab=ph_out_b}
C {lab_pin.sym} 20 1500 0 1 {name=l44 lab=vdd}
T {MPI2: ph_out inverter P: near minimum, 10 ns edges set by the phase} 60 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1500 0 0 {name=MNI2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l45 lab=ph_out_b}
C {lab_pin.sym} 380 1500 0 0 {name=l46 lab=ph_out}
C {lab_pin.sym} 420 1530 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 420 1500 0 1 {name=l48 lab=vss}
T {MNI2: ph_out inverter N: small, full-supply L} 460 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=MPI3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l50 lab=ph_ls}
C {lab_pin.sym} 20 1830 0 1 {name=l51 lab=ph_ls_b}
C {lab_pin.sym} 20 1800 0 1 {name=l52 lab=vdd}
T {MPI3: ph_ls inverter P: near minimum, 10 ns edges set by the phase} 60 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1800 0 0 {name=MNI3 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l53 lab=ph_ls_b}
C {lab_pin.sym} 380 1800 0 0 {name=l54 lab=ph_ls}
C {lab_pin.sym} 420 1830 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 420 1800 0 1 {name=l56 lab=vss}
T {MNI3: ph_ls inverter N: small, full-supply L} 460 1840 0 0 0.2 0.2 {}
T {Cs: 24 units of 3.6 by 9.2 um (33 um2, one strip pitch wide), HCG gain 6.0 with CF} 1200 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CS1 model=cap_cmim w=3.6e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l57 lab=inn}
C {lab_pin.sym} 1200 30 0 1 {name=l58 lab=col}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=CS2 model=cap_cmim w=3.6e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l59 lab=inn}
C {lab_pin.sym} 1300 30 0 1 {name=l60 lab=col}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CS3 model=cap_cmim w=3.6e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l61 lab=inn}
C {lab_pin.sym} 1400 30 0 1 {name=l62 lab=col}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=CS4 model=cap_cmim w=3.6e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l63 lab=inn}
C {lab_pin.sym} 1500 30 0 1 {name=l64 lab=col}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=CS5 model=cap_cmim w=3.6e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l65 lab=inn}
C {lab_pin.sym} 1600 30 0 1 {name=l66 lab=col}
C {sg13g2_pr/cap_cmim.sym} 1700 0 0 0 {name=CS6 model=cap_cmim w=3.6e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l67 lab=inn}
C {lab_pin.sym} 1700 30 0 1 {name=l68 lab=col}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=CS7 model=cap_cmim w=3.6e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=l69 lab=inn}
C {lab_pin.sym} 1800 30 0 1 {name=l70 lab=col}
C {sg13g2_pr/cap_cmim.sym} 1900 0 0 0 {name=CS8 model=cap_cmim w=3.6e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 1 {name=l71 lab=inn}
C {lab_pin.sym} 1900 30 0 1 {name=l72 lab=col}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CS9 model=cap_cmim w=3.6e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l73 lab=inn}
C {lab_pin.sym} 2000 30 0 1 {name=l74 lab=col}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=CS10 model=cap_cmim w=3.6e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l75 lab=inn}
C {lab_pin.sym} 2100 30 0 1 {name=l76 lab=col}
C {sg13g2_pr/cap_cmim.sym} 2200 0 0 0 {name=CS11 model=cap_cmim w=3.6e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 1 {name=l77 lab=inn}
C {lab_pin.sym} 2200 30 0 1 {name=l78 lab=col}
C {sg13g2_pr/cap_cmim.sym} 2300 0 0 0 {name=CS12 model=cap_cmim w=3.6e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 -30 0 1 {name=l79 lab=inn}
C {lab_pin.sym} 2300 30 0 1 {name=l80 lab=col}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=CS13 model=cap_cmim w=3.6e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 1 {name=l81 lab=inn}
C {lab_pin.sym} 2400 30 0 1 {name=l82 lab=col}
C {sg13g2_pr/cap_cmim.sym} 2500 0 0 0 {name=CS14 model=cap_cmim w=3.6e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 -30 0 1 {name=l83 lab=inn}
C {lab_pin.sym} 2500 30 0 1 {name=l84 lab=col}
C {sg13g2_pr/cap_cmim.sym} 2600 0 0 0 {name=CS15 model=cap_cmim w=3.6e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 1 {name=l85 lab=inn}
C {lab_pin.sym} 2600 30 0 1 {name=l86 lab=col}
C {sg13g2_pr/cap_cmim.sym} 2700 0 0 0 {name=CS16 model=cap_cmim w=3.6e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 -30 0 1 {name=l87 lab=inn}
C {lab_pin.sym} 2700 30 0 1 {name=l88 lab=col}
C {sg13g2_pr/cap_cmim.sym} 2800 0 0 0 {name=CS17 model=cap_cmim w=3.6e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 1 {name=l89 lab=inn}
C {lab_pin.sym} 2800 30 0 1 {name=l90 lab=col}
C {sg13g2_pr/cap_cmim.sym} 2900 0 0 0 {name=CS18 model=cap_cmim w=3.6e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2900 -30 0 1 {name=l91 lab=inn}
C {lab_pin.sym} 2900 30 0 1 {name=l92 lab=col}
C {sg13g2_pr/cap_cmim.sym} 3000 0 0 0 {name=CS19 model=cap_cmim w=3.6e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 1 {name=l93 lab=inn}
C {lab_pin.sym} 3000 30 0 1 {name=l94 lab=col}
C {sg13g2_pr/cap_cmim.sym} 3100 0 0 0 {name=CS20 model=cap_cmim w=3.6e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3100 -30 0 1 {name=l95 lab=inn}
C {lab_pin.sym} 3100 30 0 1 {name=l96 lab=col}
C {sg13g2_pr/cap_cmim.sym} 3200 0 0 0 {name=CS21 model=cap_cmim w=3.6e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 -30 0 1 {name=l97 lab=inn}
C {lab_pin.sym} 3200 30 0 1 {name=l98 lab=col}
C {sg13g2_pr/cap_cmim.sym} 3300 0 0 0 {name=CS22 model=cap_cmim w=3.6e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 -30 0 1 {name=l99 lab=inn}
C {lab_pin.sym} 3300 30 0 1 {name=l100 lab=col}
C {sg13g2_pr/cap_cmim.sym} 3400 0 0 0 {name=CS23 model=cap_cmim w=3.6e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3400 -30 0 1 {name=l101 lab=inn}
C {lab_pin.sym} 3400 30 0 1 {name=l102 lab=col}
C {sg13g2_pr/cap_cmim.sym} 3500 0 0 0 {name=CS24 model=cap_cmim w=3.6e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 -30 0 1 {name=l103 lab=inn}
C {lab_pin.sym} 3500 30 0 1 {name=l104 lab=col}
T {CF: 4 units} 1200 210 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=CF1 model=cap_cmim w=3.6e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 1 {name=l105 lab=inn}
C {lab_pin.sym} 1200 330 0 1 {name=l106 lab=ota}
C {sg13g2_pr/cap_cmim.sym} 1300 300 0 0 {name=CF2 model=cap_cmim w=3.6e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 270 0 1 {name=l107 lab=inn}
C {lab_pin.sym} 1300 330 0 1 {name=l108 lab=ota}
C {sg13g2_pr/cap_cmim.sym} 1400 300 0 0 {name=CF3 model=cap_cmim w=3.6e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 270 0 1 {name=l109 lab=inn}
C {lab_pin.sym} 1400 330 0 1 {name=l110 lab=ota}
C {sg13g2_pr/cap_cmim.sym} 1500 300 0 0 {name=CF4 model=cap_cmim w=3.6e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 270 0 1 {name=l111 lab=inn}
C {lab_pin.sym} 1500 330 0 1 {name=l112 lab=ota}
T {Cser: 15 units and the trim CSERT, set on the extracted strip network for a gain ratio of 10 (LCG gain near 0.599 with the 10-unit ADC capacitor)} 1200 510 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=CSER1 model=cap_cmim w=3.6e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 1 {name=l113 lab=out}
C {lab_pin.sym} 1200 630 0 1 {name=l114 lab=cser_b}
C {sg13g2_pr/cap_cmim.sym} 1300 600 0 0 {name=CSER2 model=cap_cmim w=3.6e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 570 0 1 {name=l115 lab=out}
C {lab_pin.sym} 1300 630 0 1 {name=l116 lab=cser_b}
C {sg13g2_pr/cap_cmim.sym} 1400 600 0 0 {name=CSER3 model=cap_cmim w=3.6e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 570 0 1 {name=l117 lab=out}
C {lab_pin.sym} 1400 630 0 1 {name=l118 lab=cser_b}
C {sg13g2_pr/cap_cmim.sym} 1500 600 0 0 {name=CSER4 model=cap_cmim w=3.6e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 570 0 1 {name=l119 lab=out}
C {lab_pin.sym} 1500 630 0 1 {name=l120 lab=cser_b}
C {sg13g2_pr/cap_cmim.sym} 1600 600 0 0 {name=CSER5 model=cap_cmim w=3.6e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 1 {name=l121 lab=out}
C {lab_pin.sym} 1600 630 0 1 {name=l122 lab=cser_b}
C {sg13g2_pr/cap_cmim.sym} 1700 600 0 0 {name=CSER6 model=cap_cmim w=3.6e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 570 0 1 {name=l123 lab=out}
C {lab_pin.sym} 1700 630 0 1 {name=l124 lab=cser_b}
C {sg13g2_pr/cap_cmim.sym} 1800 600 0 0 {name=CSER7 model=cap_cmim w=3.6e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 570 0 1 {name=l125 lab=out}
C {lab_pin.sym} 1800 630 0 1 {name=l126 lab=cser_b}
C {sg13g2_pr/cap_cmim.sym} 1900 600 0 0 {name=CSER8 model=cap_cmim w=3.6e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 570 0 1 {name=l127 lab=out}
C {lab_pin.sym} 1900 630 0 1 {name=l128 lab=cser_b}
C {sg13g2_pr/cap_cmim.sym} 2000 600 0 0 {name=CSER9 model=cap_cmim w=3.6e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 570 0 1 {name=l129 lab=out}
C {lab_pin.sym} 2000 630 0 1 {name=l130 lab=cser_b}
C {sg13g2_pr/cap_cmim.sym} 2100 600 0 0 {name=CSER10 model=cap_cmim w=3.6e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 570 0 1 {name=l131 lab=out}
C {lab_pin.sym} 2100 630 0 1 {name=l132 lab=cser_b}
C {sg13g2_pr/cap_cmim.sym} 2200 600 0 0 {name=CSER11 model=cap_cmim w=3.6e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 570 0 1 {name=l133 lab=out}
C {lab_pin.sym} 2200 630 0 1 {name=l134 lab=cser_b}
C {sg13g2_pr/cap_cmim.sym} 2300 600 0 0 {name=CSER12 model=cap_cmim w=3.6e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 570 0 1 {name=l135 lab=out}
C {lab_pin.sym} 2300 630 0 1 {name=l136 lab=cser_b}
C {sg13g2_pr/cap_cmim.sym} 2400 600 0 0 {name=CSER13 model=cap_cmim w=3.6e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 570 0 1 {name=l137 lab=out}
C {lab_pin.sym} 2400 630 0 1 {name=l138 lab=cser_b}
C {sg13g2_pr/cap_cmim.sym} 2500 600 0 0 {name=CSER14 model=cap_cmim w=3.6e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 570 0 1 {name=l139 lab=out}
C {lab_pin.sym} 2500 630 0 1 {name=l140 lab=cser_b}
C {sg13g2_pr/cap_cmim.sym} 2600 600 0 0 {name=CSER15 model=cap_cmim w=3.6e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2600 570 0 1 {name=l141 lab=out}
C {lab_pin.sym} 2600 630 0 1 {name=l142 lab=cser_b}
C {sg13g2_pr/cap_cmim.sym} 2700 600 0 0 {name=CSERT model=cap_cmim w=3.6e-6 l=10.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 570 0 1 {name=l169 lab=out}
C {lab_pin.sym} 2700 630 0 1 {name=l170 lab=cser_b}
T {CSERT: trim of about 1.2 units above the Cser units, 3.6 um wide like a unit; its length (trim_l in the layout) sets the gain ratio and carries the load of the out bus} 2600 680 0 0 0.2 0.2 {}
T {dummies: both plates on vss, one at each end of the stack} 1200 810 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1200 900 0 0 {name=CD1 model=cap_cmim w=3.6e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1200 930 0 1 {name=l148 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 900 0 0 {name=CD2 model=cap_cmim w=3.6e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 870 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 1300 930 0 1 {name=l150 lab=vss}
C {iopin.sym} -400 0 0 0 {name=p1 lab=col}
C {iopin.sym} -400 40 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 80 0 0 {name=p3 lab=ota}
C {iopin.sym} -400 120 0 0 {name=p4 lab=out}
C {iopin.sym} -400 160 0 0 {name=p5 lab=ph_rst}
C {iopin.sym} -400 200 0 0 {name=p6 lab=ph_out}
C {iopin.sym} -400 240 0 0 {name=p7 lab=ph_ls}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
