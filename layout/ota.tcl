# Telescopic cascode OTA of the column, drawn with the PDK's device generators

# device sizes (um), w per finger
set pair_w 10.0
set pair_l 0.5
set pair_nf 8
set casn_w 10.0
set casn_l 2.0
set casn_nf 2
set casp_w 8.0
set casp_l 1.0
set load_w 4.0
set load_l 4.0
set tail_w 2.0
set tail_l 2.0
set tail_nf 5

# spacings (um)
set tap_gap 0.6
set tap_side_gap 1.0
set well_gap 1.7
set bus 0.5
set ring_half 0.2

set gds build/layout/ota.gds

units microns
drc off
load ota

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# cut of 0.2 um with 0.05 um of both metals around it
proc via {cut lower upper x y} {
    foreach layer [list $lower $upper] {
        rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Places a device by the middle of its channel. The generator centres its
# bounding box instead, which is 0.095 um off when only one end has a gate contact.
proc device {type w l nf topc botc x y} {
    set cell [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf \
        topc $topc botc $botc conn_gates [expr {$nf > 1}] viagate 0 doports 0]
    box values 0 0 0 0
    getcell $cell child 0 0 parent $x [expr {$y - 0.095 * ($botc - $topc)}]
}

# Centre of diffusion strip k of a device of nf fingers centred on x. The
# generated fingers share their contact strips at a pitch of l + 0.38 um.
proc strip {l nf k x} {
    expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}
}

# Tap ring on the centre lines of the box. Its diffusion is widened to 0.4 um,
# because the PDK's 0.3 um gets a thick-oxide layer under the 0.86 um minimum (TGO.f).
proc ring {draw diffusion x0 y0 x1 y1} {
    global ring_half
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    $draw
    foreach {left bottom right top} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1  $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        rect $diffusion [expr {$left - $ring_half}] [expr {$bottom - $ring_half}] \
            [expr {$right + $ring_half}] [expr {$top + $ring_half}]
    }
}

