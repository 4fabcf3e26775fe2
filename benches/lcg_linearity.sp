lcg_linearity: LCG reads across the 1.3 V input span and on past it to the column's bottom

.include $ROOT/spice/gr_column.spice
.include $ROOT/spice/gr_column_held.spice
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

* One lane, read once at each level of the sweep. Levels 0 to 6 start k/6 of the full drop
* below reset, the levels after them go past the span until the column reaches its bottom (the
* last with the floating diffusion at 0.1 V), then the floating diffusion is reset. Fourteen
* lanes in one matrix took about 9 minutes a corner, one lane at a time well under a minute.
.param level=0 bottom=0
.param fd_level={bottom ? 0.1 : vdd-drop*level/6}
vfd_0 fd_0 0 pwl(0 {fd_level} {t_lc+50n} {fd_level} {t_lc+100n} {vdd})
vpix_0 vpix_0 0 {vdd}
x0 fd_0 rst_drive out_drive ls_drive rs_drive clamp_drive vdd vpix_0 0 col_0 out_0 vclamp_0 vdd lane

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
  set wr_singlescale
  set wr_vecnames
  set lane = 0
  foreach level 0 1 2 3 4 5 6 6.5 7 7.5 8 9 10
    alterparam level = $level
    reset
    tran 2n 5.6u 0 10n
    wrdata lcg_linearity_{$lane}.dat v(col_0) v(out_0) i(v.x0.vsense_pix)
    let next = $lane + 1
    set lane = "$&next"
  end
  alterparam bottom = 1
  reset
  tran 2n 5.6u 0 10n
  wrdata lcg_linearity_13.dat v(col_0) v(out_0) i(v.x0.vsense_pix)
  echo "lanes = 14" > lcg_linearity.meta
  echo "span_lanes = 7" >> lcg_linearity.meta
  echo "t_lc = $&t_lc" >> lcg_linearity.meta
  echo "t_ls = $&t_ls" >> lcg_linearity.meta
else
  echo "error: the column does not reach its span"
end
.endc
.end
