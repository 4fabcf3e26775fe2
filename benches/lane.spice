* pixel bench model, phase and reference lines, ADC load and one readout lane

* follower W/L 1.0/0.5 with row select, then 500 ohm and 1.5 pF of column line
.subckt pixel fd col rs vpix vss
xsf vpix fd sf vss sg13_hv_nmos w=1u l=0.5u ng=1 m=1
xrs sf rs line vss sg13_hv_nmos w=1u l=0.5u ng=1 m=1
xline line col vss column_line
.ends

* 500 ohm and 1.5 pF of column line
.subckt column_line far near vss
xr far near vss rppd w=1u l=1.67u m=1 b=0
xwire_far far vss cparasitic C=0.75p
xwire_near near vss cparasitic C=0.75p
.ends

* 2 kohm of phase line across the array
.subckt phase_line drive phase vss
xr drive phase vss rppd w=0.5u l=3.66u m=1 b=0
.ends

* 1 kohm from the chip's reference buffer
.subckt ref_line drive ref vss
xr drive ref vss rppd w=0.5u l=1.69u m=1 b=0
.ends

* the ADC's sampling capacitor, 10 units of the array's MIM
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

* one readout lane: pixel, column, ADC capacitor, phase and reference lines
.subckt lane fd_drive rst_drive out_drive ls_drive rs_drive clamp_drive vdd vpix vss col out vclamp
xfd fd_drive fd vss phase_line
xpix fd col rs vpix vss pixel
xrs rs_drive rs vss phase_line
xph_rst rst_drive ph_rst vss phase_line
xph_out out_drive ph_out vss phase_line
xph_ls ls_drive ph_ls vss phase_line
xref clamp_drive vclamp vss ref_line
iref vdd ibias 1u
xbias ibias vclamp vbt vcn vcp vbs vcs vdd vss bias
xcol col out vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
xadc out vss adc_cap
.ends

* the blocks wired as in gr_column, with the OTA's inverting input brought out:
* x is the gate and y the capacitor side, so a bench can break the loop between them
.subckt open_lane col rst_drive out_drive ls_drive clamp_drive vdd vss out ota x y
xph_rst rst_drive ph_rst vss phase_line
xph_out out_drive ph_out vss phase_line
xph_ls ls_drive ph_ls vss phase_line
xref clamp_drive vclamp vss ref_line
iref vdd ibias 1u
xsink col vbs vcs vss col_sink
xota vclamp x ota vbt vcn vcp vdd vss ota
xnet col y ota out ph_rst ph_out ph_ls vdd vss sc_net
xbias ibias vclamp vbt vcn vcp vbs vcs vdd vss bias
xadc out vss adc_cap
.ends
