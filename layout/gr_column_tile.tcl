# three abutted strips, for DRC, LVS and the coupling between neighbours

units microns
drc off
set pitch 8.0
set rails {vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss}

gds read build/layout/gr_column.gds
load gr_column
foreach rail [concat col out $rails] {
    findlabel $rail
    set place($rail) [box values]
}

load gr_column_tile
for {set k 0} {$k < 3} {incr k} {
    box values 0 0 0 0
    getcell gr_column child 0um 0um parent [expr {$k * $pitch}]um 0um
    foreach {net layer} {col m2 out m4} {
        lassign $place($net) x0 y0 x1 y1
        box values [expr {$x0 + $k * $pitch}]um ${y0}um [expr {$x1 + $k * $pitch}]um ${y1}um
        label ${net}_$k c $layer
        port make
    }
}
foreach rail $rails {
    lassign $place($rail) x0 y0 x1 y1
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $rail c [expr {$rail in {vdd vss} ? "metal7" : "m3"}]
    port make
}

select top cell
lassign [box values] x0 y0 x1 y1
puts [format "gr_column_tile: width %.2f um, height %.2f um, area %.0f um2" \
    [expr {$x1 - $x0}] [expr {$y1 - $y0}] [expr {($x1 - $x0) * ($y1 - $y0)}]]
gds write build/layout/gr_column_tile.gds
