v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=ibias}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=vclamp}
C {iopin.sym} -600 -520 0 0 {name=p3 lab=vbt}
C {iopin.sym} -600 -480 0 0 {name=p4 lab=vcn}
C {iopin.sym} -600 -440 0 0 {name=p5 lab=vcp}
C {iopin.sym} -600 -400 0 0 {name=p6 lab=vbs}
C {iopin.sym} -600 -360 0 0 {name=p7 lab=vcs}
C {iopin.sym} -600 -320 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 -280 0 0 {name=p9 lab=vss}
T {Reference} 0 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -600 0 0 {name=MREF l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=vbt}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=vss}
T {MREF: reference diode at 1.0 uA, the OTA tail M9 is five copies of it} 60 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -400 0 0 {name=MLINK l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l5 lab=ibias}
C {lab_pin.sym} -20 -400 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 20 -370 0 1 {name=l7 lab=vbt}
C {lab_pin.sym} 20 -400 0 1 {name=l8 lab=vss}
T {MLINK: joins the vbt pin to the diode drain, carries no DC current} 60 -360 0 0 0.2 0.2 {}
T {vbs filter} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MR l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l9 lab=ibias}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 20 -70 0 1 {name=l11 lab=vbs}
C {lab_pin.sym} 20 -100 0 1 {name=l12 lab=vss}
T {MR: long channel resistor with its gate on vdd, about 0.2 Mohm at tt, low enough that the sink settles to 1% within 12 us} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 150 0 0 {name=CF model=cap_cmim w=48u l=48u m=1 spiceprefix=X}
C {lab_pin.sym} 0 120 0 1 {name=l13 lab=vbs}
C {lab_pin.sym} 0 180 0 1 {name=l14 lab=vss}
T {CF: 3.5 pF, corner near 230 kHz at tt with MR, column noise near 62 uV at tt (col_sink_dc, 31 kohm follower), about twice that without it} 40 190 0 0 0.2 0.2 {}
T {PMOS master and copies} 1300 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -150 0 0 {name=MSP l=15u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -180 0 1 {name=l15 lab=vcp}
C {lab_pin.sym} 1280 -150 0 0 {name=l16 lab=vbt}
C {lab_pin.sym} 1320 -120 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1320 -150 0 1 {name=l18 lab=vss}
T {MSP: the reference device stretched to 0.15 uA for the PMOS master} 1360 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -600 0 0 {name=MPA l=14u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -630 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1280 -600 0 0 {name=l20 lab=vcp}
C {lab_pin.sym} 1320 -570 0 1 {name=l21 lab=pa}
C {lab_pin.sym} 1320 -600 0 1 {name=l22 lab=vdd}
T {MPA: triode top of the stack, drops about 0.27 V at tt} 1360 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -400 0 0 {name=MPB l=11.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -430 0 1 {name=l23 lab=pa}
C {lab_pin.sym} 1280 -400 0 0 {name=l24 lab=vcp}
C {lab_pin.sym} 1320 -370 0 1 {name=l25 lab=vcp}
C {lab_pin.sym} 1320 -400 0 1 {name=l26 lab=vdd}
T {MPB: diode under MPA, sets vdd - vcp = 1.40 V at tt, 1u wide so vcp moves less with temperature and M6 and M8 both keep 0.13 V at 3.0 V} 1360 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -600 0 0 {name=MPA2 l=14u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -630 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 2180 -600 0 0 {name=l28 lab=vcp}
C {lab_pin.sym} 2220 -570 0 1 {name=l29 lab=pa2}
C {lab_pin.sym} 2220 -600 0 1 {name=l30 lab=vdd}
T {MPA2: copy, 0.15 uA into vcs, same as MPA} 2260 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -400 0 0 {name=MPB2 l=11.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -430 0 1 {name=l31 lab=pa2}
C {lab_pin.sym} 2180 -400 0 0 {name=l32 lab=vcp}
C {lab_pin.sym} 2220 -370 0 1 {name=l33 lab=vcs}
C {lab_pin.sym} 2220 -400 0 1 {name=l34 lab=vdd}
T {MPB2: copy, 0.15 uA into vcs, same as MPB} 2260 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -600 0 0 {name=MPA3 l=14u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -630 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 3080 -600 0 0 {name=l36 lab=vcp}
C {lab_pin.sym} 3120 -570 0 1 {name=l37 lab=pa3}
C {lab_pin.sym} 3120 -600 0 1 {name=l38 lab=vdd}
T {MPA3: copy, 0.15 uA into vcn, same as MPA} 3160 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -400 0 0 {name=MPB3 l=11.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -430 0 1 {name=l39 lab=pa3}
C {lab_pin.sym} 3080 -400 0 0 {name=l40 lab=vcp}
C {lab_pin.sym} 3120 -370 0 1 {name=l41 lab=vcn}
C {lab_pin.sym} 3120 -400 0 1 {name=l42 lab=vdd}
T {MPB3: copy, 0.15 uA into vcn, same as MPB} 3160 -360 0 0 0.2 0.2 {}
T {Sink cascode gate} 1300 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 200 0 0 {name=MCS2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l43 lab=vcs}
C {lab_pin.sym} 1280 200 0 0 {name=l44 lab=vcs}
C {lab_pin.sym} 1320 230 0 1 {name=l45 lab=csm}
C {lab_pin.sym} 1320 200 0 1 {name=l46 lab=vss}
T {MCS2: the sink cascode (40u/2u at 3.0 uA) scaled to 0.15 uA} 1360 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 400 0 0 {name=MCS1 l=9u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l47 lab=csm}
C {lab_pin.sym} 1280 400 0 0 {name=l48 lab=vcs}
C {lab_pin.sym} 1320 430 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1320 400 0 1 {name=l50 lab=vss}
T {MCS1: triode, holds the sink bottom Vds near 0.2 V} 1360 440 0 0 0.2 0.2 {}
T {OTA NMOS cascode gate} 2200 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 200 0 0 {name=MCNR l=2u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l51 lab=vcn}
C {lab_pin.sym} 2180 200 0 0 {name=l52 lab=vcn}
C {lab_pin.sym} 2220 230 0 1 {name=l53 lab=cnm}
C {lab_pin.sym} 2220 200 0 1 {name=l54 lab=vss}
T {MCNR: diode, OTA cascode M3 scaled to 0.15 uA} 2260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 400 0 0 {name=MX l=16u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 370 0 1 {name=l55 lab=cnm}
C {lab_pin.sym} 2180 400 0 0 {name=l56 lab=vcn}
C {lab_pin.sym} 2220 430 0 1 {name=l57 lab=tr}
C {lab_pin.sym} 2220 400 0 1 {name=l58 lab=vss}
T {MX: sets the input Vds near 0.26 V, which puts vcn at vclamp + 0.42 V at tt} 2260 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 200 0 0 {name=MCNF l=2u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 170 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 3080 200 0 0 {name=l60 lab=vcn}
C {lab_pin.sym} 3120 230 0 1 {name=l61 lab=dr}
C {lab_pin.sym} 3120 200 0 1 {name=l62 lab=vss}
T {MCNF: an NMOS cascode at M3's current density, 0.16 uA, holds the MINR drain where M1 drain sits} 3160 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 400 0 0 {name=MINR l=0.5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 370 0 1 {name=l63 lab=dr}
C {lab_pin.sym} 3080 400 0 0 {name=l64 lab=vclamp}
C {lab_pin.sym} 3120 430 0 1 {name=l65 lab=tr}
C {lab_pin.sym} 3120 400 0 1 {name=l66 lab=vss}
T {MINR: half a finger of the OTA input M1 at 0.16 uA, its current density, gate on vclamp. L 0.5u is safe because MCNF holds its drain near 0.9 V} 3160 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 600 0 0 {name=MTR l=7u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 570 0 1 {name=l67 lab=tr}
C {lab_pin.sym} 3080 600 0 0 {name=l68 lab=vbt}
C {lab_pin.sym} 3120 630 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 3120 600 0 1 {name=l70 lab=vss}
T {MTR: replica tail, 0.31 uA for MINR and the MCNR stack} 3160 640 0 0 0.2 0.2 {}
T {Decoupling and wire loads} 0 500 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C2 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l71 lab=vcs}
C {lab_pin.sym} 0 630 0 1 {name=l72 lab=vss}
T {C2: holds vcs against column steps} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 600 0 0 {name=C3 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X}
C {lab_pin.sym} 500 570 0 1 {name=l73 lab=vcn}
C {lab_pin.sym} 500 630 0 1 {name=l74 lab=vss}
T {C3: holds vcn against the OTA cascode sources} 540 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 850 0 0 {name=C4 model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X}
C {lab_pin.sym} 0 820 0 1 {name=l75 lab=vcp}
C {lab_pin.sym} 0 880 0 1 {name=l76 lab=vdd}
T {C4: keeps vcp on vdd} 40 890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 850 0 0 {name=CW_vbt model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 500 820 0 1 {name=l77 lab=vbt}
C {lab_pin.sym} 500 880 0 1 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 620 850 0 0 {name=CW_vbs model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 620 820 0 1 {name=l79 lab=vbs}
C {lab_pin.sym} 620 880 0 1 {name=l80 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 740 850 0 0 {name=CW_vcs model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 740 820 0 1 {name=l81 lab=vcs}
C {lab_pin.sym} 740 880 0 1 {name=l82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 860 850 0 0 {name=CW_vcn model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 860 820 0 1 {name=l83 lab=vcn}
C {lab_pin.sym} 860 880 0 1 {name=l84 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 980 850 0 0 {name=CW_vcp model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 980 820 0 1 {name=l85 lab=vcp}
C {lab_pin.sym} 980 880 0 1 {name=l86 lab=vss}
