bench deck with two project includes

.include $ROOT/spice/gr_column.spice
.inc $ROOT/benches/lane.spice
* $ROOT in a comment stays as it is
vsup vdd 0 {vdd}
.end
