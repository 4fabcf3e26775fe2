hcg_linearity: HCG reads across the 0.14 V input span and on past it to the rail

.include $ROOT/spice/gr_column.spice
.include $ROOT/benches/lane.spice

* sequence (s)
.param t0=1u
.param t_rst={t0+2u} t_hs={t0+4u}

* column span of the sweep (V) and the floating-diffusion drop that gives it, set below
.param span=0.145
.param drop=0.2

.csparam supply={vdd}
.csparam span={span}
.csparam t_rst={t_rst}
.csparam t_hs={t_hs}

vrst rst_drive 0 pwl(0 {vdd} {t_rst} {vdd} {t_rst+10n} 0)
vout out_drive 0 {vdd}
vls ls_drive 0 0
vrs rs_drive 0 {vdd}
vclamp clamp_drive 0 1.3
vdd vdd 0 {vdd}
vpix vpix 0 {vdd}

* lanes 0 to 6 drop the floating diffusion by k/6 of the full drop, and the
* lanes after them go past the span until the output reaches a rail
vfd_0 fd_0 0 {vdd}
vfd_1 fd_1 0 pwl(0 {vdd} {t_rst+50n} {vdd} {t_rst+100n} {vdd-drop*1/6})
vfd_2 fd_2 0 pwl(0 {vdd} {t_rst+50n} {vdd} {t_rst+100n} {vdd-drop*2/6})
vfd_3 fd_3 0 pwl(0 {vdd} {t_rst+50n} {vdd} {t_rst+100n} {vdd-drop*3/6})
vfd_4 fd_4 0 pwl(0 {vdd} {t_rst+50n} {vdd} {t_rst+100n} {vdd-drop*4/6})
vfd_5 fd_5 0 pwl(0 {vdd} {t_rst+50n} {vdd} {t_rst+100n} {vdd-drop*5/6})
vfd_6 fd_6 0 pwl(0 {vdd} {t_rst+50n} {vdd} {t_rst+100n} {vdd-drop*6/6})
vfd_7 fd_7 0 pwl(0 {vdd} {t_rst+50n} {vdd} {t_rst+100n} {vdd-drop*6.5/6})
vfd_8 fd_8 0 pwl(0 {vdd} {t_rst+50n} {vdd} {t_rst+100n} {vdd-drop*7/6})
vfd_9 fd_9 0 pwl(0 {vdd} {t_rst+50n} {vdd} {t_rst+100n} {vdd-drop*7.5/6})
vfd_10 fd_10 0 pwl(0 {vdd} {t_rst+50n} {vdd} {t_rst+100n} {vdd-drop*8/6})
vfd_11 fd_11 0 pwl(0 {vdd} {t_rst+50n} {vdd} {t_rst+100n} {vdd-drop*9/6})
vfd_12 fd_12 0 pwl(0 {vdd} {t_rst+50n} {vdd} {t_rst+100n} {vdd-drop*10/6})
vfd_13 fd_13 0 pwl(0 {vdd} {t_rst+50n} {vdd} {t_rst+100n} {vdd-drop*20/6})
x0 fd_0 rst_drive out_drive ls_drive rs_drive clamp_drive vdd vpix 0 col_0 out_0 vclamp_0 vdd lane
x1 fd_1 rst_drive out_drive ls_drive rs_drive clamp_drive vdd vpix 0 col_1 out_1 vclamp_1 vdd lane
x2 fd_2 rst_drive out_drive ls_drive rs_drive clamp_drive vdd vpix 0 col_2 out_2 vclamp_2 vdd lane
x3 fd_3 rst_drive out_drive ls_drive rs_drive clamp_drive vdd vpix 0 col_3 out_3 vclamp_3 vdd lane
x4 fd_4 rst_drive out_drive ls_drive rs_drive clamp_drive vdd vpix 0 col_4 out_4 vclamp_4 vdd lane
x5 fd_5 rst_drive out_drive ls_drive rs_drive clamp_drive vdd vpix 0 col_5 out_5 vclamp_5 vdd lane
x6 fd_6 rst_drive out_drive ls_drive rs_drive clamp_drive vdd vpix 0 col_6 out_6 vclamp_6 vdd lane
x7 fd_7 rst_drive out_drive ls_drive rs_drive clamp_drive vdd vpix 0 col_7 out_7 vclamp_7 vdd lane
x8 fd_8 rst_drive out_drive ls_drive rs_drive clamp_drive vdd vpix 0 col_8 out_8 vclamp_8 vdd lane
x9 fd_9 rst_drive out_drive ls_drive rs_drive clamp_drive vdd vpix 0 col_9 out_9 vclamp_9 vdd lane
x10 fd_10 rst_drive out_drive ls_drive rs_drive clamp_drive vdd vpix 0 col_10 out_10 vclamp_10 vdd lane
x11 fd_11 rst_drive out_drive ls_drive rs_drive clamp_drive vdd vpix 0 col_11 out_11 vclamp_11 vdd lane
x12 fd_12 rst_drive out_drive ls_drive rs_drive clamp_drive vdd vpix 0 col_12 out_12 vclamp_12 vdd lane
x13 fd_13 rst_drive out_drive ls_drive rs_drive clamp_drive vdd vpix 0 col_13 out_13 vclamp_13 vdd lane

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

  tran 2n 5.1u 0 10n
  set wr_singlescale
  set wr_vecnames
  wrdata hcg_linearity.dat v(col_0) v(out_0) v(col_1) v(out_1) v(col_2) v(out_2) v(col_3) v(out_3) v(col_4) v(out_4) v(col_5) v(out_5) v(col_6) v(out_6) v(col_7) v(out_7) v(col_8) v(out_8) v(col_9) v(out_9) v(col_10) v(out_10) v(col_11) v(out_11) v(col_12) v(out_12) v(col_13) v(out_13)
  echo "lanes = 14" > hcg_linearity.meta
  echo "span_lanes = 7" >> hcg_linearity.meta
  echo "t_rst = $&t_rst" >> hcg_linearity.meta
  echo "t_hs = $&t_hs" >> hcg_linearity.meta
else
  echo "error: the column does not reach its span"
end
.endc
.end
