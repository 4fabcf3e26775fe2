streak: dark column read while the other 159 columns read full scale, HCG then LCG

.include $ROOT/spice/gr_column.spice
.include $ROOT/spice/gr_column_held.spice
.include $ROOT/benches/lane.spice

* sequence (s), as in the column bench
.param t0=1u
.param t_rst={t0+2u} t_hs={t0+4u} t_he={t0+14u} t_lc={t0+17u} t_ls={t0+19.5u} t_le={t0+29.5u}

* floating-diffusion drops of the bright columns (V), full scale at HCG and at LCG; 0 for the reference run
.param bright=1
.param dh={0.22*bright} dl={1.55*bright}
.param copies=158

.csparam t_rst={t_rst}
.csparam t_hs={t_hs}
.csparam t_he={t_he}
.csparam t_lc={t_lc}
.csparam t_ls={t_ls}
.csparam copies={copies}

vrst rst_drive 0 pwl(0 {vdd} {t_rst} {vdd} {t_rst+10n} 0 {t_he} 0 {t_he+10n} {vdd})
vout out_drive 0 pwl(0 {vdd} {t_lc} {vdd} {t_lc+10n} 0)
vls ls_drive 0 pwl(0 0 {t_he} 0 {t_he+10n} {vdd})
vrs rs_drive 0 {vdd}
vclamp clamp_drive 0 1.3
vdd vdd 0 {vdd}
vpix vpix 0 {vdd}

* column under test, dark
vfd_dark fd_dark 0 {vdd}
xa fd_dark rst_drive out_drive ls_drive rs_drive clamp_drive vdd vpix 0 col_dark out_dark vclamp_dark vdd lane

* One bright column stands for the other 159. It sits on the lane's lines through sense
* sources, and current-controlled sources draw 158 more copies of its line, phase and supply
* currents, because ngspice can drop m on a subcircuit. The lane's own estimate of the other
* columns' load and current is set to zero below, since these copies carry it.
* vclamp is a port of the lane, so it is reached by the caller's net: xa.vclamp would be a
* new node that floats, and the bright OTAs on it would read nothing.
vfd_bright fd_bright 0 pwl(0 {vdd} {t_rst+50n} {vdd} {t_rst+100n} {vdd-dh} {t_he+50n} {vdd-dh} {t_he+100n} {vdd-dl} {t_lc+50n} {vdd-dl} {t_lc+100n} {vdd})
vpix_bright vpix vpix_bright 0
xpix_bright fd_bright col_bright rs_drive vpix_bright xa.vss_col pixel
vbright_vdd xa.vdd_col bright_vdd 0
vbright_vbt xa.vbt bright_vbt 0
vbright_vcn xa.vcn bright_vcn 0
vbright_vcp xa.vcp bright_vcp 0
vbright_vbs xa.vbs bright_vbs 0
vbright_vcs xa.vcs bright_vcs 0
vbright_clamp vclamp_dark bright_clamp 0
vbright_rst xa.ph_rst bright_rst 0
vbright_out xa.ph_out bright_out 0
vbright_ls xa.ph_ls bright_ls 0
xbright col_bright out_bright bright_clamp bright_vbt bright_vcn bright_vcp bright_vbs bright_vcs bright_rst bright_out bright_ls bright_vdd xa.vss_col gr_column_held
xadc_bright out_bright 0 adc_cap
fcopies_vbt xa.vbt 0 vbright_vbt {copies}
fcopies_vcn xa.vcn 0 vbright_vcn {copies}
fcopies_vcp xa.vcp 0 vbright_vcp {copies}
fcopies_vbs xa.vbs 0 vbright_vbs {copies}
fcopies_vcs xa.vcs 0 vbright_vcs {copies}
fcopies_clamp vclamp_dark 0 vbright_clamp {copies}
fcopies_rst xa.ph_rst 0 vbright_rst {copies}
fcopies_out xa.ph_out 0 vbright_out {copies}
fcopies_ls xa.ph_ls 0 vbright_ls {copies}
fcopies_vdd xa.vdd_col xa.vss_col vbright_vdd {copies}
fcopies_sink vpix xa.vss_col vpix_bright {copies}

.save v(out_dark) v(col_bright) v(out_bright) v(xa.vbt) v(xa.vcn) v(xa.vcp) v(xa.vbs) v(xa.vcs) v(vclamp_dark)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach load c_array_vbt c_array_vcn c_array_vcp c_array_vbs c_array_vcs c_array_vclamp c_array_rst c_array_out c_array_ls columns_other
  alterparam $load = 0
end
reset
tran 5n 30.6u 0 20n
wrdata streak_bright.dat v(out_dark) v(col_bright) v(out_bright) v(xa.vbt) v(xa.vcn) v(xa.vcp) v(xa.vbs) v(xa.vcs) v(vclamp_dark)
alterparam bright = 0
reset
tran 5n 30.6u 0 20n
wrdata streak_dark.dat v(out_dark) v(col_bright) v(out_bright) v(xa.vbt) v(xa.vcn) v(xa.vcp) v(xa.vbs) v(xa.vcs) v(vclamp_dark)
echo "t_rst = $&t_rst" > streak.meta
echo "t_hs = $&t_hs" >> streak.meta
echo "t_he = $&t_he" >> streak.meta
echo "t_lc = $&t_lc" >> streak.meta
echo "t_ls = $&t_ls" >> streak.meta
echo "copies = $&copies" >> streak.meta
.endc
.end
