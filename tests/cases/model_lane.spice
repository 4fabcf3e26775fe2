* the ADC's sampling capacitor of a lane, ten units from out to vss
.subckt adc_cap out vss
xc1 out vss cap_cmim w=5.75e-6 l=5.75e-6 m=1
xc2 out vss cap_cmim w=5.75e-6 l=5.75e-6 m=1
xc3 out vss cap_cmim w=5.75e-6 l=5.75e-6 m=1
xc4 out vss cap_cmim w=5.75e-6 l=5.75e-6 m=1
xc5 out vss cap_cmim w=5.75e-6 l=5.75e-6 m=1
xc6 out vss cap_cmim w=5.75e-6 l=5.75e-6 m=1
xc7 out vss cap_cmim w=5.75e-6 l=5.75e-6 m=1
xc8 out vss cap_cmim w=5.75e-6 l=5.75e-6 m=1
xc9 out vss cap_cmim w=5.75e-6 l=5.75e-6 m=1
xc10 out vss cap_cmim w=5.75e-6 l=5.75e-6 m=1
.ends

vclamp clamp_drive 0 1.3
vdd vdd 0 dc 3.3
