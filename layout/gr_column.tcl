# growrange-column strip: the sink, the network and the OTA stacked on one column pitch

units microns
drc off
set pitch 8.0
set cells {col_sink sc_net ota}
set rails {vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss}
set rail_layer [dict create vdd metal7 vss metal7]

# Each cell is read from its own GDS. The kit's generated devices are named by their
# parameters, so they may be shared, but any other subcell is renamed after its owner
# before the next file is read, because a later GDS would overwrite a cell of the same name.
set known {}
foreach cell $cells {
    gds read build/layout/$cell.gds
    foreach name [cellname list allcells] {
        if {$name in $known || $name in $cells || [regexp {_[A-Z0-9]{6}$} $name]} {
            continue
        }
        cellname rename $name ${cell}_$name
        lappend known ${cell}_$name
    }
}

# heights and port labels of the cells
foreach cell $cells {
    load $cell
    select top cell
    lassign [box values] x0 y0 x1 y1
    if {abs($x0) > 1e-3 || abs($x1 - $pitch) > 1e-3} {
        error "$cell spans x $x0 to $x1, not the pitch of $pitch um"
    }
    set bottom($cell) $y0
    set height($cell) [expr {$y1 - $y0}]
    foreach rail $rails {
        if {[info exists rail_y($rail)] && !($rail in {vdd vss} && $cell eq "ota")} {
            continue
        }
        if {![catch {findlabel $rail}]} {
            lassign [box values] lx0 ly0 lx1 ly1
            set rail_y($rail) [list $cell [expr {$ly0 - $y0}] [expr {$ly1 - $y0}]]
        }
    }
}
foreach rail $rails {
    if {![info exists rail_y($rail)]} {
        error "no cell carries the rail $rail"
    }
}

# stack, the OTA at the bottom
load gr_column
set y 0.0
foreach cell [lreverse $cells] {
    box values 0 0 0 0
    getcell $cell child 0um ${bottom($cell)}um parent 0um ${y}um
    set base($cell) $y
    set y [expr {$y + $height($cell)}]
}
set top $y

# out passes the OTA on Metal4
box values 5.75um 0um 6.75um $height(ota)um
paint m4

# ports: col at the top edge, out at the bottom edge, every rail at the left edge
box values 3.75um [expr {$top - 0.5}]um 4.25um ${top}um
label col c m2
port make
box values 5.75um 0um 6.75um 0.5um
label out c m4
port make
foreach rail $rails {
    lassign $rail_y($rail) cell low high
    box values 0um [expr {$base($cell) + $low}]um 0.5um [expr {$base($cell) + $high}]um
    label $rail c [dict get [dict merge [dict create $rail m3] $rail_layer] $rail]
    port make
}

# size, GDS and LEF
select top cell
lassign [box values] x0 y0 x1 y1
set width [expr {$x1 - $x0}]
set height [expr {$y1 - $y0}]
puts [format "gr_column: width %.2f um, height %.2f um, area %.0f um2, column pitch %.2f um" \
    $width $height [expr {$width * $height}] $width]
gds write build/layout/gr_column.gds
lef write build/layout/gr_column.lef -hide
