# growrange-column core: the OTA and the switch and capacitor network, with the kit's device generators

units microns
drc off
file mkdir build/layout


######## ota: telescopic cascode

# device sizes (um), w per finger
set pair_w 10.0
set pair_l 0.5
set pair_nf 8
set casn_w 7.5
set casn_l 1.5
set casn_nf 2
set casp_w 8.0
set casp_l 1.0
set load_w 2.0
set load_l 2.0
set tail_w 2.0
set tail_l 2.0
set tail_nf 5

# spacings (um)
set tap_gap 0.6
set tap_side_gap 1.0
set well_gap 1.7
set bus 0.5
set ring_half 0.2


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

# The NMOS cascodes sit wider apart than the columns where the mirror is short, and
# their drains jog over to the columns just above them.
set casn_x [expr {max(-$x_col, $casn_half + 0.25)}]
if {$casn_x + $casn_half > $ring_x - 0.6} {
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
    set centre [expr {$side * $casn_x}]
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
set vcn_x [expr {-$casn_x - $casn_half - 0.5}]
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
set jog_y [expr {$casn_top + 0.3}]
foreach side {-1 1} {
    set drain [expr {$side * $casn_x}]
    set column [expr {-$side * $x_col}]
    rect m2 [expr {$drain - 0.1}] [expr {$casn_top - 0.5}] [expr {$drain + 0.1}] [expr {$jog_y + 0.1}]
    rect m2 [expr {min($drain, $column) - 0.1}] [expr {$jog_y - 0.1}] [expr {max($drain, $column) + 0.1}] [expr {$jog_y + 0.1}]
}
rect m2 [expr {$x_col - 0.1}] [expr {$jog_y - 0.1}] [expr {$x_col + 0.1}] [expr {$x_gate - 0.12}]
via via1 m1 m2 $x_col [expr {$x_gate - 0.12}]
rect m2 [expr {-$x_col - 0.1}] [expr {$jog_y - 0.1}] [expr {-$x_col + 0.1}] [expr {$casp_bottom + 0.5}]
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


######## sc_net: transmission gates, plate reset, phase inverters and the unit-capacitor array

# devices: kind, w per finger, l, fingers (um)
# The routing below is drawn for one finger per device.
array set dev {
    MNR  {n 0.5 0.6 1}
    MPR  {p 2.0 0.5 1}
    MNO  {n 1.0 0.6 1}
    MPO  {p 4.0 0.5 1}
    MNL  {n 1.0 0.6 1}
    MPL  {p 2.0 0.5 1}
    MNP1 {n 0.5 0.6 1}
    MNP2 {n 0.5 0.6 1}
    MPI1 {p 1.0 0.5 1}
    MNI1 {n 0.5 0.6 1}
    MPI2 {p 1.0 0.5 1}
    MNI2 {n 0.5 0.6 1}
    MPI3 {p 1.0 0.5 1}
    MNI3 {n 0.5 0.6 1}
}

# device centres in x; the rows are sized for MNR up to 1.5 and MPR up to 6.0
set xdev [dict create \
    MNR 5.0 MPR 5.0 MNI1 8.0 MPI1 8.0 MNP2 10.5 MNP1 12.5 \
    MNL 15.0 MPL 15.0 MNI3 18.0 MPI3 18.0 MNI2 21.0 MPI2 21.0 \
    MNO 25.5 MPO 25.5]
set wmax_n 1.5
set wmax_p 6.0

# unit capacitor
set unit_w 5.75
set trim_w 3.2
set unit_m5 6.95
set unit_gap 0.6
set shield_gap 3.32

# unit map, top row first: s Cs, f CF, c Cser, t trim, d dummy; a shield row follows rows 7
# and 15. Cser is 15 units and a trim MIM of 3.2 by 3.2 um (about 0.3 unit) in the slot of its
# top left unit, which centres the gain ratio on 10 with the extracted load on out.
set unit_map {
    {d d d d}
    {d s s d}
    {d s s d}
    {d s s d}
    {d f f d}
    {d s s d}
    {d s s d}
    {d s s d}
    {d t c d}
    {d c c d}
    {d c c d}
    {d c c d}
    {d c c d}
    {d c c d}
    {d c c d}
    {d c c d}
    {d s s d}
    {d s s d}
    {d s s d}
    {d f f d}
    {d s s d}
    {d s s d}
    {d s s d}
    {d d d d}
}
set shield_after {7 15}
array set bottom_net {s col f ota c cser_b t cser_b d vss}
array set top_net {s inn f inn c out t out d vss}

# Vertical buses under the dummy columns, each with a stub at its rows to a via into its own
# plates. A bus under another net's plates couples col to ota and cser_b, which both swing six
# times the column step against it in the HCG read and slow the column. The ota bus runs on
# metal3 so that the cser_b stub on metal4 can cross it.
set bus_x [dict create ota 5.0 cser_b 3.0 col 24.0]
set bus_layer [dict create ota m3 cser_b m4 col m4]
set bus_rows [dict create ota {4 19} cser_b {8} col {2 6 17 21}]
set plate_x [dict create ota 10.0 cser_b 10.0 col 20.0]

# metal7 feeds of inn and out over the dummy columns, and their TopVia2 straps
set inn_feed_x 0.0
set out_feed_x 27.6
set inn_via_rows {2 20}
set out_via_rows {8}

# vss TopMetal2 between each feed and the plates it passes: x, first and last row gap tied down
set inn_shield {5.0 3 19}
set out_shield {24.6 0 6}

# switch rows
set y_ota -1.2
set y_stack -1.9
set y_plate_b -2.2
set y_ptap -3.05
set y_n -4.0
set x_inn_drop 2.5

proc r {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# cells from the kit generators
set mim [magic::gencell_makecell sg13g2::cap_cmim w $unit_w l $unit_w]
set trim_mim [magic::gencell_makecell sg13g2::cap_cmim w $trim_w l $trim_w]
foreach name [array names dev] {
    lassign $dev($name) kind w l nf
    if {$kind eq "n"} {
        set cell($name) [magic::gencell_makecell sg13g2::sg13_hv_nmos \
            w $w l $l nf $nf viagate 0 topc 0 botc 1]
    } else {
        set cell($name) [magic::gencell_makecell sg13g2::sg13_hv_pmos \
            w $w l $l nf $nf viagate 0 topc 1 botc 0]
    }
}
foreach {name bottom top} {
    v13 metal1 metal3  v23 metal2 metal3  v34 metal3 metal4
    v45 metal4 metal5  v56 metal5 metal6  v67 metal6 metal7  v15 metal1 metal5
    v27 metal2 metal7
} {
    set via($name) [magic::gencell_makecell sg13g2::via metalbot $bottom metaltop $top \
        nxcuts 1 nycuts 1]
}

load sc_net

# array geometry
set pitch [expr {$unit_m5 + $unit_gap}]
set rows [llength $unit_map]
set columns [llength [lindex $unit_map 0]]
set y 0.0
for {set row 0} {$row < $rows} {incr row} {
    set ybase($row) $y
    set y [expr {$y + $unit_m5 + ($row in $shield_after ? $shield_gap : $unit_gap)}]
}
for {set column 0} {$column < $columns} {incr column} {
    set xbase($column) [expr {$column * $pitch}]
}
set array_w [expr {$xbase([expr {$columns - 1}]) + $unit_m5}]
set m6_in [expr {($unit_m5 - 5.35) / 2.0}]
set half [expr {$unit_m5 / 2.0}]

proc unit {row column} {
    global unit_map rows
    return [lindex $unit_map [expr {$rows - 1 - $row}] $column]
}

# units
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set xc [expr {$xbase($column) + $half}]
        set yc [expr {$ybase($row) + $half}]
        if {[unit $row $column] ne "t"} {
            place $mim $xc $yc
            continue
        }

        # The trim MIM fills its slot's bottom plate out to a unit's and takes a cross of
        # TopMetal1, so that the straps of its neighbours land as on a full unit.
        place $trim_mim $xc $yc
        r m5 $xbase($column) $ybase($row) [expr {$xbase($column) + $unit_m5}] [expr {$ybase($row) + $unit_m5}]
        r m6 [expr {$xbase($column) + $m6_in}] [expr {$yc - 1.0}] [expr {$xbase($column) + $unit_m5 - $m6_in}] [expr {$yc + 1.0}]
        r m6 [expr {$xc - 1.0}] [expr {$ybase($row) + $m6_in}] [expr {$xc + 1.0}] [expr {$ybase($row) + $unit_m5 - $m6_in}]
    }
}

