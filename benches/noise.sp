noise: HCG input-referred noise estimate of the strip in its lane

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

* pixel alone: real follower into a noiseless 3 uA sink and the load of Cs
vfd_pix fd_pix 0 {vdd}
xpix fd_pix col_pix high vpix 0 pixel
isink_pix col_pix 0 3u
xload_pix col_pix 0 cparasitic C=1.2p
iprobe_pix 0 col_pix dc 0 ac 1

* Each configuration is one lane with its own bias block. Its pixel is deselected, and the follower
* is its output resistance, made noiseless, fed into the far end of the pixel's column line.

* reset: ph_rst and ph_out closed
vsrc_rst src_rst 0 dc {vsource}
rf_rst src_rst xrst.xpix.line {rf} noisy=0
xrst vdd high high low low clamp_rst vdd vpix 0 col_rst out_rst vclamp_rst vdd lane
vdrive_rst clamp_rst 0 dc 1.3 ac 1

* charge on inn when ph_rst opens, over CF: Cs/CF (inn - col) + (inn - ota) + Crest/CF inn
e1_rst q1_rst 0 xrst.xcol.inn col_rst {ratio_cs}
e2_rst q2_rst q1_rst xrst.xcol.inn xrst.xcol.ota 1
e3_rst qsum_rst q2_rst xrst.xcol.inn 0 {ratio_rest}

* amplify: ph_rst open, ph_out closed; 1e12 H holds inn at its reset level in DC
vsrc_amp src_amp 0 dc {vsource} ac 1
rf_amp src_amp xamp.xpix.line {rf} noisy=0
xamp vdd low high low low clamp_drive vdd vpix 0 col_amp out_amp vclamp_amp vdd lane
lhold_amp xamp.xcol.ota xamp.xcol.inn 1e12

* amplify again, driven at vclamp, for the network's non-inverting transfer
vsrc_ni src_ni 0 dc {vsource}
rf_ni src_ni xni.xpix.line {rf} noisy=0
xni vdd low high low low clamp_ni vdd vpix 0 col_ni out_ni vclamp_ni vdd lane
lhold_ni xni.xcol.ota xni.xcol.inn 1e12
vdrive_ni clamp_ni 0 dc 1.3 ac 1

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
echo "rf = $&rfollow" > noise.meta
reset

* The charge on inn is the sum over its capacitors. KCL at inn in the amplify configuration,
* 0 = Cs/CF (inn - col) + (inn - ota) + Crest/CF inn, once driven at col and once at vclamp,
* gives the two ratios; Crest is the wiring, the switch and the input device's gate.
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
echo "cs_cf = $&cs_cf" >> noise.meta
echo "rest_cf = $&rest_cf" >> noise.meta
echo "adc_c = $&adc_c" >> noise.meta
wrdata noise_gain.dat v(out_amp) v(col_amp)
alterparam ratio_cs = $&cs_cf
alterparam ratio_rest = $&rest_cf
reset

* the gains that the charge sums really use, so that a lost alterparam cannot pass unseen
ac lin 1 10k 10k
let cs_used = @e1_rst[gain]
let rest_used = @e3_rst[gain]
echo "cs_used = $&cs_used" >> noise.meta
echo "rest_used = $&rest_used" >> noise.meta

* vclamp's transfer at the column: to the sampled charge and to out at the ADC sample
wrdata noise_clamp.dat v(qsum_rst) v(vclamp_rst) v(out_ni) v(vclamp_ni)

noise v(col_pix) vsrc_amp dec 20 10 1g
setplot previous
wrdata noise_pixel.dat onoise_spectrum

noise v(qsum_rst) vsrc_amp dec 20 10 1g
setplot previous
wrdata noise_reset.dat onoise_spectrum

noise v(out_amp) vsrc_amp dec 20 10 1g
setplot previous
wrdata noise_amp.dat onoise_spectrum

echo "interval = $&interval" >> noise.meta
.endc
.end
