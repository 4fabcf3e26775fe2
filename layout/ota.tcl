# ota: telescopic cascode as one cell of the column strip, drawn with the kit's device generators

units microns
drc off
file mkdir build/layout

# strip
set pitch 8.0
set edge 0.4
set rail 0.6
set supply_rail 3.0

# devices (um), w per finger
set pair_w 5.0
set pair_l 0.5
set pair_order ABBAABBAABBAABBA
set casn_w 5.0
set casn_l 1.5
set casn_nf 3
set casp_w 8.0
set casp_l 1.0
set load_w 2.0
set load_l 2.0
set tail_w 2.0
set tail_l 2.0
set tail_nf 5
set decap_w 3.4
set decap_l 9.7

# columns in x
set centre 4.15
set pmos_centre 4.65
set inn_x 0.8
set shield_x 1.35
set d2_x 2.05
set tail_x 4.15
set d1_x 6.25
set out_x [expr {$pmos_centre - 1.0}]
set x_x [expr {$pmos_centre + 1.0}]
set decap_x 2.5

# spacings (um)
set tap_gap 0.6
set well_gap 1.2


load ota

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# vertical and horizontal lines of a given width
proc vline {layer x y0 y1 {width 0.3}} {
    rect $layer [expr {$x - $width / 2}] $y0 [expr {$x + $width / 2}] $y1
}
proc hline {layer y x0 x1 {width 0.3}} {
    rect $layer $x0 [expr {$y - $width / 2}] $x1 [expr {$y + $width / 2}]
}

