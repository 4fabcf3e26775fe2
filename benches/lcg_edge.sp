lcg_edge: LCG clamp-and-divide read of the strips beside the end caps against the tile's middle strip

.include $ROOT/benches/lane.spice

* The tile's three strips (the middle one has a neighbour on each side), the same tile
* between the array's end caps (its outer strips are the array's edge strips), the strip
* held between the caps as the lanes take it, and the strip alone. Every strip reads the
* same column step, so only the load on out sets their difference.
.param vrl={vdd-1.3}

* two reads: clamp, then ph_out opens at 1 us and the column rises by 0.6 V to V_RL at
* 1.2 us; clamp again, and ph_out opens at 4 us and the column rises by 1.2 V at 4.2 us
vsup vdd 0 {vdd}
vph_on ph_on_drive 0 {vdd}
xph_rst ph_on_drive ph_rst 0 phase_line
xph_ls ph_on_drive ph_ls 0 phase_line
vph_out ph_out_drive 0 pwl(0 {vdd} 1u {vdd} 1.01u 0 2.6u 0 2.61u {vdd} 4u {vdd} 4.01u 0)
xph_out ph_out_drive ph_out 0 phase_line
vclamp vclamp 0 1.3
vcol col_drive 0 pwl(0 {vrl-0.6} 1.2u {vrl-0.6} 1.25u {vrl} 2.8u {vrl} 2.85u {vrl-1.2} 4.2u {vrl-1.2} 4.25u {vrl})

iref vdd ibias 1u
xbias ibias vdd vclamp vbt vcn vcp vbs vcs vdd 0 bias

.subckt column_drive drive col
r drive col 500
.ends

xtile tile_0 out_tile_0 tile_1 out_tile_1 tile_2 out_tile_2 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd 0 gr_column_tile
xends ends_0 out_ends_0 ends_1 out_ends_1 ends_2 out_ends_2 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd 0 gr_column_tile_held
xheld held out_held vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd 0 gr_column_held
xalone alone out_alone vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd 0 gr_column
xdrive_tile_0 col_drive tile_0 column_drive
xdrive_tile_1 col_drive tile_1 column_drive
xdrive_tile_2 col_drive tile_2 column_drive
xdrive_ends_0 col_drive ends_0 column_drive
xdrive_ends_1 col_drive ends_1 column_drive
xdrive_ends_2 col_drive ends_2 column_drive
xdrive_held col_drive held column_drive
xdrive_alone col_drive alone column_drive
xadc_tile_0 out_tile_0 0 adc_cap
xadc_tile_1 out_tile_1 0 adc_cap
xadc_tile_2 out_tile_2 0 adc_cap
xadc_ends_0 out_ends_0 0 adc_cap
xadc_ends_1 out_ends_1 0 adc_cap
xadc_ends_2 out_ends_2 0 adc_cap
xadc_held out_held 0 adc_cap
xadc_alone out_alone 0 adc_cap

.save v(tile_0) v(tile_1) v(tile_2) v(ends_0) v(ends_1) v(ends_2) v(held) v(alone)
.save v(out_tile_0) v(out_tile_1) v(out_tile_2) v(out_ends_0) v(out_ends_1) v(out_ends_2) v(out_held) v(out_alone)

.control
set num_threads=1
set strips = ( tile_0 tile_1 tile_2 ends_0 ends_1 ends_2 held alone )
tran 2n 5.5u

* gain of each strip as the slope between the two reads, so that the fixed charge
* injection at the clamp release does not count; a failed measure keeps its old value,
* so each is set out of range first
set failed = 0
foreach strip $strips
  let low_a = -1
  let high_a = -1
  let read_a = -1
  let low_b = -1
  let high_b = -1
  let read_b = -1
  meas tran low_a find v($strip) at=0.9u
  meas tran high_a find v($strip) at=2.5u
  meas tran read_a find v(out_$strip) at=2.5u
  meas tran low_b find v($strip) at=3.9u
  meas tran high_b find v($strip) at=5.5u
  meas tran read_b find v(out_$strip) at=5.5u
  let dcol = (high_b - low_b) - (high_a - low_a)
  let dout = read_b - read_a
  if low_a < 0 | high_a < 0 | read_a < 0 | low_b < 0 | high_b < 0 | read_b < 0
    echo "lcg_edge: a read of $strip was not measured"
    set failed = 1
  end
  if dcol < 0.5 | dout <= 0
    echo "lcg_edge: $strip did not read the column step"
    set failed = 1
  end
  let gain_$strip = dout / dcol
end
if $failed = 0
  let middle = gain_tile_1
  echo "lcg_middle = $&middle"
  echo "lcg_edge_left = $&gain_ends_0"
  echo "lcg_edge_right = $&gain_ends_2"
  echo "lcg_held = $&gain_held"
  echo "lcg_alone = $&gain_alone"
  let left_pct = (gain_ends_0 / middle - 1) * 100
  let right_pct = (gain_ends_2 / middle - 1) * 100
  let held_pct = (gain_held / middle - 1) * 100
  let alone_pct = (gain_alone / middle - 1) * 100
  let tile_left_pct = (gain_tile_0 / middle - 1) * 100
  let tile_right_pct = (gain_tile_2 / middle - 1) * 100
  let capped_middle_pct = (gain_ends_1 / middle - 1) * 100
  echo "edge_left_pct = $&left_pct"
  echo "edge_right_pct = $&right_pct"
  echo "held_pct = $&held_pct"
  echo "alone_pct = $&alone_pct"
  echo "tile_left_pct = $&tile_left_pct"
  echo "tile_right_pct = $&tile_right_pct"
  echo "capped_middle_pct = $&capped_middle_pct"
end
.endc
.end
