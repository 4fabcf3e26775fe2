hcg_linearity: HCG reads across the 0.14 V input span and on past it to the rail

.include $ROOT/spice/gr_column.spice
.include $ROOT/spice/gr_column_held.spice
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

* One lane, read once at each level of the sweep. Levels 0 to 6 drop the floating diffusion
* by k/6 of the full drop, and the levels after them go past the span until the output reaches
* a rail. Fourteen lanes in one matrix took about 8 minutes a corner, one lane at a time 30 s.
.param level=0
vfd_0 fd_0 0 pwl(0 {vdd} {t_rst+50n} {vdd} {t_rst+100n} {vdd-drop*level/6})
x0 fd_0 rst_drive out_drive ls_drive rs_drive clamp_drive vdd vpix 0 col_0 out_0 vclamp_0 vdd lane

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
  foreach level 0 1 2 3 4 5 6 6.5 7 7.5 8 9 10 20
    alterparam level = $level
    reset
    tran 2n 5.1u 0 10n
    wrdata hcg_linearity_{$lane}.dat v(col_0) v(out_0)
    let next = $lane + 1
    set lane = "$&next"
  end
  echo "lanes = 14" > hcg_linearity.meta
  echo "span_lanes = 7" >> hcg_linearity.meta
  echo "t_rst = $&t_rst" >> hcg_linearity.meta
  echo "t_hs = $&t_hs" >> hcg_linearity.meta
else
  echo "error: the column does not reach its span"
end
.endc
.end
