lcg_linearity: LCG reads across the 1.3 V input span and on past it to the column's bottom

.include $ROOT/spice/gr_column.spice
.include $ROOT/benches/lane.spice

* sequence (s), starting in the LCG clamp
.param t0=1u
.param t_lc={t0+2u} t_ls={t0+4.5u}

* column span of the sweep (V) and the floating-diffusion drop that gives it, set below
.param span=1.32
.param drop=1.6

.csparam supply={vdd}
.csparam span={span}
.csparam t_lc={t_lc}
.csparam t_ls={t_ls}

vrst rst_drive 0 {vdd}
vout out_drive 0 pwl(0 {vdd} {t_lc} {vdd} {t_lc+10n} 0)
vls ls_drive 0 {vdd}
vrs rs_drive 0 {vdd}
vclamp clamp_drive 0 1.3
vdd vdd 0 {vdd}

* lanes 0 to 6 start k/6 of the full drop below reset, the lanes after them go past
* the span until the column reaches its bottom (the last with the floating diffusion near vss),
* then the floating diffusion is reset
vfd_0 fd_0 0 {vdd}
vfd_1 fd_1 0 pwl(0 {vdd-drop*1/6} {t_lc+50n} {vdd-drop*1/6} {t_lc+100n} {vdd})
vfd_2 fd_2 0 pwl(0 {vdd-drop*2/6} {t_lc+50n} {vdd-drop*2/6} {t_lc+100n} {vdd})
vfd_3 fd_3 0 pwl(0 {vdd-drop*3/6} {t_lc+50n} {vdd-drop*3/6} {t_lc+100n} {vdd})
vfd_4 fd_4 0 pwl(0 {vdd-drop*4/6} {t_lc+50n} {vdd-drop*4/6} {t_lc+100n} {vdd})
vfd_5 fd_5 0 pwl(0 {vdd-drop*5/6} {t_lc+50n} {vdd-drop*5/6} {t_lc+100n} {vdd})
vfd_6 fd_6 0 pwl(0 {vdd-drop*6/6} {t_lc+50n} {vdd-drop*6/6} {t_lc+100n} {vdd})
vfd_7 fd_7 0 pwl(0 {vdd-drop*6.5/6} {t_lc+50n} {vdd-drop*6.5/6} {t_lc+100n} {vdd})
vfd_8 fd_8 0 pwl(0 {vdd-drop*7/6} {t_lc+50n} {vdd-drop*7/6} {t_lc+100n} {vdd})
vfd_9 fd_9 0 pwl(0 {vdd-drop*7.5/6} {t_lc+50n} {vdd-drop*7.5/6} {t_lc+100n} {vdd})
vfd_10 fd_10 0 pwl(0 {vdd-drop*8/6} {t_lc+50n} {vdd-drop*8/6} {t_lc+100n} {vdd})
vfd_11 fd_11 0 pwl(0 {vdd-drop*9/6} {t_lc+50n} {vdd-drop*9/6} {t_lc+100n} {vdd})
vfd_12 fd_12 0 pwl(0 {vdd-drop*10/6} {t_lc+50n} {vdd-drop*10/6} {t_lc+100n} {vdd})
vfd_13 fd_13 0 pwl(0 0.1 {t_lc+50n} 0.1 {t_lc+100n} {vdd})
vpix_0 vpix_0 0 {vdd}
x0 fd_0 rst_drive out_drive ls_drive rs_drive clamp_drive vdd vpix_0 0 col_0 out_0 vclamp_0 vdd lane
vpix_1 vpix_1 0 {vdd}
x1 fd_1 rst_drive out_drive ls_drive rs_drive clamp_drive vdd vpix_1 0 col_1 out_1 vclamp_1 vdd lane
vpix_2 vpix_2 0 {vdd}
x2 fd_2 rst_drive out_drive ls_drive rs_drive clamp_drive vdd vpix_2 0 col_2 out_2 vclamp_2 vdd lane
vpix_3 vpix_3 0 {vdd}
x3 fd_3 rst_drive out_drive ls_drive rs_drive clamp_drive vdd vpix_3 0 col_3 out_3 vclamp_3 vdd lane
vpix_4 vpix_4 0 {vdd}
x4 fd_4 rst_drive out_drive ls_drive rs_drive clamp_drive vdd vpix_4 0 col_4 out_4 vclamp_4 vdd lane
vpix_5 vpix_5 0 {vdd}
x5 fd_5 rst_drive out_drive ls_drive rs_drive clamp_drive vdd vpix_5 0 col_5 out_5 vclamp_5 vdd lane
vpix_6 vpix_6 0 {vdd}
x6 fd_6 rst_drive out_drive ls_drive rs_drive clamp_drive vdd vpix_6 0 col_6 out_6 vclamp_6 vdd lane
vpix_7 vpix_7 0 {vdd}
x7 fd_7 rst_drive out_drive ls_drive rs_drive clamp_drive vdd vpix_7 0 col_7 out_7 vclamp_7 vdd lane
vpix_8 vpix_8 0 {vdd}
x8 fd_8 rst_drive out_drive ls_drive rs_drive clamp_drive vdd vpix_8 0 col_8 out_8 vclamp_8 vdd lane
vpix_9 vpix_9 0 {vdd}
x9 fd_9 rst_drive out_drive ls_drive rs_drive clamp_drive vdd vpix_9 0 col_9 out_9 vclamp_9 vdd lane
vpix_10 vpix_10 0 {vdd}
x10 fd_10 rst_drive out_drive ls_drive rs_drive clamp_drive vdd vpix_10 0 col_10 out_10 vclamp_10 vdd lane
vpix_11 vpix_11 0 {vdd}
x11 fd_11 rst_drive out_drive ls_drive rs_drive clamp_drive vdd vpix_11 0 col_11 out_11 vclamp_11 vdd lane
vpix_12 vpix_12 0 {vdd}
x12 fd_12 rst_drive out_drive ls_drive rs_drive clamp_drive vdd vpix_12 0 col_12 out_12 vclamp_12 vdd lane
vpix_13 vpix_13 0 {vdd}
x13 fd_13 rst_drive out_drive ls_drive rs_drive clamp_drive vdd vpix_13 0 col_13 out_13 vclamp_13 vdd lane

