bias dc: line levels, branch currents, supply current, vcn tracking and vbs filter corner

* supply, reference and clamp level, all ramped from zero over 1 us
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Vtree vdd vdd_tree 0
Iref vdd ibias dc 1u ac 1 pwl(0 0 1u 1u)
Vclampsrc clampsrc 0 dc 1.30 pwl(0 0 1u 1.30)
Rclamp clampsrc vclamp 1k

Xbias ibias vdd vclamp vbt vcn vcp vbs vcs vdd_tree 0 bias

* loads: the OTA tail, one sink
Xtail taild vbt 0 0 sg13_hv_nmos w=10u l=2u ng=5
Vtail taild 0 0.6
Vcol col 0 1.0
Xsink col vbs vcs 0 col_sink

* Each line's branch current is read in a copy of the block whose line is held away from its
* diode, so that the cascoded copy's whole current flows into the holding source.
Iref_vbt vdd ibias_vbt dc 1u pwl(0 0 1u 1u)
Xbias_vbt ibias_vbt vdd vclamp held_vbt vcn_vbt vcp_vbt vbs_vbt vcs_vbt vdd 0 bias
Vheld_vbt held_vbt 0 0.2
Iref_vcn vdd ibias_vcn dc 1u pwl(0 0 1u 1u)
Xbias_vcn ibias_vcn vdd vclamp vbt_vcn held_vcn vcp_vcn vbs_vcn vcs_vcn vdd 0 bias
Vheld_vcn held_vcn 0 0.2
Iref_vcs vdd ibias_vcs dc 1u pwl(0 0 1u 1u)
Xbias_vcs ibias_vcs vdd vclamp vbt_vcs vcn_vcs vcp_vcs vbs_vcs held_vcs vdd 0 bias
Vheld_vcs held_vcs 0 0.2
Iref_vcp vdd ibias_vcp dc 1u pwl(0 0 1u 1u)
Xbias_vcp ibias_vcp vdd vclamp vbt_vcp vcn_vcp held_vcp vbs_vcp vcs_vcp vdd 0 bias
Vheld_vcp vdd held_vcp 0.2

.options method=gear reltol=1e-4

.control
set num_threads=1

* levels and currents 200 us after power-up, ten time constants of the vbs filter, which also
* shows that the block starts by itself
tran 100n 200u
let last = length(time) - 1
let vbt_v = v(vbt)[last]
let vcn_rise_v = v(vcn)[last] - v(vclamp)[last]
let vcp_drop_v = v(vdd)[last] - v(vcp)[last]
let vcs_v = v(vcs)[last]
let vbs_v = v(vbs)[last]
let itree_ua = i(Vtree)[last] * 1e6
let tail_ua = i(Vtail)[last] * -1e6
let sink_ua = i(Vcol)[last] * -1e6
let vbt_branch_ua = i(Vheld_vbt)[last] * 1e6
let vcn_branch_ua = i(Vheld_vcn)[last] * 1e6
let vcs_branch_ua = i(Vheld_vcs)[last] * 1e6
let vcp_branch_ua = i(Vheld_vcp)[last] * 1e6
echo "vbt_v = $&vbt_v"
echo "vcn_rise_v = $&vcn_rise_v"
echo "vcp_drop_v = $&vcp_drop_v"
echo "vbs_v = $&vbs_v"
echo "vcs_v = $&vcs_v"
echo "itree_ua = $&itree_ua"
echo "tail_ua = $&tail_ua"
echo "sink_ua = $&sink_ua"
echo "vbt_branch_ua = $&vbt_branch_ua"
echo "vcn_branch_ua = $&vcn_branch_ua"
echo "vcs_branch_ua = $&vcs_branch_ua"
echo "vcp_branch_ua = $&vcp_branch_ua"

* vcn against vclamp from 1.20 to 1.40 V
dc Vclampsrc 1.20 1.40 0.01
let count = length(v(vcn))
let vcn_track = (v(vcn)[count - 1] - v(vcn)[0]) / (v(vclamp)[count - 1] - v(vclamp)[0])
echo "vcn_track = $&vcn_track"

* vbs filter: first point where vbs is 3 dB below the diode node, log interpolation
op
ac dec 50 100 100meg
let gain = db(v(vbs)) - db(v(ibias))
let f = frequency
let count = length(f)
let corner = 0
let k = 1
while k < count
  if corner = 0 & gain[k - 1] > -3 & gain[k] <= -3
    let ratio = (-3 - gain[k - 1]) / (gain[k] - gain[k - 1])
    let corner = real(f[k - 1] * (f[k] / f[k - 1])^ratio)
  end
  let k = k + 1
end
if corner > 0
  let vbs_corner_khz = corner / 1e3
  echo "vbs_corner_khz = $&vbs_corner_khz"
else
  echo "error: vbs filter corner not found"
end
.endc
.end
