ota open-loop gain, bandwidth, input noise and supply current

.param vcp_drop=1.50
.param vcn_rise=0.45
.param vclamp=1.30

* supplies and bias stimuli, bench resistors noiseless so the noise is the OTA's own
Vdd vdd 0 {vdd}
Vidd vdd vdd_ota 0
Ibt vdd vbt 1u
Xbt vbt vbt 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
Vcn vcn_src 0 {vclamp+vcn_rise}
Rcn vcn_src vcn 10k noisy=0
Vcp vcp_src 0 {vdd-vcp_drop}
Rcp vcp_src vcp 10k noisy=0
Vinp inp_src 0 {vclamp}
Rinp inp_src inp 1k noisy=0

* DC servo: Vshift sets out = inn + shift, the inductor opens the loop above a few uHz
Lservo out servo 1e9
Vshift servo inn 0
Cac ac_src inn 1
Vac ac_src 0 dc 0 ac 1
Xload out 0 cap_cmim w=29.15u l=29.15u

Xota inp inn out vbt vcn vcp vdd_ota 0 ota

* second OTA for gm, out held at the mid-range level, on bias copies of its own so that
* its AC input stays out of the first one; ac 0 until its own analysis
Ibt_gm vdd vbt_gm 1u
Xbt_gm vbt_gm vbt_gm 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
Rcn_gm vcn_src vcn_gm 10k noisy=0
Rcp_gm vcp_src vcp_gm 10k noisy=0
Rinp_gm inp_src inp_gm 1k noisy=0
Vin_gm inn_gm 0 dc {vclamp} ac 0
Vhold_gm out_gm 0 1.70
Xota_gm inp_gm inn_gm out_gm vbt_gm vcn_gm vcp_gm vdd 0 ota

.control
set num_threads=1
set levels = ( 1250 1450 1700 1950 2200 )
set gain_min = 1000

* output levels in mV; the first point of each sweep is 1 Hz, far below the dominant pole
foreach level $levels
  let shift = $level / 1000 - 1.30
  alter vshift dc = $&shift
  ac dec 20 1 1g
  let dc_gain = db(v(out)[0]) - db(v(inn)[0])
  echo "dc_gain_{$level}mv_db = $&dc_gain"
  if dc_gain < $gain_min
    set gain_min = "$&dc_gain"
  end
end
echo "dc_gain_min_db = $gain_min"

* gm as the short-circuit transconductance at 1 kHz, from nets that the extracted OTA keeps too
alter vac acmag = 0
alter vin_gm acmag = 1
ac lin 1 1k 1k
let gm_in = -real(i(vhold_gm)) * 1e6
if gm_in > 0
  echo "gm_in_us = $&gm_in"
else
  echo "error: no transconductance from inn to out"
end
alter vin_gm acmag = 0
alter vac acmag = 1

* mid-range point for bandwidth, bias and noise
alter vshift dc = 0.40
op
let tail_vds = v(xota.tail)
echo "tail_vds_v = $&tail_vds"

ac dec 50 1k 1g
let gain = db(v(out)) - db(v(inn))
let f = frequency
let count = length(f)
let gbw = 0
let index = 1
while index < count
  if gbw = 0 & gain[index - 1] > 0 & gain[index] <= 0
    let ratio = gain[index - 1] / (gain[index - 1] - gain[index])
    let gbw = real(f[index - 1] * (f[index] / f[index - 1])^ratio)
  end
  let index = index + 1
end
if gbw > 0
  let gbw_mhz = gbw / 1e6
  echo "gbw_mhz = $&gbw_mhz"
end

* mirror pole: the diode-side gate node falls 3 dB below its 1 kHz level
let mirror = db(v(xota.x)) - db(v(inn))
let mirror_drop = mirror[0] - mirror
let pole = 0
let index = 1
while index < count
  if pole = 0 & mirror_drop[index - 1] < 3 & mirror_drop[index] >= 3
    let ratio = (3 - mirror_drop[index - 1]) / (mirror_drop[index] - mirror_drop[index - 1])
    let pole = real(f[index - 1] * (f[index] / f[index - 1])^ratio)
  end
  let index = index + 1
end
if pole > 0
  let mirror_pole_mhz = pole / 1e6
  echo "mirror_pole_mhz = $&mirror_pole_mhz"
end

dc vinp 1.30 1.30 0.01
let idd = i(vidd) * 1e6
echo "idd_ua = $&idd"

* noise: white floor is the minimum from 300 kHz to 2 MHz, corner where the density is sqrt(2) above it
noise v(out) vac dec 20 10 10meg
setplot previous
let density = inoise_spectrum
let f = frequency
let count = length(f)
let white = 1
let n100k = 0
let index = 0
while index < count
  if f[index] > 3e5 & f[index] < 2e6 & density[index] < white
    let white = density[index]
  end
  if f[index] > 0.99e5 & f[index] < 1.01e5
    let n100k = density[index]
  end
  let index = index + 1
end
let noise_nv = n100k * 1e9
let white_nv = white * 1e9
echo "noise_nv = $&noise_nv"
echo "noise_white_nv = $&white_nv"

let corner_level = sqrt(2) * white
let fcorner = 0
let index = count - 1
while index > 0
  if fcorner = 0 & density[index - 1] > corner_level & density[index] <= corner_level
    let ratio = ln(density[index - 1] / corner_level) / ln(density[index - 1] / density[index])
    let fcorner = f[index - 1] * (f[index] / f[index - 1])^ratio
  end
  let index = index - 1
end
if fcorner > 0
  let fcorner_khz = fcorner / 1e3
  echo "fcorner_khz = $&fcorner_khz"
end
.endc
.end
