overload: dark or bright LCG line, HCG read at five times full scale, then a full-scale LCG read

.include $ROOT/spice/gr_column.spice
.include $ROOT/spice/gr_column_held.spice
.include $ROOT/benches/lane.spice

* sequence (s): LCG read, HCG read, LCG read, conversion windows shortened to 1 us
.param t0=1u
.param t_lc1={t0+2u} t_ls1={t_lc1+2.5u}
.param t_h0={t_ls1+1u} t_rst={t_h0+2u} t_hs={t_rst+2u} t_he={t_hs+1u}
.param t_lc2={t_he+3u} t_ls2={t_lc2+2.5u}

* floating-diffusion drops (V): HCG overload of about 0.7 V at col in lanes a and c, dark in lane b,
* and about 1.3 V at col for the last LCG read in all three; lane c also reads a full-scale LCG
* line first, so its plate starts the HCG reset high and would swing below vss if pulled down early
.param dh_a=0.9 dh_b=0 dl=1.6

.csparam supply={vdd}
.csparam t_lc2={t_lc2}
.csparam t_ls2={t_ls2}
.csparam t_rst={t_rst}
.csparam t_hs={t_hs}

vrst rst_drive 0 pwl(0 {vdd} {t_rst} {vdd} {t_rst+10n} 0 {t_he} 0 {t_he+10n} {vdd})
vout out_drive 0 pwl(0 {vdd} {t_lc1} {vdd} {t_lc1+10n} 0 {t_h0} 0 {t_h0+10n} {vdd} {t_lc2} {vdd} {t_lc2+10n} 0)
vls ls_drive 0 pwl(0 {vdd} {t_h0} {vdd} {t_h0+10n} 0 {t_he} 0 {t_he+10n} {vdd})
vrs rs_drive 0 {vdd}
vclamp clamp_drive 0 1.3

vfd_a fd_a 0 pwl(0 {vdd} {t_rst+50n} {vdd} {t_rst+100n} {vdd-dh_a} {t_he+50n} {vdd-dh_a} {t_he+100n} {vdd-dl} {t_lc2+50n} {vdd-dl} {t_lc2+100n} {vdd})
vfd_c fd_c 0 pwl(0 {vdd-dl} {t_lc1+50n} {vdd-dl} {t_lc1+100n} {vdd} {t_rst+50n} {vdd} {t_rst+100n} {vdd-dh_a} {t_he+50n} {vdd-dh_a} {t_he+100n} {vdd-dl} {t_lc2+50n} {vdd-dl} {t_lc2+100n} {vdd})
vfd_b fd_b 0 pwl(0 {vdd} {t_he+50n} {vdd} {t_he+100n} {vdd-dl} {t_lc2+50n} {vdd-dl} {t_lc2+100n} {vdd})

vdd vdd 0 {vdd}
vpix vpix 0 {vdd}
xa fd_a rst_drive out_drive ls_drive rs_drive clamp_drive vdd vpix 0 col_a out_a vclamp_a vdd lane
xc fd_c rst_drive out_drive ls_drive rs_drive clamp_drive vdd vpix 0 col_c out_c vclamp_c vdd lane
xb fd_b rst_drive out_drive ls_drive rs_drive clamp_drive vdd vpix 0 col_b out_b vclamp_b vdd lane

.control
set num_threads=1
tran 2n 20.6u 0 10n

* The plate is inside the network, which the strip's extraction flattens to xnet_cser_b, so
* this bench runs on the drawn strip only; the schematic names it xnet.cser_b.
let plate_a = v(xa.xcol.xnet_cser_b)
let plate_c = v(xc.xcol.xnet_cser_b)
let t_end = t_ls2 + 50n
set wr_singlescale
set wr_vecnames
wrdata overload.dat v(col_a) v(out_a) v(col_b) v(out_b) v(col_c) v(out_c) plate_a plate_c
echo "vdd = $&supply" > overload.meta
echo "t_rst = $&t_rst" >> overload.meta
echo "t_hs = $&t_hs" >> overload.meta
echo "t_lc2 = $&t_lc2" >> overload.meta
echo "t_ls2 = $&t_ls2" >> overload.meta
echo "t_plate_start = 0" >> overload.meta
echo "t_plate_stop = $&t_end" >> overload.meta
.endc
.end
