wake: power-up of the array's bias, and the first dark HCG read at the stated wake time against the same read in steady state

.include $ROOT/spice/gr_column.spice
.include $ROOT/spice/gr_column_held.spice
.include $ROOT/benches/lane.spice

* supply ramp, then one dark HCG read as in the column bench, t_first after supply-up
.param t_ramp=1u
.param t_wake=400u
.param t_first={t_wake}
.param t0={t_ramp+t_first}
.param t_rst={t0+2u} t_hs={t0+4u} t_he={t0+14u}

* 1 holds every supply at its level from the start, for the steady-state read
.param powered=0

.csparam t_ramp={t_ramp}
.csparam t_wake={t_wake}

vdd vdd 0 pwl(0 {vdd*powered} {t_ramp} {vdd})
vpix vpix 0 pwl(0 {vdd*powered} {t_ramp} {vdd})
vfd fd 0 pwl(0 {vdd*powered} {t_ramp} {vdd})
vrs rs_drive 0 pwl(0 {vdd*powered} {t_ramp} {vdd})
vclamp clamp_drive 0 pwl(0 {1.3*powered} {t_ramp} 1.3)
vrst rst_drive 0 pwl(0 {vdd*powered} {t_ramp} {vdd} {t_rst} {vdd} {t_rst+10n} 0)
vout out_drive 0 pwl(0 {vdd*powered} {t_ramp} {vdd})
vls ls_drive 0 0
xa fd rst_drive out_drive ls_drive rs_drive clamp_drive vdd vpix 0 col out vclamp vdd lane

.save v(out) v(col) v(xa.vbt) v(xa.vcn) v(xa.vcp) v(xa.vbs) v(xa.vcs) i(v.xa.vsense_pix) i(v.xa.vsense_col)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Every run takes the same 20 ns maximum step, because reads at different steps differ by
* tens of microvolts that the circuit does not make.

* power-up with the read at the stated wake time
alterparam ref_ramp = 1
reset
let stop = t_wake + 16u
tran 5n $&stop 0 20n uic
wrdata wake_first.dat v(out) v(col) v(xa.vbt) v(xa.vcn) v(xa.vcp) v(xa.vbs) v(xa.vcs) i(v.xa.vsense_pix) i(v.xa.vsense_col)

* the same read 20 us after supply-up
alterparam t_first = 20u
reset
tran 5n 36u 0 20n uic
wrdata wake_early.dat v(out) v(col)

* the same read from the operating point
alterparam powered = 1
alterparam ref_ramp = 0
reset
tran 5n 36u 0 20n
wrdata wake_steady.dat v(out)

echo "t_ramp = $&t_ramp" > wake.meta
echo "t_wake = $&t_wake" >> wake.meta
echo "t_early = 20e-6" >> wake.meta
.endc
.end
