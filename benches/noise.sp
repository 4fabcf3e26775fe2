noise: HCG input-referred noise estimate from .noise of the reset and amplify configurations

.include $ROOT/benches/lane.spice

* follower output resistance (ohm) and its source level (V), set below from the pixel lane
.param rf=15k
.param vsource=2.2

* double-sampling interval (s), the feedback capacitor of 4 units and the wiring on inn (F);
* cwire is the extracted wiring of ota and sc_net from inn to vss and the OTA's quiet nodes
.param interval=2u
.param cf=202f
.param cwire=56f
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

* readout lanes: the follower is its output resistance, made noiseless
vsrc_rst src_rst 0 dc {vsource}
rf_rst src_rst line_rst {rf} noisy=0
xline_rst line_rst col_rst 0 column_line
vsrc_amp src_amp 0 dc {vsource} ac 1
rf_amp src_amp line_amp {rf} noisy=0
xline_amp line_amp col_amp 0 column_line

* reset: ph_rst and ph_out closed; vg carries the OTA gate current
xrst col_rst high high low clamp_drive vdd 0 out_rst ota_rst x_rst y_rst open_lane
vg_rst y_rst x_rst 0

* charge on inn when ph_rst opens, over CF:
* Cs/CF (inn - col) + (inn - ota) + Cwire/CF inn + gate charge / CF
fq_rst 0 qg_rst vg_rst 1
cq_rst qg_rst 0 {cf}
rq_rst qg_rst 0 1e12 noisy=0
e1_rst q1_rst 0 y_rst col_rst 6
e2_rst q2_rst q1_rst y_rst ota_rst 1
e3_rst q3_rst q2_rst y_rst 0 {cwire/cf}
e4_rst qsum_rst q3_rst qg_rst 0 1

* amplify: ph_rst open, ph_out closed; 1e12 H holds inn at its reset level in DC
xamp col_amp low high low clamp_drive vdd 0 out_amp ota_amp x_amp y_amp open_lane
vg_amp y_amp x_amp 0
lhold_amp ota_amp y_amp 1e12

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

ac lin 1 10k 10k
wrdata noise_gain.dat v(out_amp) v(col_amp)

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
