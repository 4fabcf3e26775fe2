# growrange-column end caps of the array, one strip held between them, and the tile of three
# strips between them, whose outer strips stand as the array's edge strips do

units microns
drc off
set pitch 8.0
set cap_w 2.0
set rails {vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss}
set rail_layer [dict create vdd metal7 vss metal7 vbs metal4]
set edge_w 0.4
set shield_w 1.64
# layers of the neighbour's edge that the cap keeps: Metal2 to TopMetal1 and the vias between them
set edge_layers {metal2 metal3 metal4 metal5 metal6 m3contact via3 via4 via5}

gds read build/layout/gr_column.gds

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc port_label {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

# the strip's size and the rails' heights, from its port labels
load gr_column
select top cell
lassign [box values] x0 y0 x1 height
foreach name [concat col out $rails] {
    box values -9um -9um -9um -9um
    findlabel $name
    lassign [box values] lx0 ly0 lx1 ly1
    if {$lx0 == -9} {
        error "gr_column has no label $name"
    }
    set port_box($name) [list $lx0 $ly0 $lx1 $ly1]
}
# sc_net's place in the strip, which the neighbour's edge lines span
select clear
select cell sc_net_0
lassign [select bbox] _ sc_net_y0 _ sc_net_y1

# The right cap holds what a right neighbour shows at its left edge over sc_net: the
# vss lines of Metal2 to Metal5, the Metal4 plane and the TopMetal1 bars, with every rail
# that crosses there. The strip's own left edge is copied, since that is the neighbour.
load gr_column
flatten -nolabels gr_column_flat
load gr_column_flat
box values 0um ${sc_net_y0}um ${edge_w}um ${sc_net_y1}um
flatten -dobox -nolabels gr_cap_right
load gr_cap_right
select top cell
foreach layer [tech layers *] {
    if {$layer ni $edge_layers} {
        catch {erase $layer}
    }
}

# the shield that a left neighbour carries at its right edge, with the same extent
load gr_column_flat
box values [expr {$pitch - 0.5}]um [expr {($sc_net_y0 + $sc_net_y1) / 2}]um \
    [expr {$pitch - 0.5}]um [expr {($sc_net_y0 + $sc_net_y1) / 2}]um
select clear
select chunk metal6
lassign [select bbox] shield_x0 shield_y0 shield_x1 shield_y1
if {abs($shield_x1 - $pitch) > 1e-3 || abs($shield_x1 - $shield_x0 - $shield_w) > 1e-3} {
    error "no TopMetal1 shield at the strip's right edge ($shield_x0 to $shield_x1)"
}
load gr_cap_left
rect metal6 [expr {$cap_w - $shield_w}] $shield_y0 $cap_w $shield_y1

# both caps: the neighbour's Metal2 vss edge line over the whole height, and every rail
foreach {cap edge_x0} [list gr_cap_left [expr {$cap_w - $edge_w}] gr_cap_right 0] {
    load $cap
    rect metal2 $edge_x0 0 [expr {$edge_x0 + $edge_w}] $height
    foreach rail $rails {
        lassign $port_box($rail) _ low _ high
        set layer [expr {[dict exists $rail_layer $rail] ? [dict get $rail_layer $rail] : "metal3"}]
        rect $layer 0 $low $cap_w $high
    }
    select top cell
    lassign [box values] cx0 cy0 cx1 cy1
    puts [format "%s: width %.2f um, height %.2f um, area %.0f um2" $cap \
        [expr {$cx1 - $cx0}] [expr {$cy1 - $cy0}] [expr {($cx1 - $cx0) * ($cy1 - $cy0)}]]
}

# one strip, and the tile of three, between the caps, with the strips' own ports at the
# cell's edges; each strip of the tile keeps its col and out as col_0, out_0 and so on
foreach {cell strips} {gr_column_held 1 gr_column_tile_held 3} {
    load $cell
    box values 0 0 0 0
    getcell gr_cap_left child 0um 0um parent 0um 0um
    for {set k 0} {$k < $strips} {incr k} {
        set x [expr {$cap_w + $k * $pitch}]
        box values 0 0 0 0
        getcell gr_column child 0um 0um parent ${x}um 0um
        foreach name {col out} {
            lassign $port_box($name) px0 py0 px1 py1
            port_label [expr {$strips == 1 ? $name : "${name}_$k"}] \
                [expr {$name eq "col" ? "metal2" : "metal4"}] \
                [expr {$px0 + $x}] $py0 [expr {$px1 + $x}] $py1
        }
    }
    box values 0 0 0 0
    getcell gr_cap_right child 0um 0um parent [expr {$cap_w + $strips * $pitch}]um 0um
    foreach rail $rails {
        lassign $port_box($rail) px0 py0 px1 py1
        port_label $rail [expr {[dict exists $rail_layer $rail] ? [dict get $rail_layer $rail] : "metal3"}] \
            0 $py0 0.5 $py1
    }
    select top cell
    lassign [box values] x0 y0 x1 y1
    puts [format "%s: width %.2f um, height %.2f um, area %.0f um2" $cell \
        [expr {$x1 - $x0}] [expr {$y1 - $y0}] [expr {($x1 - $x0) * ($y1 - $y0)}]]
}

foreach cell {gr_cap_left gr_cap_right} {
    load $cell
    gds write build/layout/$cell.gds
}
load gr_column_tile_held
gds write build/layout/gr_column_tile_held.gds
load gr_column_held
gds write build/layout/gr_column_held.gds
quit -noprompt
