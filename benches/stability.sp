stability: OTA loop gain in the drawn strip, from the closed loop

.include $ROOT/spice/gr_column.spice
.include $ROOT/spice/gr_column_held.spice
.include $ROOT/benches/lane.spice

vhigh high 0 {vdd}
vlow low 0 0
vclamp clamp_drive 0 1.3
vdd vdd 0 {vdd}
vpix vpix 0 {vdd}
iref vdd ibias 1u
xbias ibias vdd vclamp_bias vbt vcn vcp vbs vcs vdd 0 bias
xref clamp_drive vclamp_bias 0 ref_line

* The loop cannot be broken inside the extracted strip, so each OTA's inp (the strip's vclamp)
* gets the AC drive alone, and the loop gain is v(inn) / (v(inp) - v(inn)). This holds while the
* OTA's output follows only its differential input; the bias block keeps a quiet vclamp.
vac_amp clamp_drive drive_amp dc 0 ac 1
xref_amp drive_amp inp_amp 0 ref_line
vac_rst clamp_drive drive_rst dc 0 ac 1
xref_rst drive_rst inp_rst 0 ref_line

* HCG amplify: ph_rst open, ph_out closed, ph_ls open; 1e12 H holds inn at its reset level in DC
xpix_amp high col_amp high vpix 0 pixel
xamp col_amp out_amp inp_amp vbt vcn vcp vbs vcs low high low vdd 0 gr_column_held
xadc_amp out_amp 0 adc_cap
lhold_amp xamp.ota xamp.inn 1e12

* unity-gain reset at its lightest load: LCG read after ph_out opens; 1e12 H holds the
* floating out at its clamp level in DC, because the off switch alone leaves the operating point singular
xpix_rst high col_rst high vpix 0 pixel
xrst col_rst out_rst inp_rst vbt vcn vcp vbs vcs high low high vdd 0 gr_column_held
xadc_rst out_rst 0 adc_cap
lhold_rst out_rst vclamp_bias 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

ac dec 40 100 1g
wrdata stability.dat v(inp_amp) v(xamp.inn) v(inp_rst) v(xrst.inn)
.endc
.end