.control
set num_threads=1

* floating-diffusion drop for the column span, from the follower's DC curve
dc vfd_0 0.5 $&supply 0.005
let colv = v(col_0)
let fdv = v(fd_0)
let k = length(colv) - 1
let goal = colv[k] - span
while k > 0
  if colv[k] < goal
    break
  end
  let k = k - 1
end
if colv[k] < goal
  let drop = supply - (fdv[k] + (goal - colv[k]) / (colv[k+1] - colv[k]) * (fdv[k+1] - fdv[k]))
  alterparam drop = $&drop
  reset

  tran 2n 5.6u 0 10n
  set wr_singlescale
  set wr_vecnames
  wrdata lcg_linearity.dat v(col_0) v(out_0) i(v.x0.vsense_pix) v(col_1) v(out_1) i(v.x1.vsense_pix) v(col_2) v(out_2) i(v.x2.vsense_pix) v(col_3) v(out_3) i(v.x3.vsense_pix) v(col_4) v(out_4) i(v.x4.vsense_pix) v(col_5) v(out_5) i(v.x5.vsense_pix) v(col_6) v(out_6) i(v.x6.vsense_pix) v(col_7) v(out_7) i(v.x7.vsense_pix) v(col_8) v(out_8) i(v.x8.vsense_pix) v(col_9) v(out_9) i(v.x9.vsense_pix) v(col_10) v(out_10) i(v.x10.vsense_pix) v(col_11) v(out_11) i(v.x11.vsense_pix) v(col_12) v(out_12) i(v.x12.vsense_pix) v(col_13) v(out_13) i(v.x13.vsense_pix)
  echo "lanes = 14" > lcg_linearity.meta
  echo "span_lanes = 7" >> lcg_linearity.meta
  echo "t_lc = $&t_lc" >> lcg_linearity.meta
  echo "t_ls = $&t_ls" >> lcg_linearity.meta
else
  echo "error: the column does not reach its span"
end
.endc
.end
