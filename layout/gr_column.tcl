# growrange-column strip: the sink, the network and the OTA stacked on one column pitch

units microns
drc off
set pitch 8.0
set cells {col_sink sc_net ota}
set rails {vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss}
set rail_layer [dict create vdd metal7 vss metal7 vbs metal4]

# where each rail of the strip is labelled in its cells: cell and the cell's own port name
set rail_source [dict create vclamp {ota inp} vbt {ota vbt} vcn {ota vcn} vcp {ota vcp} \
    vbs {col_sink vbs} vcs {col_sink vcs} ph_rst {sc_net ph_rst} ph_out {sc_net ph_out} \
    ph_ls {sc_net ph_ls} vdd {ota vdd} vss {ota vss}]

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

# heights of the cells and the rails' places in them; findlabel leaves the box where it
# was when it finds nothing, so the box is parked off the cell first
foreach cell $cells {
    load $cell
    select top cell
    lassign [box values] x0 y0 x1 y1
    if {abs($x0) > 1e-3 || abs($x1 - $pitch) > 1e-3} {
        error "$cell spans x $x0 to $x1, not the pitch of $pitch um"
    }
    set bottom($cell) $y0
    set height($cell) [expr {$y1 - $y0}]
}
foreach rail $rails {
    lassign [dict get $rail_source $rail] cell name
    load $cell
    box values -9um -9um -9um -9um
    findlabel $name
    lassign [box values] lx0 ly0 lx1 ly1
    if {$lx0 == -9} {
        error "$cell has no label $name for the rail $rail"
    }
    set rail_y($rail) [list $cell [expr {$ly0 - $bottom($cell)}] [expr {$ly1 - $bottom($cell)}]]
}

# stack, the OTA at the bottom
load gr_column
set y 0.0
foreach cell [lreverse $cells] {
    box values 0 0 0 0
    getcell $cell child 0um $bottom($cell)um parent 0um ${y}um
    set base($cell) $y
    set y [expr {$y + $height($cell)}]
}
set top $y

# out passes the OTA on Metal4
box values 5.75um 0um 6.75um $height(ota)um
paint m4

# ports: col at the top edge, out at the bottom edge, every rail at the left edge
set port_box(col) [list 3.75 [expr {$top - 0.5}] 4.25 $top]
set port_box(out) {5.75 0 6.75 0.5}
foreach rail $rails {
    lassign $rail_y($rail) cell low high
    set port_box($rail) [list 0 [expr {$base($cell) + $low}] 0.5 [expr {$base($cell) + $high}]]
}
set port_layer [dict create col m2 out m4]
foreach rail $rails {
    dict set port_layer $rail [expr {[dict exists $rail_layer $rail] ? [dict get $rail_layer $rail] : "m3"}]
}

proc port_label {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

foreach name [concat col out $rails] {
    port_label $name [dict get $port_layer $name] {*}$port_box($name)
}

# size, GDS and LEF
select top cell
lassign [box values] x0 y0 x1 y1
set width [expr {$x1 - $x0}]
set strip_height [expr {$y1 - $y0}]
puts [format "gr_column: width %.2f um, height %.2f um, area %.0f um2, column pitch %.2f um" \
    $width $strip_height [expr {$width * $strip_height}] $width]
gds write build/layout/gr_column.gds
lef write build/layout/gr_column.lef -hide

# Three abutted strips, for DRC, LVS and the coupling between neighbours. Each strip's col
# and out keep their own ports; the rails are one net across the tile.
load gr_column_tile
for {set k 0} {$k < 3} {incr k} {
    box values 0 0 0 0
    getcell gr_column child 0um 0um parent [expr {$k * $pitch}]um 0um
    foreach name {col out} {
        lassign $port_box($name) px0 py0 px1 py1
        port_label ${name}_$k [dict get $port_layer $name] \
            [expr {$px0 + $k * $pitch}] $py0 [expr {$px1 + $k * $pitch}] $py1
    }
}
foreach rail $rails {
    port_label $rail [dict get $port_layer $rail] {*}$port_box($rail)
}
select top cell
lassign [box values] x0 y0 x1 y1
puts [format "gr_column_tile: width %.2f um, height %.2f um, area %.0f um2" \
    [expr {$x1 - $x0}] [expr {$y1 - $y0}] [expr {($x1 - $x0) * ($y1 - $y0)}]]
gds write build/layout/gr_column_tile.gds
