column_alone: the column bench with the strip alone in both lanes, not between its neighbours

* This lane is the benches' lane with the strip alone where it holds the strip between the
* array's end caps. ngspice keeps the first definition of a subcircuit and ignores the lane
* of lane.spice below, so the two must be kept alike.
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
xcol col out vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd_cut vss_col gr_column
xadc out vss adc_cap
.ends

.include $ROOT/spice/gr_column.spice
.include $ROOT/spice/gr_column_held.spice
.include $ROOT/benches/lane.spice

* sequence (s)
.param t0=1u
.param t_rst={t0+2u} t_hs={t0+4u} t_he={t0+14u} t_lc={t0+17u} t_ls={t0+19.5u} t_le={t0+29.5u}

* floating-diffusion drops of the two lanes (V)
.param dh_a=0.035 dh_b=0.14 dl_a=0.35 dl_b=1.4

.csparam supply={vdd}
.csparam t0={t0}
.csparam t_rst={t_rst}
.csparam t_hs={t_hs}
.csparam t_he={t_he}
.csparam t_lc={t_lc}
.csparam t_ls={t_ls}
.csparam t_le={t_le}
.csparam columns={columns_other+1}

* phases, shared by both lanes through their own lines
vrst rst_drive 0 pwl(0 {vdd} {t_rst} {vdd} {t_rst+10n} 0 {t_he} 0 {t_he+10n} {vdd})
vout out_drive 0 pwl(0 {vdd} {t_lc} {vdd} {t_lc+10n} 0)
vls ls_drive 0 pwl(0 0 {t_he} 0 {t_he+10n} {vdd})
vrs rs_drive 0 {vdd}
vclamp clamp_drive 0 1.3

* floating diffusion: reset, HCG signal, LCG signal, hard reset
vfd_a fd_a 0 pwl(0 {vdd} {t_rst+50n} {vdd} {t_rst+100n} {vdd-dh_a} {t_he+50n} {vdd-dh_a} {t_he+100n} {vdd-dl_a} {t_lc+50n} {vdd-dl_a} {t_lc+100n} {vdd})
vfd_b fd_b 0 pwl(0 {vdd} {t_rst+50n} {vdd} {t_rst+100n} {vdd-dh_b} {t_he+50n} {vdd-dh_b} {t_he+100n} {vdd-dl_b} {t_lc+50n} {vdd-dl_b} {t_lc+100n} {vdd})

* lane a carries the power measurement: the column's own vdd and pixel current, and the
* bias block's and the reference mirror's, which the array shares
vdd_a vdd_a 0 {vdd}
vpix_a vpix_a 0 {vdd}
xa fd_a rst_drive out_drive ls_drive rs_drive clamp_drive vdd_a vpix_a 0 col_a out_a vclamp_a vdd_a lane
vdd_b vdd_b 0 {vdd}
vpix_b vpix_b 0 {vdd}
xb fd_b rst_drive out_drive ls_drive rs_drive clamp_drive vdd_b vpix_b 0 col_b out_b vclamp_b vdd_b lane

.save v(col_a) v(out_a) v(col_b) v(out_b) v(vclamp_b) i(v.xa.vsense_col) i(v.xa.vsense_pix) i(v.xa.vsense_bias) i(v.xa.vsense_ref)
.save v(xa.vdd_col) v(xa.vss_col)

.control
set num_threads=1
tran 5n 30.6u 0 20n
set wr_singlescale
set wr_vecnames
wrdata column.dat v(col_a) v(out_a) v(col_b) v(out_b) v(vclamp_b) i(v.xa.vsense_col) i(v.xa.vsense_pix) i(v.xa.vsense_bias) i(v.xa.vsense_ref) v(xa.vdd_col) v(xa.vss_col)
echo "vdd = $&supply" > column.meta
echo "t0 = $&t0" >> column.meta
echo "t_rst = $&t_rst" >> column.meta
echo "t_hs = $&t_hs" >> column.meta
echo "t_he = $&t_he" >> column.meta
echo "t_lc = $&t_lc" >> column.meta
echo "t_ls = $&t_ls" >> column.meta
echo "t_le = $&t_le" >> column.meta
echo "columns = $&columns" >> column.meta
.endc
.end
