row_noise: row noise of the shared bias, the part of the strip's HCG read noise common to every column

.include $ROOT/spice/gr_column.spice
.include $ROOT/spice/gr_column_held.spice
.include $ROOT/benches/lane.spice

* follower output resistance (ohm) and its source level (V), set below from the pixel alone
.param rf=15k
.param vsource=2.2

* charge sampled on inn, over CF, per volt of inn - col and of inn (set below from the AC run)
.param ratio_cs=0
.param ratio_rest=0

* double-sampling interval (s)
.param interval=2u
.csparam interval={interval}

vhigh high 0 {vdd}
vlow low 0 0
vclamp clamp_drive 0 1.3
vdd vdd 0 {vdd}
vpix vpix 0 {vdd}

* pixel alone, for the follower's output resistance
vfd_pix fd_pix 0 {vdd}
xpix fd_pix col_pix high vpix 0 pixel
isink_pix col_pix 0 3u
xload_pix col_pix 0 cparasitic C=1.2p
iprobe_pix 0 col_pix dc 0 ac 1

* Each lane has its own bias block. Its pixel is deselected, and the follower is its output
* resistance, made noiseless, fed into the far end of the pixel's column line.

* reset: ph_rst and ph_out closed
vsrc_rst src_rst 0 dc {vsource}
rf_rst src_rst xrst.xpix.line {rf} noisy=0
xrst vdd high high low low clamp_drive vdd vpix 0 col_rst out_rst vclamp_rst vdd lane
e1_rst q1_rst 0 xrst.xcol.inn col_rst {ratio_cs}
e2_rst q2_rst q1_rst xrst.xcol.inn xrst.xcol.ota 1
e3_rst qsum_rst q2_rst xrst.xcol.inn 0 {ratio_rest}

* amplify: ph_rst open, ph_out closed; 1e12 H holds inn at its reset level in DC
vsrc_amp src_amp 0 dc {vsource} ac 1
rf_amp src_amp xamp.xpix.line {rf} noisy=0
xamp vdd low high low low clamp_drive vdd vpix 0 col_amp out_amp vclamp_amp vdd lane
lhold_amp xamp.xcol.ota xamp.xcol.inn 1e12

* amplify driven at vclamp, for the ratios of the charge sum
vsrc_ni src_ni 0 dc {vsource}
rf_ni src_ni xni.xpix.line {rf} noisy=0
xni vdd low high low low clamp_ni vdd vpix 0 col_ni out_ni vclamp_ni vdd lane
lhold_ni xni.xcol.ota xni.xcol.inn 1e12
vdrive_ni clamp_ni 0 dc 1.3 ac 1

* Holds at the column, both noise lanes. 1 F to ground keeps every DC level and shorts the line's
* noise above 1 Hz. Each starts at 1 aF, which leaves the line live, and is altered between runs.
chold_rst_vbt xrst.vbt 0 1e-18
chold_rst_vcn xrst.vcn 0 1e-18
chold_rst_vcp xrst.vcp 0 1e-18
chold_rst_vcs xrst.vcs 0 1e-18
chold_rst_vbs xrst.vbs 0 1e-18
chold_rst_vclamp vclamp_rst 0 1e-18
chold_amp_vbt xamp.vbt 0 1e-18
chold_amp_vcn xamp.vcn 0 1e-18
chold_amp_vcp xamp.vcp 0 1e-18
chold_amp_vcs xamp.vcs 0 1e-18
chold_amp_vbs xamp.vbs 0 1e-18
chold_amp_vclamp vclamp_amp 0 1e-18

* the ADC's capacitor alone, for its kT/C
xadc_probe adc_probe 0 adc_cap
iadc_probe 0 adc_probe dc 0 ac 1
radc_probe adc_probe 0 1e12 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* follower output resistance at 10 kHz, and the source level that puts col at the pixel's level
ac lin 1 10k 10k
let zout = real(v(col_pix))
op
let level = v(col_pix) + 3u * ac1.zout
let rfollow = ac1.zout
alterparam rf = $&rfollow
alterparam vsource = $&level
echo "rf = $&rfollow" > row_noise.meta
reset

