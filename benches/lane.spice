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

* the array around the column under test, 160 pitches of 8.0 um (1280 um)
*
* Load of the other 159 columns on each line (F), the strip's extraction replaces these.
* Each is 159 times one column's gate capacitance at its operating point (AC run of one
* gr_column: vbt 112 fF, vcn 29 fF, vcp 24 fF, vbs 92 fF, vcs 92 fF, vclamp 41 fF, ph_rst 6.2 fF,
* ph_out 6.1 fF, ph_ls 4.9 fF), plus the strip's MIM unit of 50.5 fF on vcs, vcn and vcp and
* about 1 fF of Metal3 a pitch.
.param c_array_vbt={159*113e-15}
.param c_array_vcn={159*80.5e-15}
.param c_array_vcp={159*75.5e-15}
.param c_array_vbs={159*93e-15}
.param c_array_vcs={159*143.5e-15}
.param c_array_vclamp={159*42e-15}
.param c_array_rst={159*7.2e-15}
.param c_array_out={159*7.1e-15}
.param c_array_ls={159*5.9e-15}
*
* Resistance across the array (ohm), sheet resistances from the kit's typical ITF stack:
* Metal3 0.088 ohm/sq for the 0.5 um bias and vclamp lines, TopMetal2 0.011 ohm/sq for the 3.0 um
* vdd and vss rails. The rails are fed from both ends, so the column that sees the largest drop
* sits in the middle, behind an eighth of the end-to-end resistance with every column's current.
* The lane puts its column there and at the far end of the bias lines, the worst place of each.
.param r_line={0.088*1280/0.5}
.param r_rail={0.011*1280/3.0/8}
.param columns_other=159

* reference current into ibias (A)
.param iref=1u

* 1 ramps the reference current with the supply over the first microsecond, for power-up benches
.param ref_ramp=0

* bias or reference line across the array: the other columns' load in two sections
.subckt array_line near far ground r=225 c=1p
xr1 near mid Rparasitic R={r/2}
xr2 mid far Rparasitic R={r/2}
cnear near ground {c/4}
cmid mid ground {c/2}
cfar far ground {c/4}
.ends

* one readout lane: pixel, column at the worst place of the array, ADC capacitor, phase and
* reference lines, the bias block at the array's end, and the other columns' load and current
.subckt lane fd_drive rst_drive out_drive ls_drive rs_drive clamp_drive vdd vpix vss col out vclamp en
xfd fd_drive fd vss phase_line
vsense_pix vpix vpix_col 0
xpix fd col rs vpix_col vss_col pixel
xrs rs_drive rs vss phase_line
xph_rst rst_drive ph_rst vss phase_line
xph_out out_drive ph_out vss phase_line
xph_ls ls_drive ph_ls vss phase_line
crst_array ph_rst vss {c_array_rst}
cout_array ph_out vss {c_array_out}
cls_array ph_ls vss {c_array_ls}
xref clamp_drive vclamp_end vss ref_line
xclamp_line vclamp_end vclamp vss array_line r={r_line} c={c_array_vclamp}

* reference current through a 1:1 PMOS mirror, so that its own noise reaches the block
vsense_ref vdd vdd_ref 0
iref_set ref_gate vss pwl(0 {iref*(1-ref_ramp)} 1u {iref})
xref_diode ref_gate ref_gate vdd_ref vdd_ref sg13_hv_pmos w=4u l=8u ng=1 m=1
xref_copy ibias ref_gate vdd_ref vdd_ref sg13_hv_pmos w=4u l=8u ng=1 m=1

vsense_bias vdd vdd_bias 0
xbias ibias en vclamp_end vbt_end vcn_end vcp_end vbs_end vcs_end vdd_bias vss bias
xvbt_line vbt_end vbt vss array_line r={r_line} c={c_array_vbt}
xvcn_line vcn_end vcn vss array_line r={r_line} c={c_array_vcn}
xvcp_line vcp_end vcp vdd array_line r={r_line} c={c_array_vcp}
xvbs_line vbs_end vbs vss array_line r={r_line} c={c_array_vbs}
xvcs_line vcs_end vcs vss array_line r={r_line} c={c_array_vcs}

* rails to the column, and the other columns' vdd current and sink current in them
xvdd_rail vdd vdd_col Rparasitic R={r_rail}
xvss_rail vss vss_col Rparasitic R={r_rail}
vsense_col vdd_col vdd_cut 0
farray_vdd vdd_col vss_col vsense_col {columns_other}
farray_sink vpix vss_col vsense_pix {columns_other}
xcol col out vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd_cut vss_col gr_column_held
xadc out vss adc_cap
.ends

* the blocks wired as in gr_column, with the OTA's inverting input brought out:
* x is the gate and y the capacitor side, so a bench can break the loop between them
.subckt open_lane col rst_drive out_drive ls_drive clamp_drive vdd vss out ota x y
xph_rst rst_drive ph_rst vss phase_line
xph_out out_drive ph_out vss phase_line
xph_ls ls_drive ph_ls vss phase_line
xref clamp_drive vclamp vss ref_line
iref vdd ibias {iref}
xsink col vbs vcs vss col_sink
xota vclamp x ota vbt vcn vcp vdd vss ota
xnet col y ota out ph_rst ph_out ph_ls vdd vss sc_net
xbias ibias vdd vclamp vbt vcn vcp vbs vcs vdd vss bias
xadc out vss adc_cap
.ends
