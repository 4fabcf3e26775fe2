settle: HCG output step of full scale into the ADC capacitor

.include $ROOT/spice/gr_column.spice
.include $ROOT/spice/gr_column_held.spice
.include $ROOT/benches/lane.spice

* sequence (s); the column step starts at t_step
.param t0=1u
.param t_rst={t0+2u} t_step={t_rst+50n}

* column step (V) and the floating-diffusion drop that gives it, set below
.param span=0.142
.param drop=0.2

.csparam supply={vdd}
.csparam span={span}
.csparam t_step={t_step}

vrst rst_drive 0 pwl(0 {vdd} {t_rst} {vdd} {t_rst+10n} 0)
vout out_drive 0 {vdd}
vls ls_drive 0 0
vrs rs_drive 0 {vdd}
vclamp clamp_drive 0 1.3
vdd vdd 0 {vdd}
vpix vpix 0 {vdd}

* transfer edge of 50 ns
vfd_0 fd_0 0 pwl(0 {vdd} {t_step} {vdd} {t_step+50n} {vdd-drop})
x0 fd_0 rst_drive out_drive ls_drive rs_drive clamp_drive vdd vpix 0 col_0 out_0 vclamp_0 vdd lane

.control
set num_threads=1

* floating-diffusion drop for the column step, from the follower's DC curve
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

  tran 1n 6.2u 0 2n
  let t_final_start = t_step + 2.5u
  let t_final_stop = t_step + 3u
  set wr_singlescale
  set wr_vecnames
  wrdata settle.dat v(col_0) v(out_0)
  echo "t_step = $&t_step" > settle.meta
  echo "t_final_start = $&t_final_start" >> settle.meta
  echo "t_final_stop = $&t_final_stop" >> settle.meta
else
  echo "error: the column does not reach its step"
end
.endc
.end
