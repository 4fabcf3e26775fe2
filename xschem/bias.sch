v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=ibias}
C {iopin.sym} -600 -640 0 0 {name=p10 lab=en}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=vclamp}
C {iopin.sym} -600 -520 0 0 {name=p3 lab=vbt}
C {iopin.sym} -600 -480 0 0 {name=p4 lab=vcn}
C {iopin.sym} -600 -440 0 0 {name=p5 lab=vcp}
C {iopin.sym} -600 -400 0 0 {name=p6 lab=vbs}
C {iopin.sym} -600 -360 0 0 {name=p7 lab=vcs}
C {iopin.sym} -600 -320 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 -280 0 0 {name=p9 lab=vss}
T {Reference and PMOS master} 1000 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -600 0 0 {name=MREF l=4u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 1 {name=l1 lab=ref}
C {lab_pin.sym} 980 -600 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 1020 -570 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 1020 -600 0 1 {name=l4 lab=vss}
T {MREF: reference diode at the 1.0 uA pin current, four 2u/4u fingers, large for low 1/f noise} 1060 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -400 0 0 {name=MNM l=4u w=15.2u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l5 lab=vpm}
C {lab_pin.sym} 980 -400 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 1020 -370 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 1020 -400 0 1 {name=l8 lab=vss}
T {MNM: eight fingers of MREF at 0.95 of its width, 2.0 uA into the PMOS master; at vpm its Vds is about 1.8 V above MREF's, which adds 5%} 1060 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -200 0 0 {name=MPM l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 980 -200 0 0 {name=l10 lab=vpm}
C {lab_pin.sym} 1020 -170 0 1 {name=l11 lab=pm}
C {lab_pin.sym} 1020 -200 0 1 {name=l12 lab=vdd}
T {MPM: PMOS master, two 2u/2u fingers at 1.0 uA each} 1060 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MPMC l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l13 lab=pm}
C {lab_pin.sym} 980 0 0 0 {name=l14 lab=vpc}
C {lab_pin.sym} 1020 30 0 1 {name=l15 lab=vpm}
C {lab_pin.sym} 1020 0 0 1 {name=l16 lab=vdd}
T {MPMC: cascode of the master, so that every copy sees the master's Vds} 1060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MNV l=4u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l17 lab=vpc}
C {lab_pin.sym} 980 200 0 0 {name=l18 lab=ref}
C {lab_pin.sym} 1020 230 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1020 200 0 1 {name=l20 lab=vss}
T {MNV: two fingers of MREF, 0.5 uA into MPV} 1060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 400 0 0 {name=MPV l=20u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 980 400 0 0 {name=l22 lab=vpc}
C {lab_pin.sym} 1020 430 0 1 {name=l23 lab=vpc}
C {lab_pin.sym} 1020 400 0 1 {name=l24 lab=vdd}
T {MPV: long diode, puts vpc about 0.25 V under the master's gate} 1060 440 0 0 0.2 0.2 {}
T {Tail bias vbt} 2000 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -600 0 0 {name=MPT l=2u w=48u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -630 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1980 -600 0 0 {name=l26 lab=vpm}
C {lab_pin.sym} 2020 -570 0 1 {name=l27 lab=mptx}
C {lab_pin.sym} 2020 -600 0 1 {name=l28 lab=vdd}
T {MPT: 24 fingers of the master, 24 uA into MBT} 2060 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -400 0 0 {name=MPTC l=2u w=48u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 1 {name=l29 lab=mptx}
C {lab_pin.sym} 1980 -400 0 0 {name=l30 lab=vpc}
C {lab_pin.sym} 2020 -370 0 1 {name=l31 lab=vbt}
C {lab_pin.sym} 2020 -400 0 1 {name=l32 lab=vdd}
T {MPTC: its cascode} 2060 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -200 0 0 {name=MBT l=2u w=48u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 1 {name=l33 lab=vbt}
C {lab_pin.sym} 1980 -200 0 0 {name=l34 lab=vbt}
C {lab_pin.sym} 2020 -170 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 2020 -200 0 1 {name=l36 lab=vss}
T {MBT: 24 fingers of the 2u/2u tail finger at 1.0 uA, so M9 carries 5.0 uA; 24 uA gives about 0.6 mS against 18 pF of tails} 2060 -160 0 0 0.2 0.2 {}
T {Sink bottom gate vbs} 3000 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -600 0 0 {name=MPS l=2u w=10u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -630 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 2980 -600 0 0 {name=l38 lab=vpm}
C {lab_pin.sym} 3020 -570 0 1 {name=l39 lab=mpsx}
C {lab_pin.sym} 3020 -600 0 1 {name=l40 lab=vdd}
T {MPS: five fingers of the master, 5.0 uA into the four of MBS, so each sink carries 1.25 times the tail finger's current for a faster column line} 3060 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -400 0 0 {name=MPSC l=2u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -430 0 1 {name=l41 lab=mpsx}
C {lab_pin.sym} 2980 -400 0 0 {name=l42 lab=vpc}
C {lab_pin.sym} 3020 -370 0 1 {name=l43 lab=vbd}
C {lab_pin.sym} 3020 -400 0 1 {name=l44 lab=vdd}
T {MPSC: its cascode} 3060 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -200 0 0 {name=MBS l=2u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -230 0 1 {name=l45 lab=vbd}
C {lab_pin.sym} 2980 -200 0 0 {name=l46 lab=vbd}
C {lab_pin.sym} 3020 -170 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 3020 -200 0 1 {name=l48 lab=vss}
T {MBS: quiet diode for vbs, apart from the disturbed vbt line, at 1.25 uA a finger from MPS} 3060 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3000 0 0 0 {name=RF w=0.5e-6 l=106u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -30 0 1 {name=l49 lab=vbr}
C {lab_pin.sym} 3000 30 0 1 {name=l50 lab=vbs}
T {RF: rhigh, about 0.3 Mohm at tt; with CF and the sinks' gates the corner is near 8 kHz} 3060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 200 0 0 {name=CF1 model=cap_cmim w=90u l=90u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 170 0 1 {name=l51 lab=vbs}
C {lab_pin.sym} 3000 230 0 1 {name=l52 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3120 200 0 0 {name=CF2 model=cap_cmim w=90u l=90u m=1 spiceprefix=X}
C {lab_pin.sym} 3120 170 0 1 {name=l53 lab=vbs}
C {lab_pin.sym} 3120 230 0 1 {name=l54 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3240 200 0 0 {name=CF3 model=cap_cmim w=90u l=90u m=1 spiceprefix=X}
C {lab_pin.sym} 3240 170 0 1 {name=l55 lab=vbs}
C {lab_pin.sym} 3240 230 0 1 {name=l56 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3360 200 0 0 {name=CF4 model=cap_cmim w=90u l=90u m=1 spiceprefix=X}
C {lab_pin.sym} 3360 170 0 1 {name=l57 lab=vbs}
C {lab_pin.sym} 3360 230 0 1 {name=l58 lab=vss}
T {CF: 4 MIMs of 90u x 90u, about 50 pF, returned to the sinks' vss rail} 3060 240 0 0 0.2 0.2 {}
T {PMOS cascode gate vcp} 4000 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 -600 0 0 {name=MNP l=2u w=30u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -630 0 1 {name=l59 lab=vcp}
C {lab_pin.sym} 3980 -600 0 0 {name=l60 lab=vbt}
C {lab_pin.sym} 4020 -570 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 4020 -600 0 1 {name=l62 lab=vss}
T {MNP: 15 tail fingers, 15 uA through the vcp stack, about 0.35 mS against 12 pF} 4060 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -400 0 0 {name=MPA l=4u w=11u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -430 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 3980 -400 0 0 {name=l64 lab=vcp}
C {lab_pin.sym} 4020 -370 0 1 {name=l65 lab=pa}
C {lab_pin.sym} 4020 -400 0 1 {name=l66 lab=vdd}
T {MPA: triode top of the stack, sets vdd - vcp = 1.40 V at tt with MPB} 4060 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -200 0 0 {name=MPB l=4u w=36u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -230 0 1 {name=l67 lab=pa}
C {lab_pin.sym} 3980 -200 0 0 {name=l68 lab=vcp}
C {lab_pin.sym} 4020 -170 0 1 {name=l69 lab=vcp}
C {lab_pin.sym} 4020 -200 0 1 {name=l70 lab=vdd}
T {MPB: diode under MPA, at about the current density of the old 0.15 uA stack} 4060 -160 0 0 0.2 0.2 {}
T {NMOS sink cascode gate vcs} 5000 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 -600 0 0 {name=MPC l=2u w=60u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 -630 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 4980 -600 0 0 {name=l72 lab=vpm}
C {lab_pin.sym} 5020 -570 0 1 {name=l73 lab=mpcx}
C {lab_pin.sym} 5020 -600 0 1 {name=l74 lab=vdd}
T {MPC: 30 fingers of the master, 30 uA into the vcs stack} 5060 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 -400 0 0 {name=MPCC l=2u w=60u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 -430 0 1 {name=l75 lab=mpcx}
C {lab_pin.sym} 4980 -400 0 0 {name=l76 lab=vpc}
C {lab_pin.sym} 5020 -370 0 1 {name=l77 lab=vcs}
C {lab_pin.sym} 5020 -400 0 1 {name=l78 lab=vdd}
T {MPCC: its cascode} 5060 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 -200 0 0 {name=MCS2 l=2u w=400u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 -230 0 1 {name=l79 lab=vcs}
C {lab_pin.sym} 4980 -200 0 0 {name=l80 lab=vcs}
C {lab_pin.sym} 5020 -170 0 1 {name=l81 lab=csm}
C {lab_pin.sym} 5020 -200 0 1 {name=l82 lab=vss}
T {MCS2: the sink cascode M2 (40u/2u at 3.0 uA) at ten times its width, 30 uA, about 0.7 mS against 23 pF} 5060 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 0 0 0 {name=MCS1 l=4u w=15u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 -30 0 1 {name=l83 lab=csm}
C {lab_pin.sym} 4980 0 0 0 {name=l84 lab=vcs}
C {lab_pin.sym} 5020 30 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 5020 0 0 1 {name=l86 lab=vss}
T {MCS1: triode, raises vcs so that the sink's M1 keeps about 0.1 V over its Vdsat} 5060 40 0 0 0.2 0.2 {}
T {OTA NMOS cascode gate vcn} 6000 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 -600 0 0 {name=MPN l=2u w=30u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 -630 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 5980 -600 0 0 {name=l88 lab=vpm}
C {lab_pin.sym} 6020 -570 0 1 {name=l89 lab=mpnx}
C {lab_pin.sym} 6020 -600 0 1 {name=l90 lab=vdd}
T {MPN: 15 fingers of the master, 15 uA into the vcn stack, about 0.35 mS against 13 pF} 6060 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 -400 0 0 {name=MPNC l=2u w=30u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 -430 0 1 {name=l91 lab=mpnx}
C {lab_pin.sym} 5980 -400 0 0 {name=l92 lab=vpc}
C {lab_pin.sym} 6020 -370 0 1 {name=l93 lab=vcn}
C {lab_pin.sym} 6020 -400 0 1 {name=l94 lab=vdd}
T {MPNC: its cascode} 6060 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 -200 0 0 {name=MCNR l=2u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 -230 0 1 {name=l95 lab=vcn}
C {lab_pin.sym} 5980 -200 0 0 {name=l96 lab=vcn}
C {lab_pin.sym} 6020 -170 0 1 {name=l97 lab=cnm}
C {lab_pin.sym} 6020 -200 0 1 {name=l98 lab=vss}
T {MCNR: diode, the OTA cascode M3 (15u/1.5u at 2.5 uA) at its current density} 6060 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 0 0 0 {name=MX l=4u w=10.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 -30 0 1 {name=l99 lab=cnm}
C {lab_pin.sym} 5980 0 0 0 {name=l100 lab=vcn}
C {lab_pin.sym} 6020 30 0 1 {name=l101 lab=tr}
C {lab_pin.sym} 6020 0 0 1 {name=l102 lab=vss}
T {MX: puts vcn at vclamp + 0.42 V at tt, the input Vds near 0.26 V} 6060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 200 0 0 {name=MCNF l=2u w=125u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 170 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 5980 200 0 0 {name=l104 lab=vcn}
C {lab_pin.sym} 6020 230 0 1 {name=l105 lab=dr}
C {lab_pin.sym} 6020 200 0 1 {name=l106 lab=vss}
T {MCNF: NMOS cascode at M3's current density, 16 uA, holds the MINR drain where M1's drain sits} 6060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 400 0 0 {name=MINR l=0.5u w=500u ng=50 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 370 0 1 {name=l107 lab=dr}
C {lab_pin.sym} 5980 400 0 0 {name=l108 lab=vclamp}
C {lab_pin.sym} 6020 430 0 1 {name=l109 lab=tr}
C {lab_pin.sym} 6020 400 0 1 {name=l110 lab=vss}
T {MINR: the OTA input M1 at its current density, 16 uA, gate on vclamp} 6060 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 600 0 0 {name=MTR l=2u w=62u ng=31 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 570 0 1 {name=l111 lab=tr}
C {lab_pin.sym} 5980 600 0 0 {name=l112 lab=vbt}
C {lab_pin.sym} 6020 630 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 6020 600 0 1 {name=l114 lab=vss}
T {MTR: replica tail, 31 fingers of the tail finger, 31 uA for MINR and the MCNR stack} 6060 640 0 0 0.2 0.2 {}
T {Standby} 7000 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7000 -600 0 0 {name=MIN1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 -630 0 1 {name=l201 lab=standby}
C {lab_pin.sym} 6980 -600 0 0 {name=l202 lab=en}
C {lab_pin.sym} 7020 -570 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 7020 -600 0 1 {name=l204 lab=vss}
T {MIN1: input inverter, standby is high while en is low} 7060 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7000 -400 0 0 {name=MIP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 -430 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 6980 -400 0 0 {name=l206 lab=en}
C {lab_pin.sym} 7020 -370 0 1 {name=l207 lab=standby}
C {lab_pin.sym} 7020 -400 0 1 {name=l208 lab=vdd}
T {MIP1: its pull-up} 7060 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7000 -200 0 0 {name=MIN2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 -230 0 1 {name=l209 lab=active}
C {lab_pin.sym} 6980 -200 0 0 {name=l210 lab=standby}
C {lab_pin.sym} 7020 -170 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 7020 -200 0 1 {name=l212 lab=vss}
T {MIN2: second inverter, active follows en one stage later than standby} 7060 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7000 0 0 0 {name=MIP2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 -30 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 6980 0 0 0 {name=l214 lab=standby}
C {lab_pin.sym} 7020 30 0 1 {name=l215 lab=active}
C {lab_pin.sym} 7020 0 0 1 {name=l216 lab=vdd}
T {MIP2: its pull-up} 7060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7000 200 0 0 {name=MCUT l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 170 0 1 {name=l217 lab=ibias}
C {lab_pin.sym} 6980 200 0 0 {name=l218 lab=active}
C {lab_pin.sym} 7020 230 0 1 {name=l219 lab=ref}
C {lab_pin.sym} 7020 200 0 1 {name=l220 lab=vss}
T {MCUT: cuts the ibias pin from the tree, so the chip's reference source pushes into an open pin in standby} 7060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7000 400 0 0 {name=MREFOFF l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 370 0 1 {name=l221 lab=ref}
C {lab_pin.sym} 6980 400 0 0 {name=l222 lab=standby}
C {lab_pin.sym} 7020 430 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 7020 400 0 1 {name=l224 lab=vss}
T {MREFOFF: reference and mirror gates to vss} 7060 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7000 600 0 0 {name=MPMOFF l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 570 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 6980 600 0 0 {name=l226 lab=active}
C {lab_pin.sym} 7020 630 0 1 {name=l227 lab=vpm}
C {lab_pin.sym} 7020 600 0 1 {name=l228 lab=vdd}
T {MPMOFF: PMOS master and copy gates to vdd, after MHOLD has opened} 7060 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 8000 -600 0 0 {name=MBTOFF l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8020 -630 0 1 {name=l229 lab=vbt}
C {lab_pin.sym} 7980 -600 0 0 {name=l230 lab=standby}
C {lab_pin.sym} 8020 -570 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 8020 -600 0 1 {name=l232 lab=vss}
T {MBTOFF: vbt to vss, every tail off} 8060 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 8000 -400 0 0 {name=MCNOFF l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8020 -430 0 1 {name=l233 lab=vcn}
C {lab_pin.sym} 7980 -400 0 0 {name=l234 lab=standby}
C {lab_pin.sym} 8020 -370 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 8020 -400 0 1 {name=l236 lab=vss}
T {MCNOFF: vcn to vss} 8060 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 8000 -200 0 0 {name=MCSOFF l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8020 -230 0 1 {name=l237 lab=vcs}
C {lab_pin.sym} 7980 -200 0 0 {name=l238 lab=standby}
C {lab_pin.sym} 8020 -170 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 8020 -200 0 1 {name=l240 lab=vss}
T {MCSOFF: vcs to vss, every sink off} 8060 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 8000 0 0 0 {name=MCPOFF l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8020 -30 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 7980 0 0 0 {name=l242 lab=active}
C {lab_pin.sym} 8020 30 0 1 {name=l243 lab=vcp}
C {lab_pin.sym} 8020 0 0 1 {name=l244 lab=vdd}
T {MCPOFF: vcp to vdd} 8060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 8000 200 0 0 {name=MBDOFF l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8020 170 0 1 {name=l245 lab=vbd}
C {lab_pin.sym} 7980 200 0 0 {name=l246 lab=standby}
C {lab_pin.sym} 8020 230 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 8020 200 0 1 {name=l248 lab=vss}
T {MBDOFF: vbs diode node to vss} 8060 240 0 0 0.2 0.2 {}
T {Hold and wake bypass of the vbs filter} 9000 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 9000 -600 0 0 {name=MHOLD1 l=0.6u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9020 -630 0 1 {name=l301 lab=vbd}
C {lab_pin.sym} 8980 -600 0 0 {name=l302 lab=en}
C {lab_pin.sym} 9020 -570 0 1 {name=l303 lab=mid}
C {lab_pin.sym} 9020 -600 0 1 {name=l304 lab=vss}
T {MHOLD1: hold switch, diode side; en drives it directly, so it opens before the tree stops} 9060 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 9000 -400 0 0 {name=MHOLD2 l=0.6u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9020 -430 0 1 {name=l305 lab=mid}
C {lab_pin.sym} 8980 -400 0 0 {name=l306 lab=en}
C {lab_pin.sym} 9020 -370 0 1 {name=l307 lab=vbr}
C {lab_pin.sym} 9020 -400 0 1 {name=l308 lab=vss}
T {MHOLD2: hold switch, filter side; wide, because the pair is in series with the bypass during the wake} 9060 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 9000 -200 0 0 {name=MGUARD l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9020 -230 0 1 {name=l309 lab=vdd}
C {lab_pin.sym} 8980 -200 0 0 {name=l310 lab=active}
C {lab_pin.sym} 9020 -170 0 1 {name=l311 lab=mid}
C {lab_pin.sym} 9020 -200 0 1 {name=l312 lab=vdd}
T {MGUARD: lifts mid to vdd in standby, so MHOLD2 is reverse biased and the filter leaks under 0.5 pA at ff and 70 C instead of 4 pA} 9060 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 9000 0 0 0 {name=MBYP l=0.6u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9020 -30 0 1 {name=l313 lab=vbr}
C {lab_pin.sym} 8980 0 0 0 {name=l314 lab=kick}
C {lab_pin.sym} 9020 30 0 1 {name=l315 lab=vbs}
C {lab_pin.sym} 9020 0 0 1 {name=l316 lab=vss}
T {MBYP: shorts RF while kick decays after en rises; off with kick at vss} 9060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 9000 200 0 0 {name=CKICK1 model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 9000 170 0 1 {name=l317 lab=kick}
C {lab_pin.sym} 9000 230 0 1 {name=l318 lab=en}
T {CKICK: two MIMs of 60u x 60u, the kit's largest is 75u, about 11 pF; en rising lifts kick to about vdd} 9060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 9120 200 0 0 {name=CKICK2 model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 9120 170 0 1 {name=l417 lab=kick}
C {lab_pin.sym} 9120 230 0 1 {name=l418 lab=en}
T {RKICK: six bars drawn as RF, about 1.9 Mohm, so kick decays with about 20 us} 9060 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 9000 400 0 0 {name=RKICK1 w=0.5e-6 l=106u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 9000 370 0 1 {name=l319 lab=kick}
C {lab_pin.sym} 9000 430 0 1 {name=l320 lab=kick1}
C {sg13g2_pr/rhigh.sym} 9120 400 0 0 {name=RKICK2 w=0.5e-6 l=106u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 9120 370 0 1 {name=l321 lab=kick1}
C {lab_pin.sym} 9120 430 0 1 {name=l322 lab=kick2}
C {sg13g2_pr/rhigh.sym} 9240 400 0 0 {name=RKICK3 w=0.5e-6 l=106u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 9240 370 0 1 {name=l323 lab=kick2}
C {lab_pin.sym} 9240 430 0 1 {name=l324 lab=kick3}
C {sg13g2_pr/rhigh.sym} 9360 400 0 0 {name=RKICK4 w=0.5e-6 l=106u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 9360 370 0 1 {name=l325 lab=kick3}
C {lab_pin.sym} 9360 430 0 1 {name=l326 lab=kick4}
C {sg13g2_pr/rhigh.sym} 9480 400 0 0 {name=RKICK5 w=0.5e-6 l=106u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 9480 370 0 1 {name=l327 lab=kick4}
C {lab_pin.sym} 9480 430 0 1 {name=l328 lab=kick5}
C {sg13g2_pr/rhigh.sym} 9600 400 0 0 {name=RKICK6 w=0.5e-6 l=106u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 9600 370 0 1 {name=l329 lab=kick5}
C {lab_pin.sym} 9600 430 0 1 {name=l330 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 9000 600 0 0 {name=MCLAMP l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9020 570 0 1 {name=l331 lab=kick}
C {lab_pin.sym} 8980 600 0 0 {name=l332 lab=vss}
C {lab_pin.sym} 9020 630 0 1 {name=l333 lab=vss}
C {lab_pin.sym} 9020 600 0 1 {name=l334 lab=vss}
T {MCLAMP: its drain junction holds kick above about -0.6 V when en falls} 9060 640 0 0 0.2 0.2 {}