# bottom plates joined on metal5, top plates strapped on TopMetal1
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set here [unit $row $column]
        set x0 $xbase($column)
        set y0 $ybase($row)
        set xc [expr {$x0 + $half}]
        set yc [expr {$y0 + $half}]
        if {$column + 1 < $columns} {
            set right [unit $row [expr {$column + 1}]]
            set x1 $xbase([expr {$column + 1}])
            if {$bottom_net($here) eq $bottom_net($right)} {
                r m5 [expr {$x0 + $unit_m5}] $y0 $x1 [expr {$y0 + $unit_m5}]
            }
            if {$top_net($here) eq $top_net($right)} {
                r m6 [expr {$x0 + $unit_m5 - $m6_in}] [expr {$yc - 1.0}] \
                    [expr {$x1 + $m6_in}] [expr {$yc + 1.0}]
            }
        }
        if {$row + 1 < $rows} {
            set above [unit [expr {$row + 1}] $column]
            set y1 $ybase([expr {$row + 1}])
            if {$bottom_net($here) eq $bottom_net($above)} {
                r m5 $x0 [expr {$y0 + $unit_m5}] [expr {$x0 + $unit_m5}] $y1
                if {$column + 1 < $columns
                        && $bottom_net([unit $row [expr {$column + 1}]]) eq $bottom_net($here)
                        && $bottom_net([unit [expr {$row + 1}] [expr {$column + 1}]]) eq $bottom_net($here)} {
                    r m5 [expr {$x0 + $unit_m5}] [expr {$y0 + $unit_m5}] \
                        $xbase([expr {$column + 1}]) $y1
                }
            }
            if {$top_net($here) eq $top_net($above)} {
                set reach [expr {$here eq "d" ? $half - $m6_in : 1.0}]
                r m6 [expr {$xc - $reach}] [expr {$y0 + $unit_m5 - $m6_in}] \
                    [expr {$xc + $reach}] [expr {$y1 + $m6_in}]
            }
        }
    }
}

