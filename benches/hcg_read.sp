hcg_read: HCG read of the whole column at two signal levels, stopped after the HCG sample

.include $ROOT/spice/gr_column.spice
.include $ROOT/spice/gr_column_held.spice
.include $ROOT/benches/lane.spice

* sequence (s), as in the column bench
.param t0=1u
.param t_rst={t0+2u} t_hs={t0+4u} t_stop={t_hs+0.1u}

* floating-diffusion drops of the two lanes (V)
.param dh_a=0.035 dh_b=0.14

.csparam t_rst={t_rst}
.csparam t_hs={t_hs}
.csparam t_stop={t_stop}

* phases, shared by both lanes through their own lines
vrst rst_drive 0 pwl(0 {vdd} {t_rst} {vdd} {t_rst+10n} 0)
vout out_drive 0 {vdd}
vls ls_drive 0 0
vrs rs_drive 0 {vdd}
vclamp clamp_drive 0 1.3

* floating diffusion: reset, then the HCG signal
vfd_a fd_a 0 pwl(0 {vdd} {t_rst+50n} {vdd} {t_rst+100n} {vdd-dh_a})
vfd_b fd_b 0 pwl(0 {vdd} {t_rst+50n} {vdd} {t_rst+100n} {vdd-dh_b})

vdd_a vdd_a 0 {vdd}
vpix_a vpix_a 0 {vdd}
xa fd_a rst_drive out_drive ls_drive rs_drive clamp_drive vdd_a vpix_a 0 col_a out_a vclamp_a vdd_a lane
vdd_b vdd_b 0 {vdd}
vpix_b vpix_b 0 {vdd}
xb fd_b rst_drive out_drive ls_drive rs_drive clamp_drive vdd_b vpix_b 0 col_b out_b vclamp_b vdd_b lane

.save v(col_a) v(out_a) v(col_b) v(out_b)

.control
set num_threads=1
tran 5n $&t_stop 0 20n

* a failed meas keeps the value it had, so each starts below any level it can find
let col_a_rst = -1
let col_a_hs = -1
let col_b_rst = -1
let col_b_hs = -1
let out_a_hs = -1
let out_b_hs = -1
meas tran col_a_rst find v(col_a) at=$&t_rst
meas tran col_a_hs find v(col_a) at=$&t_hs
meas tran col_b_rst find v(col_b) at=$&t_rst
meas tran col_b_hs find v(col_b) at=$&t_hs
meas tran out_a_hs find v(out_a) at=$&t_hs
meas tran out_b_hs find v(out_b) at=$&t_hs

* column step from the reset sample to the ADC sample, and the slope between the lanes
if col_a_rst > 0 & col_a_hs > 0 & col_b_rst > 0 & col_b_hs > 0 & out_a_hs > 0 & out_b_hs > 0
  let dcol_a_v = col_a_rst - col_a_hs
  let dcol_b_v = col_b_rst - col_b_hs
  let out_a_v = out_a_hs
  let out_b_v = out_b_hs
  if dcol_a_v > 0 & dcol_b_v > dcol_a_v & out_b_v > out_a_v
    let hcg_gain = (out_b_v - out_a_v) / (dcol_b_v - dcol_a_v)
    echo "dcol_a_v = $&dcol_a_v"
    echo "dcol_b_v = $&dcol_b_v"
    echo "out_a_v = $&out_a_v"
    echo "out_b_v = $&out_b_v"
    echo "hcg_gain = $&hcg_gain"
  else
    echo "error: the lanes' steps or outputs are not in the order of their signals"
  end
else
  echo "error: a column or output level was not found"
end
.endc
.end
