* sc_net charge injection of ph_rst at the HCG reset sample and of ph_out at the LCG clamp release

.include $ROOT/benches/lane.spice

* supplies and phases, each phase through 2 kohm
vsup vdd 0 {vdd}
vph_rst ph_rst_drive 0 pulse({vdd} 0 1u 10n 10n 1 2)
rph_rst ph_rst_drive ph_rst 2k
vph_out ph_out_drive 0 {vdd}
rph_out ph_out_drive ph_out 2k
vph_ls ph_ls_drive 0 0
rph_ls ph_ls_drive ph_ls 2k

* ota held at vclamp through 1 kohm, column held at the reset level
vclamp vclamp 0 1.3
rota vclamp ota 1k
vcol col_drive 0 {vdd-1.3}
rcol col_drive col 500

xdut col inn ota out ph_rst ph_out ph_ls vdd 0 sc_net
xadc out 0 adc_cap

* a known 10 fC into the floating inn afterwards gives the node's capacitance
iref 0 inn pwl(0 0 1.5u 0 1.501u 1u 1.51u 1u 1.511u 0)

* clamp release: ph_out opens with ph_rst and ph_ls closed, ota and column held as above
vph_on on_drive 0 {vdd}
rrel_rst on_drive rel_ph_rst 2k
rrel_ls on_drive rel_ph_ls 2k
vph_release release_drive 0 pulse({vdd} 0 1u 10n 10n 1 2)
rrel_out release_drive rel_ph_out 2k
rrel_ota vclamp rel_ota 1k
rrel_col col_drive rel_col 500

xrelease rel_col rel_inn rel_ota rel_out rel_ph_rst rel_ph_out rel_ph_ls vdd 0 sc_net
xrel_adc rel_out 0 adc_cap

* the same 10 fC into the floating out
irel 0 rel_out pwl(0 0 1.5u 0 1.501u 1u 1.51u 1u 1.511u 0)

.control
set num_threads=1
save v(inn) v(vclamp) v(rel_out)
tran 0.5n 2u

meas tran inn_before find v(inn) at=0.95u
meas tran inn_after find v(inn) at=1.45u
meas tran inn_ref find v(inn) at=1.9u

if inn_ref > inn_after
  let inn_cap = 10e-15 / (inn_ref - inn_after)
  let inject_mv = (inn_after - inn_before) * 1e3
  let inject_fc = (inn_after - inn_before) * inn_cap * 1e15
  let inn_cap_ff = inn_cap * 1e15
  echo "inject_mv = $&inject_mv"
  echo "inject_fc = $&inject_fc"
  echo "inn_cap_ff = $&inn_cap_ff"
else
  echo "error: the reference charge did not move inn"
end

meas tran out_before find v(rel_out) at=0.95u
meas tran out_after find v(rel_out) at=1.45u
meas tran out_ref find v(rel_out) at=1.9u

if out_ref > out_after
  let out_cap = 10e-15 / (out_ref - out_after)
  let release_mv = (out_after - out_before) * 1e3
  let release_fc = (out_after - out_before) * out_cap * 1e15
  let out_cap_ff = out_cap * 1e15
  echo "release_mv = $&release_mv"
  echo "release_fc = $&release_fc"
  echo "out_cap_ff = $&out_cap_ff"
else
  echo "error: the reference charge did not move out"
end
.endc
.end
