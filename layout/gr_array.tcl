# growrange-column array: the bias block, an end cap, 160 abutted strips and an end cap

units microns
drc off
set columns 160
set pitch 8.0
set cap_w 2.0
set gap 4.0
set wire_w 0.6

# The bias block is read as it was written, because Magic would drop the EXTBlock and nSD
# marks that its rhigh needs in the GDS.
gds readonly true
gds read build/layout/bias.gds
gds readonly false
gds read build/layout/gr_column_held.gds

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc port_label {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

proc label_box {cell name} {
    load $cell
    box values -999um -999um -999um -999um
    findlabel $name
    set found [box values]
    if {[lindex $found 0] == -999} {
        error "$cell has no label $name"
    }
    return $found
}

proc via {bottom top x y} {
    set cell [magic::gencell_makecell sg13g2::via metalbot $bottom metaltop $top nxcuts 1 nycuts 1]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# the rails' heights in the strip, and the bias block's buses, whose port labels sit at the
# block's left end
set rails {vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss}
foreach rail [concat col out $rails] {
    set strip_port($rail) [label_box gr_column $rail]
}
foreach name {ibias en vclamp vbt vcn vcp vbs vcs vdd vss} {
    lassign [label_box bias $name] bx0 by0 bx1 by1
    set bus_y($name) [expr {($by0 + $by1) / 2}]
}
load bias
lassign [property FIXED_BBOX] _ _ _ bias_h

# The block is turned a quarter counter-clockwise, so its buses run up the array's end
# with their labelled ends at the bottom, and its NMOS row faces the cap.
set bias_right $bias_h
set cap_left [expr {$bias_right + $gap}]
set strip_left [expr {$cap_left + $cap_w}]
set right_cap [expr {$strip_left + $columns * $pitch}]
set width [expr {$right_cap + $cap_w}]
proc bus_x {name} {
    global bias_right bus_y
    expr {$bias_right - $bus_y($name)}
}

load gr_array
box values 0 0 0 0
getcell bias 270 child 0um 0um parent ${bias_right}um 0um
box values 0 0 0 0
getcell gr_cap_left child 0um 0um parent ${cap_left}um 0um
for {set k 0} {$k < $columns} {incr k} {
    box values 0 0 0 0
    getcell gr_column child 0um 0um parent [expr {$strip_left + $k * $pitch}]um 0um
}
box values 0 0 0 0
getcell gr_cap_right child 0um 0um parent ${right_cap}um 0um

# vbt, vclamp, vcn and vcp: straight across the NMOS row on Metal4 at the rail's own height,
# down to the bus there. vbt's height passes 0.17 um from the via that takes en up to the
# block's kick capacitor, so vbt crosses 0.8 um lower and rises to its rail in the gap.
set via_x [expr {$cap_left - 0.5}]
set drop [dict create vbt 0.8 vclamp 0 vcn 0 vcp 0]
foreach name {vbt vclamp vcn vcp} {
    lassign $strip_port($name) _ low _ high
    set middle [expr {($low + $high) / 2}]
    set down [dict get $drop $name]
    rect metal3 [expr {$via_x - 0.3}] $low $cap_left $high
    rect metal4 [bus_x $name] [expr {$low - $down}] [expr {$via_x + 0.3}] [expr {$high - $down}]
    rect metal4 [expr {$via_x - 0.3}] [expr {$low - $down}] [expr {$via_x + 0.3}] $high
    via metal3 metal4 $via_x $middle
    via metal3 metal4 [bus_x $name] [expr {$middle - $down}]
}

# vbs and vcs cross above the buses' end, where the filter's MIM stands, so each turns down
# the gap on Metal4 and reaches its bus below the MIM, vbs under vcs's riser
set cross [dict create vcs 444.0 vbs 440.0]
set riser [dict create vcs [expr {$bias_right + 1.2}] vbs [expr {$bias_right + 2.2}]]
foreach name {vcs vbs} {
    lassign $strip_port($name) _ low _ high
    set middle [expr {($low + $high) / 2}]
    set x [dict get $riser $name]
    set y [dict get $cross $name]
    set half [expr {$wire_w / 2}]
    rect [expr {$name eq "vbs" ? "metal4" : "metal3"}] [expr {$x - $half}] $low $cap_left $high
    rect metal4 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] $high
    rect metal4 [bus_x $name] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    if {$name eq "vcs"} {
        via metal3 metal4 $x $middle
    }
    via metal3 metal4 [bus_x $name] $y
}

# vdd and vss: the TopMetal2 rails run on over the block to the array's left edge, and a
# stack joins each to its bus where they cross, at a height clear of the block's Metal4
set stack_y [dict create vdd 74.2 vss 2.3]
foreach name {vdd vss} {
    lassign $strip_port($name) _ low _ high
    rect metal7 0 $low $cap_left $high
    set y [dict get $stack_y $name]
    rect metal4 [expr {[bus_x $name] - 0.3}] [expr {$y - 0.3}] [expr {[bus_x $name] + 0.3}] [expr {$y + 0.3}]
    via metal3 metal4 [bus_x $name] $y
    via metal4 metal7 [bus_x $name] $y
}

# ports: col and out of every strip at the top and bottom edges, ibias and en at the block's
# bus ends, the phases and vclamp at the right end, and vdd and vss at both ends
for {set k 0} {$k < $columns} {incr k} {
    set x [expr {$strip_left + $k * $pitch}]
    lassign $strip_port(col) px0 py0 px1 py1
    port_label col_$k metal2 [expr {$x + $px0}] $py0 [expr {$x + $px1}] $py1
    lassign $strip_port(out) px0 py0 px1 py1
    port_label out_$k metal4 [expr {$x + $px0}] $py0 [expr {$x + $px1}] $py1
}
foreach name {ibias en} {
    set pin_x [bus_x $name]
    rect metal3 [expr {$pin_x - 0.15}] 0 [expr {$pin_x + 0.15}] 0.6
    port_label $name metal3 [expr {$pin_x - 0.15}] 0 [expr {$pin_x + 0.15}] 0.5
}
foreach name {vclamp ph_rst ph_out ph_ls vdd vss} {
    lassign $strip_port($name) _ low _ high
    set layer [expr {$name in {vdd vss} ? "metal7" : "metal3"}]
    port_label $name $layer [expr {$width - 0.5}] $low $width $high
}
foreach name {vdd vss} {
    lassign $strip_port($name) _ low _ high
    port_label $name metal7 0 $low 0.5 $high
}

select top cell
lassign [box values] x0 y0 x1 y1
puts [format "gr_array: width %.2f um, height %.2f um, area %.0f um2, %d columns" \
    [expr {$x1 - $x0}] [expr {$y1 - $y0}] [expr {($x1 - $x0) * ($y1 - $y0)}] $columns]
gds write build/layout/gr_array.gds
lef write build/layout/gr_array.lef -hide
quit -noprompt
