column: whole readout sequence, HCG then LCG, at two signal levels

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
