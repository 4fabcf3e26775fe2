* capacitance at the strip's out with ph_out open, over the output range

* supplies, ph_rst and ph_ls closed, ph_out open, each phase through 2 kohm
vsup vdd 0 {vdd}
vph_on on_drive 0 {vdd}
rph_rst on_drive ph_rst 2k
rph_ls on_drive ph_ls 2k
vph_off off_drive 0 0
rph_out off_drive ph_out 2k

* The whole strip is measured, so that out's wiring past the OTA counts. The OTA holds
* ota at vclamp in unity-gain reset, on the bias block from 1 uA.
iref vdd ibias 1u
vclamp clamp_drive 0 1.3
rclamp clamp_drive vclamp 1k
xbias ibias vdd vclamp vbt vcn vcp vbs vcs vdd 0 bias

* column at the top of its range through 500 ohm
vcol col_drive 0 {vdd-1.3}
rcol col_drive col 500

* out set by the source, no ADC capacitor
vout out 0 dc 1.3 ac 1
xdut col out vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd 0 gr_column_held

.control
set num_threads=1
set levels = ( 1300 1400 1500 1600 1700 1800 1900 2000 2100 2200 2300 )

* C = Im(I) / (2 pi f V) at 100 kHz, where the switch resistances in series with Cser do not count
foreach level $levels
  let dc_level = $level / 1000
  alter vout dc = $&dc_level
  ac lin 1 100k 100k
  let c_ff = -imag(i(vout)) / (2 * pi * real(frequency)) * 1e15
  if c_ff > 0
    echo "c_out_{$level}mv_ff = $&c_ff"
  else
    echo "error: no capacitance at out = {$level} mV"
  end
end
.endc
.end