* ratios of the charge on inn from KCL in the amplify configuration, as in the noise testbench
ac lin 1 10k 10k
let inn_col = real(v(xamp.xcol.inn))
let col_col = real(v(col_amp))
let ota_col = real(v(xamp.xcol.ota))
let inn_ni = real(v(xni.xcol.inn))
let col_ni = real(v(col_ni))
let ota_ni = real(v(xni.xcol.ota))
let det = (inn_col - col_col) * inn_ni - (inn_ni - col_ni) * inn_col
let cs_cf = ((ota_col - inn_col) * inn_ni - (ota_ni - inn_ni) * inn_col) / det
let rest_cf = ((inn_col - col_col) * (ota_ni - inn_ni) - (inn_ni - col_ni) * (ota_col - inn_col)) / det
let adc_c = 1 / (2 * pi * 10k * abs(imag(v(adc_probe))))
echo "cs_cf = $&cs_cf" >> row_noise.meta
echo "rest_cf = $&rest_cf" >> row_noise.meta
echo "adc_c = $&adc_c" >> row_noise.meta
wrdata noise_gain.dat v(out_amp) v(col_amp)
alterparam ratio_cs = $&cs_cf
alterparam ratio_rest = $&rest_cf
reset

* the gains that the charge sums really use, so that a lost alterparam cannot pass unseen
ac lin 1 10k 10k
let cs_used = @e1_rst[gain]
let rest_used = @e3_rst[gain]
echo "cs_used = $&cs_used" >> row_noise.meta
echo "rest_used = $&rest_used" >> row_noise.meta

* vclamp's own noise at the column, every line live
noise v(vclamp_amp) vsrc_amp dec 20 10 1g
setplot previous
wrdata noise_vclamp.dat onoise_spectrum

* Every configuration records the holds that its runs really had, so that a lost alter cannot
* pass unseen.

* every line live
set held = live
foreach lane rst amp
  foreach line vbt vcn vcp vcs vbs vclamp
    let hold = @chold_{$lane}_{$line}[capacitance]
    echo "hold_{$held}_{$lane}_{$line} = $&hold" >> row_noise.meta
  end
end
noise v(qsum_rst) vsrc_amp dec 20 10 1g
setplot previous
wrdata noise_reset_{$held}.dat onoise_spectrum
noise v(out_amp) vsrc_amp dec 20 10 1g
setplot previous
wrdata noise_amp_{$held}.dat onoise_spectrum

* every line held
set held = quiet
foreach lane rst amp
  foreach line vbt vcn vcp vcs vbs vclamp
    alter chold_{$lane}_{$line} = 1
  end
end
foreach lane rst amp
  foreach line vbt vcn vcp vcs vbs vclamp
    let hold = @chold_{$lane}_{$line}[capacitance]
    echo "hold_{$held}_{$lane}_{$line} = $&hold" >> row_noise.meta
  end
end
noise v(qsum_rst) vsrc_amp dec 20 10 1g
setplot previous
wrdata noise_reset_{$held}.dat onoise_spectrum
noise v(out_amp) vsrc_amp dec 20 10 1g
setplot previous
wrdata noise_amp_{$held}.dat onoise_spectrum

* vbs alone held
set held = vbs
foreach lane rst amp
  foreach line vbt vcn vcp vcs vclamp
    alter chold_{$lane}_{$line} = 1e-18
  end
end
foreach lane rst amp
  foreach line vbt vcn vcp vcs vbs vclamp
    let hold = @chold_{$lane}_{$line}[capacitance]
    echo "hold_{$held}_{$lane}_{$line} = $&hold" >> row_noise.meta
  end
end
noise v(qsum_rst) vsrc_amp dec 20 10 1g
setplot previous
wrdata noise_reset_{$held}.dat onoise_spectrum
noise v(out_amp) vsrc_amp dec 20 10 1g
setplot previous
wrdata noise_amp_{$held}.dat onoise_spectrum

* vclamp alone held
set held = vclamp
foreach lane rst amp
  alter chold_{$lane}_vbs = 1e-18
  alter chold_{$lane}_vclamp = 1
end
foreach lane rst amp
  foreach line vbt vcn vcp vcs vbs vclamp
    let hold = @chold_{$lane}_{$line}[capacitance]
    echo "hold_{$held}_{$lane}_{$line} = $&hold" >> row_noise.meta
  end
end
noise v(qsum_rst) vsrc_amp dec 20 10 1g
setplot previous
wrdata noise_reset_{$held}.dat onoise_spectrum
noise v(out_amp) vsrc_amp dec 20 10 1g
setplot previous
wrdata noise_amp_{$held}.dat onoise_spectrum

echo "interval = $&interval" >> row_noise.meta
.endc
.end
