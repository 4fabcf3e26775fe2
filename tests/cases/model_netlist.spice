* sc_net and ota, four Cs units, one CF unit, three Cser units, with wiring
.subckt sc_net col inn ota out ph_rst ph_out ph_ls vdd vss
X0 vss vss cap_cmim l=5.75u w=5.75u
X1 inn col cap_cmim l=5.75u w=5.75u
X2 inn col cap_cmim l=5.75u w=5.75u
X3 col inn cap_cmim l=5.75u w=5.75u
X4 inn col cap_cmim w=5.75e-6 l=5.75e-6 m=1
X5 inn ota cap_cmim l=5.75u w=5.75u
X6 out cser_b cap_cmim l=5.75u w=5.75u
X7 out cser_b cap_cmim l=5.75u
+ w=5.75u
X8 out cser_b cap_cmim l=3.2u w=3.2u
X9 ota ph_rst inn vss sg13_hv_nmos w=0.5u l=0.6u
Cw0 col inn 2f
Cw1 inn ota 1f
Cw2 inn vss 10f
Cw3 out cser_b 3f
Cw4 out vss 5f
Cw5 ota out 1f
Cw6 col vss 50f
.ends sc_net

.subckt ota inp inn out vbt vcn vcp vdd vss
X0 d1 inp tail vss sg13_hv_nmos w=10u l=0.5u
Cw0 inn out 0.5f
Cw1 inn vss 4f
Cw2 out vss 7f
.ends ota
