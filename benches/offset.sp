offset: dark HCG read, out against vclamp after double sampling

.include $ROOT/spice/gr_column.spice
.include $ROOT/spice/gr_column_held.spice
.include $ROOT/benches/lane.spice

* sequence (s)
.param t0=1u
.param t_rst={t0+2u} t_hs={t0+4u}
.csparam t_hs={t_hs}

vrst rst_drive 0 pwl(0 {vdd} {t_rst} {vdd} {t_rst+10n} 0)
vout out_drive 0 {vdd}
vls ls_drive 0 0
vrs rs_drive 0 {vdd}
vclamp clamp_drive 0 1.3
vdd vdd 0 {vdd}
vpix vpix 0 {vdd}
vfd_0 fd_0 0 {vdd}
x0 fd_0 rst_drive out_drive ls_drive rs_drive clamp_drive vdd vpix 0 col_0 out_0 vclamp_0 vdd lane

.control
set num_threads=1
tran 2n 5.1u 0 10n
set wr_singlescale
set wr_vecnames
wrdata offset.dat v(out_0) v(vclamp_0)
echo "t_hs = $&t_hs" > offset.meta
.endc
.end