# cut of 0.2 um with 0.05 um of both metals around it
proc via {cut lower upper x y {half 0.15}} {
    foreach layer [list $lower $upper] {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Stack of vias from metal1 (or metal2) up to metal5. Its pads are 0.4 um square
# to meet the minimum metal area of 0.144 um2.
proc stack {x y top {bottom 1}} {
    set cuts {via1 via2 via3 via4}
    set metals {m1 m2 m3 m4 m5}
    for {set k [expr {$bottom - 1}]} {$k < $top - 1} {incr k} {
        via [lindex $cuts $k] [lindex $metals $k] [lindex $metals [expr {$k + 1}]] $x $y 0.2
    }
}

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}

# Places a device by the middle of its channel. The generator centres its bounding
# box instead, which is 0.095 um off when only one end has a gate contact. Turned
# devices (turn 1) have their fingers stacked along the strip and the gate contact
# of topc on their right.
proc device {type w l nf topc botc x y {turn 0} {vias 0}} {
    set cell [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf \
        topc $topc botc $botc conn_gates [expr {$nf > 1}] viagate 0 doports 0 \
        viasrc $vias viadrn $vias]
    set offset [expr {0.095 * ($topc - $botc)}]
    if {$turn} {
        place $cell [expr {$x + $offset}] $y 90
    } else {
        place $cell $x [expr {$y + $offset}]
    }
}

# Substrate or well tap along the strip with its diffusion widened to 0.4 um, because
# 0.3 um gets a thick-oxide layer under the 0.86 um minimum (TGO.f). Its metal1 runs
# out to the vss lines at the edges when tie is set.
proc tap {kind y x0 x1 tie} {
    global pitch
    box values ${x0}um [expr {$y - 0.08}]um ${x1}um [expr {$y + 0.08}]um
    paint hv${kind}sc
    rect hv${kind}sd [expr {$x0 - 0.07}] [expr {$y - 0.2}] [expr {$x1 + 0.07}] [expr {$y + 0.2}]
    rect m1 [expr {$x0 - 0.12}] [expr {$y - 0.15}] [expr {$x1 + 0.12}] [expr {$y + 0.15}]
    if {$tie} {
        hline m1 $y 0.1 [expr {$pitch - 0.1}]
        via via1 m1 m2 0.25 $y
        via via1 m1 m2 [expr {$pitch - 0.25}] $y
    }
}

proc port_label {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

proc kit_via {bottom top nx ny} {
    magic::gencell_makecell sg13g2::via metalbot $bottom metaltop $top nxcuts $nx nycuts $ny
}


######## rows, from the bottom edge up

# bottom tap and tail
set tap0_y 0.8
tap p $tap0_y 0.6 [expr {$pitch - 0.6}] 1
set tail_pitch [expr {$tail_l + 0.38}]
set tail_first [expr {$tap0_y + 0.2 + $tap_gap + 0.15}]
set tail_y [expr {$tail_first + $tail_nf / 2.0 * $tail_pitch}]
device sg13_hv_nmos $tail_w $tail_l $tail_nf 1 0 $centre $tail_y 1
set tail_top [expr {$tail_first + $tail_nf * $tail_pitch + 0.15}]

# tap below the pair
set tap1_y [expr {$tail_top + $tap_gap + 0.2}]
tap p $tap1_y 0.6 [expr {$pitch - 0.6}] 1

# Input pair: fingers stacked along the strip, pairs of fingers around a shared drain in
# ABBA order so both halves share one centroid. The dummy at each end has all three
# terminals on tail, the same for both halves.
set pair_pitch [expr {$pair_l + 0.38}]
set pair_first [expr {$tap1_y + 0.2 + $tap_gap + 0.15}]
set fingers [expr {2 * [string length $pair_order] + 2}]
set order D
foreach unit [split $pair_order ""] {
    append order $unit$unit
}
append order D
for {set f 0} {$f < $fingers} {incr f} {
    set type [string index $order $f]
    set y [expr {$pair_first + ($f + 0.5) * $pair_pitch}]
    if {$type eq "B"} {
        device sg13_hv_nmos $pair_w $pair_l 1 0 1 $centre $y 1
    } else {
        device sg13_hv_nmos $pair_w $pair_l 1 1 0 $centre $y 1
    }
    lappend finger_y($type) $y
}
set pair_last [expr {$pair_first + $fingers * $pair_pitch}]
set pair_top [expr {$pair_last + 0.15}]

# pair strips: odd ones and both outer ones on tail, even ones the drain of their unit
set strip_end [expr {$pair_w / 2.0 - 0.07}]
set pad_in [expr {$pair_w / 2.0 + 0.14}]
set pad_out [expr {$pair_w / 2.0 + 0.4}]
for {set k 0} {$k <= $fingers} {incr k} {
    set y [expr {$pair_first + $k * $pair_pitch}]
    if {$k == 0 || $k == $fingers || $k % 2 == 1} {
        via via1 m1 m2 $tail_x $y
    } elseif {[string index $pair_order [expr {$k / 2 - 1}]] eq "A"} {
        via via1 m1 m2 $d1_x $y
    } else {
        via via1 m1 m2 $d2_x $y
    }
}

# gate lines: inp on the right, inn on the left
foreach type {A B} side {1 -1} {
    set x0 [expr {$centre + $side * $pad_in}]
    set x1 [expr {$centre + $side * $pad_out}]
    rect m1 $x0 [expr {[lindex $finger_y($type) 0] - 0.23}] $x1 [expr {[lindex $finger_y($type) end] + 0.23}]
}

# each dummy gate to its outer strip
foreach y $finger_y(D) side {-1 1} {
    set outer [expr {$y + $side * $pair_pitch / 2.0}]
    rect m1 [expr {$centre + $strip_end - 0.15}] $outer \
        [expr {$centre + $pad_in + 0.16}] [expr {$y + $side * 0.14}]
}

# tap between the pair and the cascodes
set tap2_y [expr {$pair_top + $tap_gap + 0.2}]
tap p $tap2_y 0.6 [expr {$pitch - 0.6}] 1

# NMOS cascodes, M4 below M3, with their sources facing
set casn_pitch [expr {$casn_l + 0.38}]
set casn_height [expr {$casn_nf * $casn_pitch + 0.3}]
set m4_bottom [expr {$tap2_y + 0.2 + $tap_gap}]
set m3_bottom [expr {$m4_bottom + $casn_height + $tap_gap}]
foreach name {M4 M3} bottom [list $m4_bottom $m3_bottom] {
    set middle [expr {$bottom + $casn_height / 2.0}]
    device sg13_hv_nmos $casn_w $casn_l $casn_nf 1 0 $centre $middle 1
    for {set k 0} {$k <= $casn_nf} {incr k} {
        set casn_strip($name,$k) [expr {$bottom + 0.15 + $k * $casn_pitch}]
    }
}
set casn_top [expr {$m3_bottom + $casn_height}]
for {set k 0} {$k <= $casn_nf} {incr k} {
    if {$k % 2 == 0} {
        via via1 m1 m2 $out_x $casn_strip(M4,$k)
        via via1 m1 m2 $d1_x $casn_strip(M3,$k)
    } else {
        via via1 m1 m2 $d2_x $casn_strip(M4,$k)
        via via1 m1 m2 $x_x $casn_strip(M3,$k)
    }
}
set gate_via [expr {$pad_in + 0.15}]
set vcn_x [expr {$centre + $gate_via}]
set vcn_y [expr {($m4_bottom + $casn_height + $m3_bottom) / 2.0}]
rect m1 [expr {$vcn_x - 0.15}] $casn_strip(M4,0) [expr {$vcn_x + 0.15}] $casn_strip(M3,$casn_nf)

# PMOS cascodes and mirror in their NWell, the mirror's gates joined below it
set well_bottom [expr {$casn_top + $well_gap}]
set casp_bottom [expr {$well_bottom + 0.95}]
set vcp_gate [expr {$casp_bottom - 0.22}]
set casp_top [expr {$casp_bottom + $casp_w}]
set casp_y [expr {($casp_bottom + $casp_top) / 2.0}]
set casp_half [expr {($casp_l + 0.38) / 2.0}]
device sg13_hv_pmos $casp_w $casp_l 1 0 1 [expr {$out_x - $casp_half}] $casp_y 0 100
device sg13_hv_pmos $casp_w $casp_l 1 0 1 [expr {$x_x + $casp_half}] $casp_y 0 100
set p2_x [expr {$out_x - 2 * $casp_half}]
set p1_x [expr {$x_x + 2 * $casp_half}]
rect m1 [expr {$d2_x - 0.25}] [expr {$vcp_gate - 0.32}] [expr {$p1_x + 0.15}] [expr {$vcp_gate + 0.08}]

set x_gate [expr {$casp_top + 0.62}]
set load_bottom [expr {$x_gate + 0.22}]
set load_top [expr {$load_bottom + $load_w}]
device sg13_hv_pmos $load_w $load_l 2 0 1 $pmos_centre [expr {($load_bottom + $load_top) / 2.0}] 0 100
rect m1 [expr {$p2_x - 0.15}] [expr {$x_gate - 0.32}] [expr {$p1_x + 0.15}] [expr {$x_gate + 0.08}]

set ntap_y [expr {$load_top + $tap_gap + 0.2}]
tap n $ntap_y $p2_x $p1_x 0
set well_top [expr {$ntap_y + 0.85}]
rect nwell [expr {$p2_x - 0.78}] $well_bottom [expr {$p1_x + 0.78}] $well_top
vline m1 $pmos_centre [expr {$load_top - 0.5}] $ntap_y

# p1 and p2 from the cascodes to the mirror, x to the mirror's gates
foreach x [list $p2_x $p1_x] {
    vline m2 $x [expr {$casp_top - 0.5}] [expr {$load_bottom + 0.5}] 0.2
}
vline m2 $x_x [expr {$casp_top - 0.5}] $x_gate 0.2
via via1 m1 m2 $x_x [expr {$x_gate - 0.12}]


######## decoupling units over the devices, on x below 5.0 um

set decap_plate_h [expr {$decap_l + 1.2}]
set vcn_rail_y $vcn_y
set vcp_rail_y [expr {($casn_top + $well_bottom) / 2.0}]
set vcn_decap_y [expr {$vcn_rail_y - 0.52 - $decap_plate_h / 2.0}]
set vcp_decap_y [expr {$vcp_rail_y + 0.52 + $decap_plate_h / 2.0}]
set decap [magic::gencell_makecell sg13g2::cap_cmim w $decap_w l $decap_l]
place $decap $decap_x $vcn_decap_y
place $decap $decap_x $vcp_decap_y

# top plates down to their rails beside the units
set top_via [kit_via metal3 metal6 1 1]
foreach y [list $vcn_rail_y $vcp_rail_y] decap_y [list $vcn_decap_y $vcp_decap_y] {
    place $top_via $decap_x $y
    rect m6 [expr {$decap_x - 0.82}] $y [expr {$decap_x + 0.82}] $decap_y
}

# bottom plates: vcn's unit to the tap below the cascodes, vcp's to the mirror's vdd strip
set plate_x [expr {$decap_x + $decap_w / 2.0 + 0.3}]
stack $plate_x $tap2_y 5
stack $plate_x [expr {$vcp_decap_y + $decap_plate_h / 2.0 - 0.35}] 5 2


######## lines along the strip

set height [expr {$well_top + 1.15}]

# vss edges
rect m2 0 0 $edge $height
rect m2 [expr {$pitch - $edge}] 0 $pitch $height

# tail, d1, d2, out and x
vline m2 $tail_x [expr {$tail_first + $tail_pitch}] $pair_last
vline m2 $d1_x [expr {$pair_first + 2 * $pair_pitch}] $casn_strip(M3,[expr {$casn_nf - 1}])
vline m2 $d2_x [expr {$pair_first + 2 * $pair_pitch}] $casn_strip(M4,$casn_nf)
vline m2 $x_x $casn_strip(M3,1) [expr {$casp_bottom + 0.5}]
vline m2 $out_x $casn_strip(M4,0) [expr {$height - 0.45}]

# tail strips: drains to the tail line, sources out to the vss edge
for {set k 0} {$k <= $tail_nf} {incr k} {
    set y [expr {$tail_first + $k * $tail_pitch}]
    if {$k % 2 == 1} {
        via via1 m1 m2 $tail_x $y
    } else {
        hline m1 $y 0.1 [expr {$centre - $tail_w / 2.0 + 0.1}]
        via via1 m1 m2 0.25 $y
    }
}

# Crossings at the top edge. inn drops to its own line beside the vss edge, and the vss
# shield drops below it to run between inn and everything else down to the tap over the pair.
set inn_jog [expr {$height - 0.45}]
set shield_jog [expr {$height - 1.05}]
vline m2 2.0 $inn_jog $height 0.5
hline m2 $inn_jog $inn_x 2.25
vline m2 $inn_x [lindex $finger_y(B) end] $inn_jog
hline m2 [lindex $finger_y(B) end] $inn_x [expr {$centre - $gate_via}]
via via1 m1 m2 [expr {$centre - $gate_via}] [lindex $finger_y(B) end]
vline m2 3.0 $shield_jog $height 0.5
hline m2 $shield_jog $shield_x 3.25
vline m2 $shield_x $tap2_y $shield_jog
via via1 m1 m2 $shield_x $tap2_y
rect m2 3.75 [expr {$height - 0.6}] 4.25 $height
rect m2 [expr {$out_x - 0.15}] [expr {$height - 0.6}] 4.25 [expr {$height - 0.3}]
rect m2 5.0 [expr {$ntap_y - 0.15}] 5.5 $height
via via1 m1 m2 5.25 $ntap_y


######## rails

proc bias_rail {name y x} {
    global pitch rail
    rect m3 0 [expr {$y - $rail / 2}] $pitch [expr {$y + $rail / 2}]
    via via1 m1 m2 $x $y
    via via2 m2 m3 $x $y 0.2
    port_label $name m3 0 [expr {$y - $rail / 2}] 0.3 [expr {$y + $rail / 2}]
}

bias_rail vbt $tail_y [expr {$centre + $tail_w / 2.0 + 0.29}]
bias_rail inp [expr {($pair_first + $pair_last) / 2.0}] [expr {$centre + $gate_via}]
bias_rail vcn $vcn_rail_y $vcn_x
rect m3 0 [expr {$vcp_rail_y - $rail / 2}] $pitch [expr {$vcp_rail_y + $rail / 2}]
port_label vcp m3 0 [expr {$vcp_rail_y - $rail / 2}] 0.3 [expr {$vcp_rail_y + $rail / 2}]
vline m2 [expr {$d2_x - 0.1}] $vcp_rail_y [expr {$vcp_gate - 0.12}]
via via2 m2 m3 [expr {$d2_x - 0.1}] $vcp_rail_y
via via1 m1 m2 [expr {$d2_x - 0.1}] [expr {$vcp_gate - 0.12}]

# vss and vdd, each on TopMetal2 with a stack down to its tap
set supply_via [kit_via metal1 metal7 1 1]
set vss_y 2.3
place $supply_via 2.0 $vss_y
vline m1 2.0 $tap0_y $vss_y
rect m7 0 [expr {$vss_y - $supply_rail / 2}] $pitch [expr {$vss_y + $supply_rail / 2}]
port_label vss m7 0 [expr {$vss_y - $supply_rail / 2}] 0.3 [expr {$vss_y + $supply_rail / 2}]

set vdd_y [expr {$vcp_decap_y + $decap_plate_h / 2.0 - 0.8 + 1.7 + 0.95}]
place $supply_via 2.8 $vdd_y
vline m1 2.8 $ntap_y $vdd_y
set vdd_rail_top [expr {min($height, $vdd_y + $supply_rail / 2)}]
rect m7 0 [expr {$vdd_rail_top - $supply_rail}] $pitch $vdd_rail_top
port_label vdd m7 0 [expr {$vdd_rail_top - $supply_rail}] 0.3 $vdd_rail_top

# ports at the top edge
port_label inn m2 1.75 [expr {$height - 0.3}] 2.25 $height
port_label out m2 3.75 [expr {$height - 0.3}] 4.25 $height


######## outline, size and views

units internal
property FIXED_BBOX "0 0 [magic::u2i $pitch] [magic::u2i $height]"
units microns
puts [format "ota: width %.2f um, height %.2f um, area %.1f um2" $pitch $height [expr {$pitch * $height}]]

gds write build/layout/ota.gds

# The .mag is flat, so that the strip can place it without the generated device cells.
cellname rename ota ota_drawn
flatten ota
load ota
units internal
property FIXED_BBOX "0 0 [magic::u2i $pitch] [magic::u2i $height]"
units microns
save build/layout/ota.mag
quit -noprompt