# vss shields between the inn and out blocks, on metal5 and TopMetal1, tied by TopVia1
foreach row $shield_after {
    set y0 [expr {$ybase($row) + $unit_m5}]
    set y1 $ybase([expr {$row + 1}])
    set yc [expr {($y0 + $y1) / 2.0}]
    r m5 0 [expr {$y0 + $unit_gap}] $array_w [expr {$y1 - $unit_gap}]
    r m6 $m6_in [expr {$yc - 0.82}] [expr {$array_w - $m6_in}] [expr {$yc + 0.82}]
    foreach column [list 0 [expr {$columns - 1}]] {
        place $via(v56) [expr {$xbase($column) + $half}] $yc
    }
    place $via(v56) [expr {$array_w / 2.0}] $yc
}

# buses
dict for {net x} $bus_x {
    set layer [dict get $bus_layer $net]
    set xp [dict get $plate_x $net]
    set top 0
    foreach row [dict get $bus_rows $net] {
        set yc [expr {$ybase($row) + $half}]
        r $layer [expr {min($x, $xp) - 0.15}] [expr {$yc - 0.15}] [expr {max($x, $xp) + 0.15}] [expr {$yc + 0.15}]
        if {$layer eq "m3"} {
            place $via(v34) $xp $yc
            r m4 [expr {$xp - 0.25}] [expr {$yc - 0.25}] [expr {$xp + 0.25}] [expr {$yc + 0.25}]
        }
        place $via(v45) $xp $yc
        if {$yc > $top} {set top $yc}
    }
    set bottom [expr {$net eq "ota" ? $y_ota : $y_plate_b}]
    r $layer [expr {$x - 0.15}] [expr {$bottom - 0.15}] [expr {$x + 0.15}] [expr {$top + 0.15}]
    if {$layer eq "m4"} {
        place $via(v34) $x $bottom
    }
}

