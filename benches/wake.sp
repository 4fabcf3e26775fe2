wake: power-up of the array's bias and the first HCG read 20 us after a 1 us supply ramp

.include $ROOT/spice/gr_column.spice
.include $ROOT/benches/lane.spice

* supply ramp, then one dark HCG read as in the column bench
.param t_ramp=1u
.param t0={t_ramp+20u}
.param t_rst={t0+2u} t_hs={t0+4u} t_he={t0+14u}
.param t_end=400u
.param reading=0

.csparam t_ramp={t_ramp}
.csparam t_hs={t_hs}
.csparam t_he={t_he}
.csparam t_end={t_end}

vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vpix vpix 0 pwl(0 0 {t_ramp} {vdd})
vfd fd 0 pwl(0 0 {t_ramp} {vdd})
vrs rs_drive 0 pwl(0 0 {t_ramp} {vdd})
vclamp clamp_drive 0 pwl(0 0 {t_ramp} 1.3)
vrst rst_drive 0 pwl(0 0 {t_ramp} {vdd} {t_rst*reading+t_end*(1-reading)} {vdd} {t_rst*reading+t_end*(1-reading)+10n} 0)
vout out_drive 0 pwl(0 0 {t_ramp} {vdd})
vls ls_drive 0 0
xa fd rst_drive out_drive ls_drive rs_drive clamp_drive vdd vpix 0 col out vclamp lane

.save v(out) v(xa.vbt) v(xa.vcn) v(xa.vcp) v(xa.vbs) v(xa.vcs) i(v.xa.vsense_pix) i(v.xa.vsense_col)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam ref_ramp = 1
reset
tran 20n 400u 0 100n uic
wrdata wake_idle.dat v(xa.vbt) v(xa.vcn) v(xa.vcp) v(xa.vbs) v(xa.vcs) i(v.xa.vsense_pix) i(v.xa.vsense_col)
alterparam reading = 1
alterparam t_end = 40u
reset
tran 5n 40u 0 20n uic
wrdata wake_read.dat v(out)
echo "t_ramp = $&t_ramp" > wake.meta
echo "t_hs = $&t_hs" >> wake.meta
echo "t_he = $&t_he" >> wake.meta
.endc
.end
