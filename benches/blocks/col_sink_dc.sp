col_sink dc: current, compliance, output resistance and noise with its own bias

* supply, reference and clamp level
Vdd vdd 0 {vdd}
Iref vdd ibias 1u
Vclampsrc clampsrc 0 1.30
Rclamp clampsrc vclamp 1k

Xbias ibias vdd vclamp vbt vcn vcp vbs vcs vdd 0 bias

* OTA tail copy so vbt is loaded as in the column
Xtail taild vbt 0 0 sg13_hv_nmos w=10u l=2u ng=5
Vtail taild 0 0.6

* column line through 500 ohm, Vsense carries the sink current
Vcol colsrc 0 1.0 ac 1
Rcol colsrc colr 500
Vsense colr col 0
Xsink col vbs vcs 0 col_sink

* sink current as a voltage for the noise analysis
Hnoise inoise 0 Vsense 1

.options method=gear reltol=1e-4

.control
set num_threads=1

* bottom device, from its net: the extracted sink renumbers its devices
op
let vds_m1_mv = v(xsink.tail) * 1e3
echo "vds_m1_mv = $&vds_m1_mv"

* current over the column range, read at col = 0.9, 1.0 and 1.1 V by interpolation
dc Vcol 0.2 2.4 0.005
let isink = i(Vsense)
let vc = v(col)
let count = length(vc)
let targets = vector(3) * 0.1 + 0.9
let found = vector(3) * 0
let level = vector(3) * 0
let k = 1
while k < count
  let j = 0
  while j < 3
    if vc[k - 1] < targets[j] & vc[k] >= targets[j]
      let ratio = (targets[j] - vc[k - 1]) / (vc[k] - vc[k - 1])
      let level[j] = isink[k - 1] + (isink[k] - isink[k - 1]) * ratio
      let found[j] = 1
    end
    let j = j + 1
  end
  let k = k + 1
end
if found[0] * found[1] * found[2] = 1 & level[1] > 0 & level[2] > level[0]
  let isink_ua = level[1] * 1e6
  let inrange = (vc ge 0.25) * (vc le 2.3)
  let isink_dev_pct = vecmax(abs(isink / level[1] - 1) * inrange) * 100
  let rout_mohm = 0.2 / (level[2] - level[0]) / 1e6
  echo "isink_ua = $&isink_ua"
  echo "isink_dev_pct = $&isink_dev_pct"
  echo "rout_mohm = $&rout_mohm"
else
  echo "error: sink current not found at col = 0.9, 1.0 or 1.1 V"
end

* noise on a linear 2.5 kHz grid, fine enough for the double-sampling weight, index 39 is 100 kHz
op
noise v(inoise) Vcol lin 4000 2.5k 10meg
setplot previous
let f = frequency
let n = length(f)
if abs(f[39] - 100k) < 1
  let inoise_pa = onoise_spectrum[39] * 1e12
  echo "inoise_pa = $&inoise_pa"
else
  echo "error: noise point is not at 100 kHz"
end

* column noise estimate: sink current into the follower's output resistance (31 kohm at tt,
* the rf of the noise bench), weighted by double sampling 2 us apart and a 1.2 MHz readout pole
let vcol2 = (onoise_spectrum * 31k)^2 * 4 * sin(pi * f * 2u)^2 / (1 + (f / 1.2meg)^2)
let step = f[1] - f[0]
let total = (mean(vcol2) * n - (vcol2[0] + vcol2[n - 1]) / 2) * step
let col_noise_uv = sqrt(total) * 1e6
echo "col_noise_uv = $&col_noise_uv"
.endc
.end