# inn and out feeds on TopMetal2, with TopVia2 in the strap between two rows
proc gap_y {row} {
    global ybase unit_m5
    return [expr {($ybase($row) + $unit_m5 + $ybase([expr {$row + 1}])) / 2.0}]
}
foreach {x_feed via_rows column} [list $inn_feed_x $inn_via_rows 1 $out_feed_x $out_via_rows 2] {
    set top $y_stack
    foreach row $via_rows {
        set yc [gap_y $row]
        set xc [expr {$xbase($column) + $half}]
        place $via(v67) $xc $yc
        r m7 $xc [expr {$yc - 1.0}] [expr {$x_feed + 1.0}] [expr {$yc + 1.0}]
        set top [expr {max($top, $yc)}]
    }
    r m7 $x_feed [expr {$y_stack - 1.0}] [expr {$x_feed + 2.0}] [expr {$top + 1.0}]
    place $via(v27) [expr {$x_feed + 1.0}] $y_stack
}

# Each shield stops 2 um short of the feed branches, and ties to the dummy TopMetal1 below.
foreach {spec y0 y1} [list \
        $inn_shield [expr {[gap_y [lindex $inn_via_rows 0]] + 3.0}] [expr {[gap_y [lindex $inn_via_rows end]] - 3.0}] \
        $out_shield 0.0 [expr {[gap_y [lindex $out_via_rows 0]] - 3.0}]] {
    lassign $spec x row0 row1
    r m7 [expr {$x - 1.0}] $y0 [expr {$x + 1.0}] $y1
    for {set row $row0} {$row <= $row1} {incr row} {
        place $via(v67) $x [gap_y $row]
    }
}

# device rows, each aligned on the top edge of its active areas
set y_gate_n [expr {$y_n - $wmax_n - 1.3}]
set y_gate_p [expr {$y_gate_n - 1.0}]
set y_p [expr {$y_gate_p - 1.1}]
set y_ntap [expr {$y_p - $wmax_p - 1.15}]

foreach name [array names dev] {
    lassign $dev($name) kind w l nf
    set x [dict get $xdev $name]
    set offset($name) [expr {$l / 2.0 + 0.19}]
    if {$kind eq "n"} {
        place $cell($name) $x [expr {$y_n - $w / 2.0 - 0.095}]
        set ytop($name) [expr {$y_n - 0.03}]
        set ybot($name) [expr {$y_n - $w + 0.03}]
        set ygate($name) [expr {$y_n - $w - 0.22}]
    } else {
        place $cell($name) $x [expr {$y_p - $w / 2.0 + 0.095}]
        set ytop($name) [expr {$y_p - 0.03}]
        set ybot($name) [expr {$y_p - $w + 0.03}]
        set ygate($name) [expr {$y_p + 0.22}]
    }
}

# substrate tap along the nmos row, nwell tap below the pmos row
set nwell_x0 3.5
set nwell_x1 27.2
foreach {contact diff x0 x1 y} [list hvpsc hvpsd 0.3 [expr {$array_w - 0.3}] $y_ptap \
        hvnsc hvnsd [expr {$nwell_x0 + 0.9}] [expr {$nwell_x1 - 0.9}] $y_ntap] {
    r $contact $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    r $diff [expr {$x0 - 0.07}] [expr {$y - 0.22}] [expr {$x1 + 0.07}] [expr {$y + 0.22}]
    r m1 [expr {$x0 - 0.1}] [expr {$y - 0.25}] [expr {$x1 + 0.1}] [expr {$y + 0.25}]
}
r nwell $nwell_x0 [expr {$y_ntap - 1.0}] $nwell_x1 [expr {$y_p + 0.75}]

# substrate rail up to the dummy ring at both corners
foreach x [list 0.6 [expr {$array_w - 0.6}]] {
    r m1 [expr {$x - 0.15}] $y_ptap [expr {$x + 0.15}] 0.5
    place $via(v15) $x 0.5
}

