# sc_net: transmission gates, plate reset, phase inverters and the unit-capacitor array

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
set unit_m5 6.95
set unit_gap 0.6
set shield_gap 3.32

# unit map, top row first: s Cs, f CF, c Cser, d dummy; a shield row follows rows 7 and 15
set unit_map {
    {d d d d}
    {d s s d}
    {d s s d}
    {d s s d}
    {d f f d}
    {d s s d}
    {d s s d}
    {d s s d}
    {d c c d}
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
array set bottom_net {s col f ota c cser_b d vss}
array set top_net {s inn f inn c out d vss}

# vertical buses on metal4 under the array, and the vias to their plates
set bus_x [dict create ota 10.0 cser_b 13.75 col 16.5]
set bus_rows [dict create ota {4 19} cser_b {8} col {2 6 17 21}]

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
units microns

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
        place $mim [expr {$xbase($column) + $half}] [expr {$ybase($row) + $half}]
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
    set top 0
    foreach row [dict get $bus_rows $net] {
        set yc [expr {$ybase($row) + $half}]
        place $via(v45) $x $yc
        if {$yc > $top} {set top $yc}
    }
    set bottom [expr {$net eq "ota" ? $y_ota : $y_plate_b}]
    r m4 [expr {$x - 0.15}] [expr {$bottom - 0.15}] [expr {$x + 0.15}] [expr {$top + 0.15}]
    place $via(v34) $x $bottom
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
track $y_ota [stripe_x MNR 1] [stripe_x MNO -1]

# cser_b and col tracks at the plate-bus level
foreach {name side} {MNP1 1 MNL -1 MNL 1} {
    rise $name $side $y_plate_b
    place $via(v23) [stripe_x $name $side] $y_plate_b
}
track $y_plate_b [stripe_x MNP1 1] [stripe_x MNL -1]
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
        col m3 [expr {[dict get $bus_x col] - 0.2}] $y_plate_b \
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
file mkdir build/layout
gds write build/layout/sc_net.gds
quit -noprompt
