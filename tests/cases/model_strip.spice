* the strip extracted flat: four Cs units, one CF unit, three Cser units, with wiring
.subckt gr_column col out vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss
X0 vss vss cap_cmim l=5.75u w=5.75u
X1 inn col cap_cmim l=5.75u w=5.75u
X2 inn col cap_cmim l=5.75u w=5.75u
X3 col inn cap_cmim l=5.75u w=5.75u
X4 inn col cap_cmim w=5.75e-6 l=5.75e-6 m=1
X5 inn ota cap_cmim l=5.75u w=5.75u
X6 out xnet_cser_b cap_cmim l=5.75u w=5.75u
X7 out xnet_cser_b cap_cmim l=5.75u w=5.75u
X8 out xnet_cser_b cap_cmim l=3.2u w=3.2u
X9 xota_d1 vclamp xota_tail vss sg13_hv_nmos w=10u l=0.5u
X10 vcs vss cap_cmim l=5.75u w=5.75u
Cw0 col inn 2f
Cw1 inn ota 1.5f
Cw2 inn vss 14f
Cw3 out xnet_cser_b 3f
Cw4 out vss 5f
Cw5 ota out 1f
Cw6 col vss 50f
.ends gr_column