# stripe helpers: side -1 is the left contact, +1 the right
proc stripe_x {name side} {
    global xdev offset
    return [expr {[dict get $xdev $name] + $side * $offset($name)}]
}
proc link {nname pname side} {
    global ytop ybot
    set xn [stripe_x $nname $side]
    set xp [stripe_x $pname $side]
    set x0 [expr {min($xn, $xp) - 0.1}]
    set x1 [expr {max($xn, $xp) + 0.1}]
    r m2 $x0 $ytop($pname) $x1 $ybot($nname)
}
proc rise {name side y} {
    global ytop
    set x [stripe_x $name $side]
    r m2 [expr {$x - 0.1}] [expr {$ytop($name) - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc gate_jog {name y x_via} {
    global xdev ygate via
    set x [dict get $xdev $name]
    set reach [expr {$y > $ygate($name) ? $y + 0.15 : $y - 0.15}]
    r m1 [expr {$x - 0.15}] $ygate($name) [expr {$x + 0.15}] $reach
    r m1 [expr {min($x, $x_via) - 0.15}] [expr {$y - 0.15}] [expr {max($x, $x_via) + 0.15}] [expr {$y + 0.15}]
    place $via(v13) $x_via $y
}
proc track {y x0 x1} {
    r m3 [expr {$x0 - 0.15}] [expr {$y - 0.15}] [expr {$x1 + 0.15}] [expr {$y + 0.15}]
}
proc to_rail {name side y} {
    global ytop ybot
    set x [stripe_x $name $side]
    if {$y > $ytop($name)} {
        r m1 [expr {$x - 0.15}] [expr {$ytop($name) - 0.2}] [expr {$x + 0.15}] $y
    } else {
        r m1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$ybot($name) + 0.2}]
    }
}

# metal2 over the short nmos contacts, for its minimum area
foreach name [array names dev] {
    if {[lindex $dev($name) 0] eq "n"} {
        foreach side {-1 1} {
            set x [stripe_x $name $side]
            r m2 [expr {$x - 0.1}] [expr {$ytop($name) - 0.2}] [expr {$x + 0.1}] [expr {$ytop($name) + 0.4}]
        }
    }
}

# transmission gates: N and P contacts joined across the gate channel
foreach {nname pname} {MNL MPL MNO MPO} {
    link $nname $pname -1
    link $nname $pname 1
}
link MNR MPR 1

# inn and out onto their feeds; the MPR side of inn takes its own path so that it runs beside no ota metal
rise MNR -1 $y_stack
r m2 [expr {$inn_feed_x + 1.0}] [expr {$y_stack - 0.1}] [expr {[stripe_x MNR -1] + 0.1}] [expr {$y_stack + 0.1}]
set x [stripe_x MPR -1]
set y_turn [expr {$y_p + 0.5}]
r m2 [expr {$x - 0.1}] [expr {$ytop(MPR) - 0.2}] [expr {$x + 0.1}] [expr {$y_turn + 0.1}]
r m2 [expr {$x_inn_drop - 0.1}] [expr {$y_turn - 0.1}] [expr {$x + 0.1}] [expr {$y_turn + 0.1}]
r m2 [expr {$x_inn_drop - 0.1}] [expr {$y_turn - 0.1}] [expr {$x_inn_drop + 0.1}] [expr {$y_stack + 0.1}]
rise MNO 1 $y_stack
r m2 [expr {[stripe_x MNO 1] - 0.1}] [expr {$y_stack - 0.1}] [expr {$out_feed_x + 1.0}] [expr {$y_stack + 0.1}]

# ota track
foreach {name side} {MNR 1 MNO -1} {
    rise $name $side $y_ota
    place $via(v23) [stripe_x $name $side] $y_ota
}
track $y_ota [dict get $bus_x ota] [stripe_x MNO -1]

# cser_b and col tracks at the plate-bus level
foreach {name side} {MNP1 1 MNL -1 MNL 1} {
    rise $name $side $y_plate_b
    place $via(v23) [stripe_x $name $side] $y_plate_b
}
track $y_plate_b [dict get $bus_x cser_b] [stripe_x MNL -1]
track $y_plate_b [stripe_x MNL 1] [dict get $bus_x col]

# plate reset: MNP1 and MNP2 in series, MNP2 to vss
to_rail MNP2 -1 $y_ptap
set xa [stripe_x MNP2 1]
set xb [stripe_x MNP1 -1]
r m1 [expr {$xa - 0.15}] [expr {$ytop(MNP2) - 0.2}] [expr {$xa + 0.15}] [expr {$y_n + 0.4}]
r m1 [expr {$xb - 0.15}] [expr {$ytop(MNP1) - 0.2}] [expr {$xb + 0.15}] [expr {$y_n + 0.4}]
r m1 [expr {$xa - 0.15}] [expr {$y_n + 0.15}] [expr {$xb + 0.15}] [expr {$y_n + 0.4}]

# inverters: gates joined on metal1, drains on metal2, sources to the rails
foreach {nname pname} {MNI1 MPI1 MNI2 MPI2 MNI3 MPI3} {
    set x [dict get $xdev $nname]
    r m1 [expr {$x - 0.15}] $ygate($pname) [expr {$x + 0.15}] $ygate($nname)
    link $nname $pname -1
    place $via(v23) [stripe_x $nname -1] $y_gate_p
    to_rail $nname 1 $y_ptap
    to_rail $pname 1 $y_ntap
    r m1 [expr {$x - 0.15}] [expr {$y_gate_n - 0.15}] [expr {$x + 1.05}] [expr {$y_gate_n + 0.15}]
    place $via(v13) [expr {$x + 0.9}] $y_gate_n
}

# gates of the switches
gate_jog MNR $y_gate_n 6.3
gate_jog MPR $y_gate_p 6.3
gate_jog MNP2 $y_gate_n [dict get $xdev MNP2]
gate_jog MNP1 $y_gate_p [dict get $xdev MNP1]
gate_jog MNL $y_gate_n 16.3
gate_jog MPL $y_gate_p 13.7
gate_jog MNO $y_gate_n 24.2
gate_jog MPO $y_gate_p 24.2

# phase tracks: true phases above, complements below
track $y_gate_n 6.3 [dict get $xdev MNP2]
track $y_gate_n 16.3 [expr {[dict get $xdev MNI3] + 0.9}]
track $y_gate_n [expr {[dict get $xdev MNI2] + 0.9}] 24.2
track $y_gate_p 6.3 [stripe_x MNI1 -1]
track $y_gate_p [dict get $xdev MNP1] [stripe_x MNI3 -1]
track $y_gate_p [stripe_x MNI2 -1] 24.2

# ports
foreach {name layer x y} [list \
        col m3 [expr {[dict get $bus_x col] - 0.5}] $y_plate_b \
        inn m7 [expr {$inn_feed_x + 1.0}] [expr {$y_stack + 3.0}] \
        ota m3 [dict get $bus_x ota] $y_ota \
        out m7 [expr {$out_feed_x + 1.0}] [expr {$y_stack + 3.0}] \
        ph_rst m3 [dict get $xdev MNI1] $y_gate_n \
        ph_out m3 23.0 $y_gate_n \
        ph_ls m3 17.0 $y_gate_n \
        vdd m1 [expr {$array_w / 2.0}] $y_ntap \
        vss m1 [expr {$array_w / 2.0}] $y_ptap] {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# size and GDS
select top cell
set bbox [box values]
set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
set height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
puts [format "sc_net: width %.2f um, height %.2f um, area %.0f um2" $width $height [expr {$width * $height}]]


######## core: the network above the OTA, both centred on one column pitch
set gap 2.0
foreach name {ota sc_net} {
    load $name
    select top cell
    set bounds($name) [box values]
}
lassign $bounds(ota) ota_x0 ota_y0 ota_x1 ota_y1
lassign $bounds(sc_net) net_x0 net_y0 net_x1 net_y1
set column_pitch [expr {max($ota_x1 - $ota_x0, $net_x1 - $net_x0)}]

load core
box values 0 0 0 0
getcell ota child ${ota_x0}um ${ota_y0}um parent [expr {($column_pitch - $ota_x1 + $ota_x0) / 2.0}]um 0um
getcell sc_net child ${net_x0}um ${net_y0}um parent [expr {($column_pitch - $net_x1 + $net_x0) / 2.0}]um [expr {$ota_y1 - $ota_y0 + $gap}]um
select top cell
set width [box width]
set height [box height]
puts [format "core: width %.2f um, height %.2f um, area %.0f um2, column pitch %.2f um" $width $height [expr {$width * $height}] $width]

foreach name {ota sc_net core} {
    load $name
    gds write build/layout/$name.gds
}
quit -noprompt