proc port_label {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

if {$pair_nf % 2 != 0} {
    error "pair_nf must be even for the ABBA order"
}

# columns: x and out run straight up from the NMOS cascodes to the PMOS ones
set pair_count [expr {2 * $pair_nf + 2}]
set pair_half [expr {[strip $pair_l $pair_count $pair_count 0] + 0.15}]
set ring_x [expr {$pair_half + $tap_side_gap + $ring_half}]
set edge [expr {$ring_x + $ring_half}]
set load_x [strip $load_l 2 2 0]
set casp_x [strip $casp_l 1 1 -$load_x]
set x_col [strip $casp_l 1 1 $casp_x]
set casn_half [expr {[strip $casn_l $casn_nf $casn_nf 0] + 0.15}]
if {-$x_col - $casn_half < 0.25} {
    error "the NMOS cascodes overlap: shorten them or lengthen the mirror"
}
if {-$x_col + $casn_half > $ring_x - 0.6} {
    error "the NMOS cascodes reach the tap ring"
}

# tail
set tail_bottom [expr {$ring_half + $tap_gap}]
set tail_top [expr {$tail_bottom + $tail_w}]
set tail_y [expr {($tail_bottom + $tail_top) / 2.0}]
device sg13_hv_nmos $tail_w $tail_l $tail_nf 1 0 0 $tail_y
set vbt_gate [expr {$tail_top + 0.22}]
set vbt_x [strip $tail_l $tail_nf 0 0]
rect m1 $vbt_x [expr {$vbt_gate - 0.08}] [strip $tail_l $tail_nf $tail_nf 0] [expr {$vbt_gate + 0.32}]
for {set k 0} {$k <= $tail_nf} {incr k} {
    set x [strip $tail_l $tail_nf $k 0]
    if {$k % 2 == 0} {
        via via2 m2 m3 $x $tail_y
        lappend tail_strips $x
    } else {
        rect m1 [expr {$x - 0.15}] -0.08 [expr {$x + 0.15}] [expr {$tail_bottom + 0.2}]
    }
}
rect m3 [lindex $tail_strips 0] [expr {$tail_y - $bus / 2}] [lindex $tail_strips end] [expr {$tail_y + $bus / 2}]

# vss shield between the tail gate and inn
set shield_bottom [expr {$vbt_gate + 0.57}]
set shield_top [expr {$shield_bottom + 0.3}]
rect m1 -$ring_x $shield_bottom $ring_x $shield_top

# input pair, ABBA with a dummy at each end
set inn_gate [expr {$shield_top + 0.57}]
set pair_bottom [expr {$inn_gate + 0.22}]
set pair_top [expr {$pair_bottom + $pair_w}]
set pair_y [expr {($pair_bottom + $pair_top) / 2.0}]
set inp_gate [expr {$pair_top + 0.22}]
set order D[string repeat ABBA [expr {$pair_nf / 2}]]D
for {set k 0} {$k < $pair_count} {incr k} {
    set finger [string index $order $k]
    set x [strip $pair_l $pair_count [expr {$k + 0.5}] 0]
    if {$finger eq "B"} {
        device sg13_hv_nmos $pair_w $pair_l 1 0 1 $x $pair_y
    } else {
        device sg13_hv_nmos $pair_w $pair_l 1 1 0 $x $pair_y
    }
    lappend fingers($finger) $x
}

# pair strips: even ones are the tail, odd ones the drain of the finger beside
# them, and each dummy is shorted to the d1 strip it shares
set bus_y(tail) [expr {$pair_bottom + 0.2 * $pair_w}]
set bus_y(d2) [expr {$pair_bottom + 0.5 * $pair_w}]
set bus_y(d1) [expr {$pair_bottom + 0.8 * $pair_w}]
for {set k 0} {$k <= $pair_count} {incr k} {
    set x [strip $pair_l $pair_count $k 0]
    if {$k == 0 || $k == $pair_count} {
        set net d1
    } elseif {$k % 2 == 0} {
        set net tail
    } else {
        set left [string index $order [expr {$k - 1}]]
        set net [expr {$left eq "B" || [string index $order $k] eq "B" ? "d2" : "d1"}]
    }
    via via2 m2 m3 $x $bus_y($net)
    lappend pair_strips($net) $x
}
foreach net {tail d2 d1} {
    rect m3 [expr {[lindex $pair_strips($net) 0] - 0.15}] [expr {$bus_y($net) - $bus / 2}] \
        [expr {[lindex $pair_strips($net) end] + 0.15}] [expr {$bus_y($net) + $bus / 2}]
}
rect m3 -0.25 $tail_y 0.25 $bus_y(tail)

# pair gates: inp along the top, inn along the bottom
set inp_x [lindex $fingers(A) 0]
set inn_x [lindex $fingers(B) 0]
rect m1 [expr {$inp_x - 0.23}] [expr {$inp_gate - 0.08}] [expr {[lindex $fingers(A) end] + 0.23}] [expr {$inp_gate + 0.32}]
rect m1 [expr {$inn_x - 0.23}] [expr {$inn_gate - 0.32}] [expr {[lindex $fingers(B) end] + 0.23}] [expr {$inn_gate + 0.08}]

# Each dummy has its gate on its own outer strip as well, so that all three
# terminals sit on d1 and LVS drops it. A dummy gate on vss stays a device.
foreach side {-1 1} dummy [list [lindex $fingers(D) 0] [lindex $fingers(D) end]] {
    set outer [expr {$side * [strip $pair_l $pair_count $pair_count 0]}]
    rect m1 [expr {$outer - 0.15}] [expr {$pair_top - 0.5}] [expr {$outer + 0.15}] [expr {$inp_gate + 0.32}]
    rect m1 [expr {min($outer - 0.15, $dummy - 0.23)}] [expr {$inp_gate - 0.08}] \
        [expr {max($outer + 0.15, $dummy + 0.23)}] [expr {$inp_gate + 0.32}]
}

# NMOS cascodes, mirrored about the middle
set vcn_gate [expr {$inp_gate + 0.89}]
set casn_bottom [expr {$vcn_gate + 0.22}]
set casn_top [expr {$casn_bottom + $casn_w}]
set casn_y [expr {$casn_bottom + $casn_w / 2.0}]
set casn_bus [expr {$casn_bottom + 0.25 * $casn_w}]
set drain_bus [expr {$casn_bottom + 0.75 * $casn_w}]
foreach side {-1 1} source {d1 d2} {
    set centre [expr {-$side * $x_col}]
    device sg13_hv_nmos $casn_w $casn_l $casn_nf 0 1 $centre $casn_y
    set sources {}
    set drains {}
    for {set k 0} {$k <= $casn_nf} {incr k} {
        set x [strip $casn_l $casn_nf $k $centre]
        if {($k - $casn_nf / 2) % 2 == 0} {
            lappend drains $x
            if {$casn_nf > 2} {
                via via2 m2 m3 $x $drain_bus
            }
        } else {
            lappend sources $x
            via via2 m2 m3 $x $casn_bus
        }
    }
    rect m3 [expr {[lindex $sources 0] - 0.15}] [expr {$casn_bus - $bus / 2}] \
        [expr {[lindex $sources end] + 0.15}] [expr {$casn_bus + $bus / 2}]
    if {$casn_nf > 2} {
        rect m3 [expr {[lindex $drains 0] - 0.15}] [expr {$drain_bus - $bus / 2}] \
            [expr {[lindex $drains end] + 0.15}] [expr {$drain_bus + $bus / 2}]
    }

    # d1 and d2 rise on metal4 beside the middle of each cascode
    set riser [strip $casn_l $casn_nf [expr {($casn_nf - $side) / 2.0}] $centre]
    via via3 m3 m4 $riser $bus_y($source)
    via via3 m3 m4 $riser $casn_bus
    rect m4 [expr {$riser - 0.15}] $bus_y($source) [expr {$riser + 0.15}] $casn_bus
}
set vcn_x [expr {$x_col - $casn_half - 0.5}]
rect m1 [expr {$vcn_x - 0.15}] [expr {$vcn_gate - 0.32}] [expr {-$vcn_x}] [expr {$vcn_gate + 0.08}]

# substrate ring around the NMOS
set ring_top [expr {$casn_top + $tap_gap + $ring_half}]
ring sg13g2::hvsubconn_guard_draw hvpsd -$ring_x 0 $ring_x $ring_top

# PMOS cascodes, with their outer strips under the mirror's drains
set well_bottom [expr {$ring_top + $well_gap}]
set vcp_gate [expr {$well_bottom + 0.65}]
set casp_bottom [expr {$vcp_gate + 0.22}]
set casp_top [expr {$casp_bottom + $casp_w}]
set casp_y [expr {($casp_bottom + $casp_top) / 2.0}]
device sg13_hv_pmos $casp_w $casp_l 1 0 1 $casp_x $casp_y
device sg13_hv_pmos $casp_w $casp_l 1 0 1 [expr {-$casp_x}] $casp_y
set vcp_x [expr {$x_col - 0.6}]
rect m1 [expr {$vcp_x - 0.15}] [expr {$vcp_gate - 0.32}] $load_x [expr {$vcp_gate + 0.08}]

# mirror: p1, vdd, p2 strips with the gates joined below
set x_gate [expr {$casp_top + 0.62}]
set load_bottom [expr {$x_gate + 0.22}]
set load_top [expr {$load_bottom + $load_w}]
device sg13_hv_pmos $load_w $load_l 2 0 1 0 [expr {($load_bottom + $load_top) / 2.0}]
rect m1 [expr {min($x_col, -$load_x) - 0.15}] [expr {$x_gate - 0.32}] [expr {$load_x + 0.15}] [expr {$x_gate + 0.08}]

# NWell with its ntap ring, and the mirror's source up to it
set well_top [expr {$load_top + $tap_gap + $ring_half}]
set well_x [expr {$load_x + 0.15 + $tap_side_gap + $ring_half}]
ring sg13g2::hvnwell_draw hvnsd -$well_x $well_bottom $well_x $well_top
set margin [expr {$ring_half + 0.65}]
rect nwell [expr {-$well_x - $margin}] [expr {$well_bottom - $margin}] [expr {$well_x + $margin}] [expr {$well_top + $margin}]
rect m1 -0.15 [expr {$load_top - 0.5}] 0.15 [expr {$well_top + 0.08}]

# x, out, p1 and p2 on metal2 between the rows
rect m2 [expr {$x_col - 0.1}] [expr {$casn_top - 0.5}] [expr {$x_col + 0.1}] [expr {$x_gate - 0.12}]
via via1 m1 m2 $x_col [expr {$x_gate - 0.12}]
rect m2 [expr {-$x_col - 0.1}] [expr {$casn_top - 0.5}] [expr {-$x_col + 0.1}] [expr {$casp_bottom + 0.5}]
foreach x [list -$load_x $load_x] {
    rect m2 [expr {$x - 0.1}] [expr {$casp_top - 0.5}] [expr {$x + 0.1}] [expr {$load_bottom + 0.5}]
}

# ports: bias and inputs leave on metal2 to the left, out on metal3 to the right
set out_y [expr {($ring_top + $well_bottom) / 2.0}]
via via2 m2 m3 [expr {-$x_col}] $out_y
rect m3 [expr {-$x_col - 0.15}] [expr {$out_y - $bus / 2}] $edge [expr {$out_y + $bus / 2}]
port_label out m3 [expr {$edge - 0.3}] [expr {$out_y - $bus / 2}] $edge [expr {$out_y + $bus / 2}]
foreach {name x y} [list \
        vbt $vbt_x [expr {$vbt_gate + 0.12}] \
        inn $inn_x [expr {$inn_gate - 0.12}] \
        inp $inp_x [expr {$inp_gate + 0.12}] \
        vcn $vcn_x [expr {$vcn_gate - 0.12}] \
        vcp $vcp_x [expr {$vcp_gate - 0.12}]] {
    via via1 m1 m2 $x $y
    rect m2 -$edge [expr {$y - 0.15}] $x [expr {$y + 0.15}]
    port_label $name m2 -$edge [expr {$y - 0.15}] [expr {-$edge + 0.3}] [expr {$y + 0.15}]
}
port_label vss m1 [expr {-$ring_x - 0.08}] -0.08 [expr {$ring_x + 0.08}] 0.08
port_label vdd m1 [expr {-$well_x - 0.08}] [expr {$well_top - 0.08}] [expr {$well_x + 0.08}] [expr {$well_top + 0.08}]

# Outline with the origin at its lower left corner. Magic's bounding box leaves
# out the thick oxide that it grows 0.27 um around hv diffusion in the GDS.
set oxide 0.27
select top cell
select area
move to ${oxide}um ${oxide}um
select clear
select top cell
set width [expr {[box width] + 2 * $oxide}]
set height [expr {[box height] + 2 * $oxide}]
units internal
property FIXED_BBOX "0 0 [magic::u2i $width] [magic::u2i $height]"
units microns
puts [format "ota: width %.2f um, height %.2f um, area %.1f um2" $width $height [expr {$width * $height}]]

file mkdir [file dirname $gds]
gds write $gds
quit -noprompt
