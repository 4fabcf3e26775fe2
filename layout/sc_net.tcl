# sc_net, one pitch of the column strip: the capacitor stack above the switch row

units microns
drc off
file mkdir build/layout

# strip; vias on the edge lines stay 0.25 um in, so that they keep their space to the
# neighbour's across the boundary
set pitch 8.0
set edge 0.4
set edge_via_x0 0.25
set edge_via_x1 [expr {$pitch - 0.25}]

# unit and trim MIM (um); the trim is the one parameter that sets the gain ratio
set unit_w 3.6
set unit_l 9.2
set trim_l 10.8
set enclosure 0.6
set unit_gap 0.6

# Each strip has one vss shield of TopMetal1 at its right edge, so the top plates of
# two abutted strips always face a shield. The plates are cut to one minimum TopMetal1
# width and the stack sits left of the pitch's centre, which leaves the TopMetal1 space
# to the shield and MIM.e. The leftmost strip of an array takes its shield from the end cap.
set unit_x 3.8
set plate_w 1.64
set edge_shield_x0 [expr {$pitch - 1.64}]

# stack halves from the bottom up: s Cs, f CF; d dummy, c Cser, t trim. Both halves put CF
# at the same places, so Cs, CF and Cser share the middle of the stack.
set lower_half {s s s f s s s s s s f s s s}
set upper_half {s s s f s s s s s s f s s s}
array set bottom_net {s col f ota c cser_b t cser_b d vss}
array set top_net {s inn f inn c out t out d vss}

# Plate buses on metal3, at their places in the zone under the stack (bus_x) and along
# the stack (lane). col runs under its own Cs plates. ota, cser_b and out run together
# right of the plates, because they swing together in the HCG read, so their coupling
# to each other costs little. inn alone keeps a metal4 vss cover and the edge line.
set bus_x [dict create inn 1.2 col 2.6 ota 4.0 cser_b 5.4 out 6.5]
set lane [dict create inn 1.2 col 3.8 ota 6.6 cser_b 7.06 out 7.52]
set inn_cover_x1 2.0
set col_cover_half 0.3

# switch columns, and the metal4 tracks of inn, ota and out through the switch rows
set column {1.3 3.1 4.9 6.7}
set inn_x 2.2
set ota_x 4.0
set shield_x 3.3
set out_x0 5.75
set out_x1 6.75

# devices: kind, w, l
array set dev {
    MNR  {n 0.5 0.6}
    MPR  {p 2.0 0.5}
    MNO  {n 1.0 0.6}
    MPO  {p 4.0 0.5}
    MNL  {n 1.0 0.6}
    MPL  {p 2.0 0.5}
    MNP1 {n 0.5 0.6}
    MNP2 {n 0.5 0.6}
    MPI1 {p 1.0 0.5}
    MNI1 {n 0.5 0.6}
    MPI2 {p 1.0 0.5}
    MNI2 {n 0.5 0.6}
    MPI3 {p 1.0 0.5}
    MNI3 {n 0.5 0.6}
}

proc r {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc hole {layer x y half} {
    box values [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
    erase $layer
}

proc place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# via cells from the kit generator, named by their two metals
foreach {name bottom top} {
    12 metal1 metal2  23 metal2 metal3  34 metal3 metal4  45 metal4 metal5
    56 metal5 metal6  67 metal6 metal7
} {
    set via($name) [magic::gencell_makecell sg13g2::via metalbot $bottom metaltop $top \
        nxcuts 1 nycuts 1]
}

# stacked vias, with pads on the metals between for their minimum area
proc vias {from to x y} {
    global via
    for {set k $from} {$k < $to} {incr k} {
        place $via($k[expr {$k + 1}]) $x $y
        if {$k > $from && $k < 5} {
            r m$k [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
}

# contacts over the middle of the MIM only, as wide as the plate; the generator keeps
# them 0.2 um inside the MIM, and ccov is their share of what is left
set coverage [expr {100.0 * $plate_w / ($unit_w - 0.4)}]
set unit [magic::gencell_makecell sg13g2::cap_cmim w $unit_w l $unit_l ccov $coverage]
set trim [magic::gencell_makecell sg13g2::cap_cmim w $unit_w l $trim_l ccov $coverage]
foreach name [array names dev] {
    lassign $dev($name) kind w l
    foreach side {top bottom} {
        set topc [expr {$side eq "top"}]
        set cell($name,$side) [magic::gencell_makecell sg13g2::sg13_hv_${kind}mos \
            w $w l $l nf 1 viagate 0 topc $topc botc [expr {1 - $topc}] doports 0]
    }
}

load sc_net


######## switch rows

# Devices are placed by the diffusion edge on their gate side, so that every gate
# contact of a row sits at the same height. The generator offsets the diffusion by
# 0.095 um from the cell's centre towards the side without the contact.
proc mos {name x side edge} {
    global dev cell xd ygate ytop ybot offset
    lassign $dev($name) kind w l
    set s [expr {$side eq "top" ? 1 : -1}]
    set centre [expr {$edge - $s * $w / 2.0}]
    place $cell($name,$side) $x [expr {$centre + $s * 0.095}]
    set xd($name) $x
    set offset($name) [expr {$l / 2.0 + 0.19}]
    set ygate($name) [expr {$edge + $s * 0.22}]
    set ytop($name) [expr {$centre + $w / 2.0}]
    set ybot($name) [expr {$centre - $w / 2.0}]
}

# contact x: side -1 left, +1 right
proc cx {name side} {
    global xd offset
    expr {$xd($name) + $side * $offset($name)}
}

# N and P contacts of one column joined across the gate gap
proc link {nname pname side} {
    global ytop ybot
    set x0 [expr {min([cx $nname $side], [cx $pname $side]) - 0.1}]
    set x1 [expr {max([cx $nname $side], [cx $pname $side]) + 0.1}]
    set y0 [expr {min($ytop($nname), $ytop($pname)) - 0.2}]
    set y1 [expr {max($ybot($nname), $ybot($pname)) + 0.2}]
    r m2 $x0 $y0 $x1 $y1
}

# gate up or down to a metal3 line at y
proc gate_to {name y} {
    global xd ygate
    set x $xd($name)
    set s [expr {$y > $ygate($name) ? 1 : -1}]
    r m1 [expr {$x - 0.15}] [expr {$ygate($name) - $s * 0.08}] [expr {$x + 0.15}] [expr {$ygate($name) + $s * 0.35}]
    place $::via(12) $x $ygate($name)
    r m2 [expr {$x - 0.1}] $ygate($name) [expr {$x + 0.1}] $y
    place $::via(23) $x $y
}

# inverter: both gates on one metal1 line, tapped at the input line
proc inverter_gate {nname pname y} {
    global xd ygate
    set x $xd($nname)
    r m1 [expr {$x - 0.15}] $ygate($nname) [expr {$x + 0.15}] $ygate($pname)
    place $::via(12) $x $y
    place $::via(23) $x $y
    r m2 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
}

# source to a tap row at y on metal1
proc to_tap {name side y} {
    global ytop ybot
    set x [cx $name $side]
    set y0 [expr {$y > $ytop($name) ? $ytop($name) - 0.2 : $ybot($name) + 0.2}]
    r m1 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y
}

proc rail {y} {
    r m3 0 [expr {$y - 0.15}] $::pitch [expr {$y + 0.15}]
}

proc line {y x0 x1} {
    r m3 [expr {$x0 - 0.15}] [expr {$y - 0.15}] [expr {$x1 + 0.15}] [expr {$y + 0.15}]
}

proc tap {kind y x0 x1} {
    if {$kind eq "p"} {
        set contact hvpsc
        set diffusion hvpsd
    } else {
        set contact hvnsc
        set diffusion hvnsd
    }
    r $contact $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    r $diffusion [expr {$x0 - 0.07}] [expr {$y - 0.22}] [expr {$x1 + 0.07}] [expr {$y + 0.22}]
    r m1 [expr {$x0 - 0.1}] [expr {$y - 0.25}] [expr {$x1 + 0.1}] [expr {$y + 0.25}]
}

lassign $column c1 c2 c3 c4

# vss and vdd rails on TopMetal2, at the bottom of the cell; the OTA's vdd rail ends
# 0.42 um under our edge, so ours start 1.6 um up to keep the TopMetal2 space
set y_vss 2.6
set y_vdd 6.6
r m7 0 [expr {$y_vss - 1.0}] $pitch [expr {$y_vss + 1.0}]
r m7 0 [expr {$y_vdd - 1.0}] $pitch [expr {$y_vdd + 1.0}]

# pair 1: N1 gates up, P1 gates down, with ph_out, ph_rst and the complements between
set y_ptap1 7.8
set y_n1 [expr {$y_ptap1 + 1.95}]
set y_p1 [expr {$y_n1 + 3.4}]
foreach {name x} [list MNI1 $c1 MNR $c2 MNO $c3 MNI2 $c4] {
    mos $name $x top $y_n1
}
foreach {name x} [list MPI1 $c1 MPR $c2 MPO $c3 MPI2 $c4] {
    mos $name $x bottom $y_p1
}
set y_ph_out [expr {$y_n1 + 1.2}]
set y_ph_rst [expr {$y_n1 + 1.8}]
set y_comp1 [expr {$y_n1 + 2.4}]
set y_ntap [expr {$y_p1 + 4.0 + 1.15}]

# pair 2: P2 gates up, N2 gates down, with the rst tap, ph_ls_b and ph_ls between
set y_p2 [expr {$y_ntap + 1.15 + 2.0}]
set y_n2 [expr {$y_p2 + 3.4}]
foreach {name x} [list MPI3 $c1 MPL $c2] {
    mos $name $x top $y_p2
}
foreach {name x} [list MNI3 $c1 MNL $c2 MNP1 $c3 MNP2 $c4] {
    mos $name $x bottom $y_n2
}
set y_rst2 [expr {$y_p2 + 1.0}]
set y_comp2 [expr {$y_p2 + 1.6}]
set y_ph_ls [expr {$y_p2 + 2.2}]
set y_ptap2 [expr {$y_n2 + 1.0 + 0.95}]

# taps and well
tap p $y_ptap1 0.5 7.5
tap p $y_ptap2 0.5 7.5
tap n $y_ntap 0.9 7.1
r nwell 0 [expr {$y_p1 - 0.75}] $pitch [expr {$y_p2 + 0.75}]
foreach y [list $y_ptap1 $y_ptap2] {
    r m1 0 [expr {$y - 0.25}] $pitch [expr {$y + 0.25}]
    place $via(12) $edge_via_x0 $y
    place $via(12) $edge_via_x1 $y
}

# transmission gates and inverters, N and P drains joined across the gaps
foreach {nname pname} {MNR MPR MNO MPO MNL MPL} {
    link $nname $pname -1
    link $nname $pname 1
}
foreach {nname pname out_side} {MNI1 MPI1 1 MNI2 MPI2 -1 MNI3 MPI3 1} {
    link $nname $pname $out_side
}

# phase lines: ph_out, ph_rst and ph_ls cross the pitch, the rest are local
rail $y_ph_out
rail $y_ph_rst
rail $y_ph_ls
inverter_gate MNI1 MPI1 $y_ph_rst
inverter_gate MNI2 MPI2 $y_ph_out
inverter_gate MNI3 MPI3 $y_ph_ls
gate_to MNR $y_ph_rst
gate_to MNO $y_ph_out
gate_to MPR $y_comp1
gate_to MPO $y_comp1
gate_to MNL $y_ph_ls
gate_to MPL $y_comp2
gate_to MNP1 $y_comp2
gate_to MNP2 $y_rst2

# complements from the inverter drains
set x [expr {([cx MNI1 1] + [cx MPI1 1]) / 2.0}]
place $via(23) $x $y_comp1
line $y_comp1 $x $c2
set x [expr {([cx MNI2 -1] + [cx MPI2 -1]) / 2.0}]
place $via(23) $x $y_comp1
line $y_comp1 $c3 $x
set x [expr {([cx MNI3 1] + [cx MPI3 1]) / 2.0}]
place $via(23) $x $y_comp2
line $y_comp2 $x $c3

# ph_rst up to the plate reset, on metal3 between the complement segments
set x_rst 4.0
line $y_rst2 $x_rst $c4
r m3 [expr {$x_rst - 0.15}] $y_ph_rst [expr {$x_rst + 0.15}] $y_rst2

# sources to the taps
to_tap MNI1 -1 $y_ptap1
to_tap MNI2 1 $y_ptap1
to_tap MPI1 -1 $y_ntap
to_tap MPI2 1 $y_ntap
to_tap MPI3 -1 $y_ntap
to_tap MNI3 -1 $y_ptap2
to_tap MNP2 1 $y_ptap2

# plate reset: MNP1 and MNP2 in series above their diffusion
set y_mid [expr {$y_n2 + 0.75}]
foreach {name side} {MNP1 1 MNP2 -1} {
    set x [cx $name $side]
    r m2 [expr {$x - 0.1}] [expr {$ytop($name) - 0.2}] [expr {$x + 0.1}] [expr {$y_mid + 0.15}]
}
r m2 [expr {[cx MNP1 1] - 0.1}] [expr {$y_mid - 0.15}] [expr {[cx MNP2 -1] + 0.1}] [expr {$y_mid + 0.15}]

# metal2 over the short nmos contacts, for its minimum area
foreach name [array names dev] {
    if {[lindex $dev($name) 0] eq "n" && [lindex $dev($name) 1] < 0.9} {
        foreach side {-1 1} {
            set x [cx $name $side]
            set yc [expr {($ytop($name) + $ybot($name)) / 2.0}]
            r m2 [expr {$x - 0.1}] [expr {$yc - 0.4}] [expr {$x + 0.1}] [expr {$yc + 0.4}]
        }
    }
}


######## bottom edge: inn, the vss shield, ota, vdd and out

# inn: MNR's left contact, down to the edge at x 2.0
set x [cx MNR -1]
set y_jog [expr {$y_n1 - 1.1}]
r m2 [expr {$x - 0.1}] $y_jog [expr {$x + 0.1}] [expr {$ybot(MNR) + 0.2}]
r m2 1.9 [expr {$y_jog - 0.15}] [expr {$x + 0.1}] [expr {$y_jog + 0.15}]
r m2 1.9 [expr {$y_ptap1 - 0.6}] 2.1 $y_jog
r m2 1.75 0 2.25 [expr {$y_ptap1 - 0.6}]

# ota: bar under MNR and MNO, down to the edge at x 4.0
set y_bar [expr {$y_n1 - 1.2}]
foreach {name side} {MNR 1 MNO -1} {
    set x [cx $name $side]
    r m2 [expr {$x - 0.1}] [expr {$y_bar - 0.15}] [expr {$x + 0.1}] [expr {$ybot($name) + 0.2}]
}
r m2 [expr {[cx MNR 1] - 0.1}] [expr {$y_bar - 0.15}] [expr {[cx MNO -1] + 0.1}] [expr {$y_bar + 0.15}]
r m2 3.9 [expr {$y_ptap1 - 0.6}] 4.1 $y_bar
r m2 3.75 0 4.25 [expr {$y_ptap1 - 0.6}]

# vss shield between them, from the vss rail
r m2 2.75 0 3.25 [expr {$y_ptap1 - 0.6}]
vias 2 7 3.0 $y_vss
r m4 2.8 [expr {$y_vss - 0.3}] 3.5 [expr {$y_vss + 0.3}]

# vdd: rail down to the edge, and a TopMetal1 strap up to the ntap row
set x_vdd 5.25
r m2 5.0 0 5.5 $y_vdd
vias 2 7 $x_vdd $y_vdd
vias 1 6 $x_vdd $y_ntap
r m6 [expr {$x_vdd - 0.82}] [expr {$y_vdd - 0.82}] [expr {$x_vdd + 0.82}] [expr {$y_ntap + 0.82}]

# metal4 tracks: inn and ota with a vss line between, out to the edge
set y_n1_mid [expr {$y_n1 - 0.25}]
vias 2 4 [cx MNR -1] $y_n1_mid
r m4 [expr {$inn_x - 0.2}] [expr {$y_n1_mid - 0.25}] [expr {[cx MNR -1] + 0.1}] [expr {$y_n1_mid + 0.25}]
vias 2 4 $ota_x $y_bar
vias 2 4 [cx MNO 1] $y_n1_mid
r m4 [cx MNO 1] [expr {$y_n1_mid - 0.25}] $out_x0 [expr {$y_n1_mid + 0.25}]
r m4 $out_x0 0 $out_x1 [expr {$y_n1_mid + 0.25}]


######## zone between the switch rows and the stack

set stack_y [expr {$y_ptap2 + 2.4}]
set y_turn [expr {$stack_y - 0.6}]
set y_cser [expr {$y_ptap2 + 0.8}]

# inn: metal3 bus up onto metal4, over to its track
vias 3 4 [dict get $bus_x inn] $y_turn
r m4 [expr {[dict get $bus_x inn] - 0.15}] [expr {$y_turn - 0.25}] [expr {$inn_x + 0.2}] [expr {$y_turn + 0.25}]
r m4 [expr {$inn_x - 0.2}] [expr {$y_n1_mid - 0.25}] [expr {$inn_x + 0.2}] [expr {$y_turn + 0.25}]

# ota straight down on metal4
vias 3 4 $ota_x $y_turn
r m4 [expr {$ota_x - 0.2}] $y_bar [expr {$ota_x + 0.2}] [expr {$y_turn + 0.15}]

# out onto its metal4 track
vias 3 4 [dict get $bus_x out] $y_turn
r m4 $out_x0 [expr {$y_n1_mid - 0.25}] $out_x1 [expr {$y_turn + 0.25}]
r m4 $out_x1 [expr {$y_turn - 0.25}] [expr {[dict get $bus_x out] + 0.15}] [expr {$y_turn + 0.25}]

# col down onto MNL's left contact
set x [cx MNL -1]
r m3 [expr {[dict get $bus_x col] - 0.15}] $y_turn [expr {[dict get $bus_x col] + 0.15}] $stack_y
place $via(23) $x $y_turn
r m2 [expr {$x - 0.1}] [expr {$ytop(MNL) - 0.2}] [expr {$x + 0.1}] $y_turn

# cser_b over to MNL's right contact and MNP1's left one
set x_cser [dict get $bus_x cser_b]
r m3 [expr {$x_cser - 0.15}] $y_cser [expr {$x_cser + 0.15}] $stack_y
line $y_cser [cx MNL 1] $x_cser
foreach {name side} {MNL 1 MNP1 -1} {
    set x [cx $name $side]
    place $via(23) $x $y_cser
    r m2 [expr {$x - 0.1}] [expr {$ytop($name) - 0.2}] [expr {$x + 0.1}] $y_cser
}
foreach name {inn ota out} {
    set x [dict get $bus_x $name]
    r m3 [expr {$x - 0.15}] $y_turn [expr {$x + 0.15}] $stack_y
}

# vss lines of metal4 at both edges and between inn and ota
r m4 0 0 0.6 $stack_y
r m4 7.4 0 $pitch $stack_y
vias 2 4 $edge_via_x1 [expr {$stack_y - 1.0}]
r m4 [expr {$shield_x - 0.2}] $y_vss [expr {$shield_x + 0.2}] $stack_y


######## capacitor stack

set m5_w [expr {$unit_w + 2 * $enclosure}]
set m5_x0 [expr {$unit_x - $m5_w / 2.0}]
set m5_x1 [expr {$m5_x0 + $m5_w}]
set plate_x0 [expr {$unit_x - $plate_w / 2.0}]
set plate_x1 [expr {$unit_x + $plate_w / 2.0}]

# slot list from the bottom up: kind and the bottom of its metal5
set slots {}
set y [expr {$stack_y + 2.0}]
proc slot {kind length} {
    global slots y unit_gap enclosure
    lappend slots [list $kind $y $length]
    set y [expr {$y + $length + 2 * $enclosure + $unit_gap}]
}
proc gap {length} {
    global y unit_gap
    set y [expr {$y - $unit_gap + $length}]
}

# bottom end row and dummy, bottom half, gap with both vias, Cser and trim, gap, top half, dummy
set end_bottom $y
slot d $unit_l
foreach kind $lower_half {slot $kind $unit_l}
set gap_b $y
gap 7.96
set cser_bottom $y
for {set k 0} {$k < 15} {incr k} {slot c $unit_l}
slot t $trim_l
set gap_a $y
gap 5.64
foreach kind $upper_half {slot $kind $unit_l}
slot d $unit_l
set end_top [expr {$y - $unit_gap}]
set height [expr {$end_top + 2.64}]

# units, bottom plates joined where the net continues, top plates strapped
set previous {}
foreach entry $slots {
    lassign $entry kind y0 length
    set y1 [expr {$y0 + $length + 2 * $enclosure}]
    set yc [expr {($y0 + $y1) / 2.0}]
    place [expr {$kind eq "t" ? $trim : $unit}] $unit_x $yc
    if {$previous ne ""} {
        lassign $previous last_kind last_y0 last_length
        set last_y1 [expr {$last_y0 + $last_length + 2 * $enclosure}]
        if {abs($y0 - $last_y1 - $unit_gap) < 0.01} {
            if {$bottom_net($kind) eq $bottom_net($last_kind)} {
                r m5 $m5_x0 $last_y1 $m5_x1 $y0
            }
            if {$top_net($kind) eq $top_net($last_kind)} {
                r m6 $plate_x0 [expr {$last_y1 - $enclosure - 0.4}] $plate_x1 [expr {$y0 + $enclosure + 0.4}]
            }
        }
    }
    set previous $entry
}

# end rows: each dummy's plates tied together and to vss
foreach {y_m5 y_via dir} [list $end_bottom [expr {$end_bottom - 1.0}] -1 $end_top [expr {$end_top + 1.0}] 1] {
    r m5 $m5_x0 $y_m5 $m5_x1 [expr {$y_m5 + $dir * 1.5}]
    r m6 $plate_x0 [expr {$y_m5 - $dir * 1.0}] $plate_x1 $y_via
    r m6 0 [expr {$y_via - 0.82}] $pitch [expr {$y_via + 0.82}]
    foreach x {2.5 5.5} {
        place $via(56) $x $y_via
    }
}

# the gaps: inn via of the lower block, vss shield, out via of the upper block; the
# shield's metal5 also ties down the col bus's metal4 cover
proc shield {y0 y1 y_tm1} {
    global pitch via lane
    r m5 0 $y0 $pitch $y1
    r m6 0 [expr {$y_tm1 - 0.82}] $pitch [expr {$y_tm1 + 0.82}]
    foreach x {2.0 4.0 6.0} {
        place $via(56) $x $y_tm1
    }
    place $via(45) [dict get $lane col] $y_tm1
}
# The top via sits on the plate's own column, and metal5 carries the net over to its bus.
proc tab {net x y_via y0 y1} {
    global plate_x0 plate_x1 unit_x via
    r m6 $plate_x0 $y0 $plate_x1 $y1
    r m5 [expr {min($x, $unit_x) - 0.35}] [expr {$y_via - 0.35}] [expr {max($x + 0.2, $unit_x + 0.35)}] [expr {$y_via + 0.35}]
    vias 3 5 $x $y_via
    place $via(56) $unit_x $y_via
}
set y_e [expr {$gap_b - $unit_gap}]
set y_n [expr {$y_e + 7.96}]
tab inn [dict get $lane inn] [expr {$y_e + 0.7}] [expr {$y_e - 1.0}] [expr {$y_e + 1.3}]
shield [expr {$y_e + 1.3}] [expr {$y_n - 1.3}] [expr {$y_e + 3.98}]
tab out [dict get $lane out] [expr {$y_n - 0.7}] [expr {$y_n - 1.3}] [expr {$y_n + 1.0}]
set inn_via_low [expr {$y_e + 0.7}]
set out_via [expr {$y_n - 0.7}]

set y_t [expr {$gap_a - $unit_gap}]
set y_u [expr {$y_t + 5.64}]
shield [expr {$y_t + 0.3}] [expr {$y_u - 1.3}] [expr {$y_t + 1.66}]
tab inn [dict get $lane inn] [expr {$y_u - 0.7}] [expr {$y_u - 1.3}] [expr {$y_u + 1.0}]
set inn_via_high [expr {$y_u - 0.7}]

# vss lines of metal3, metal4 and metal5 along the left edge. The right edge has none, so
# that the lanes of ota, cser_b and out fit; the neighbour's left lines shield them there.
r m5 0 $stack_y 0.6 $height
r m4 0 $stack_y 0.6 $height
r m3 0 $stack_y 0.4 $height
for {set y [expr {$stack_y + 3.0}]} {$y < $height - 3.0} {set y [expr {$y + 40.0}]} {
    foreach k {23 34 45} {
        place $via($k) $edge_via_x0 $y
    }
}

# TopMetal1 shield at the right edge, between the end rows; it is tied down through the
# TopMetal1 bars of the end rows and the gaps
r m6 $edge_shield_x0 [expr {$end_bottom - 1.82}] $pitch [expr {$end_top + 1.82}]

# metal4 bar at the foot of the stack, which joins the shield line between inn and ota,
# and with it the vss rail, to the edge lines
r m4 0.6 $stack_y 3.5 [expr {$stack_y + 0.5}]

# inn's metal4 cover, from the zone below to its upper via
r m4 0.6 $stack_y $inn_cover_x1 [expr {$inn_via_high + 1.0}]

# col's metal4 cover wherever other plates lie over its lane: the CF units and the
# middle of the stack. The pieces under CF join the left edge line, and the middle one
# is tied up to the gaps' metal5.
set x_col [dict get $lane col]
set col_x0 [expr {$x_col - $col_cover_half}]
set col_x1 [expr {$x_col + $col_cover_half}]
foreach entry $slots {
    lassign $entry kind y0 length
    if {$kind eq "f"} {
        set y1 [expr {$y0 + $length + 2 * $enclosure}]
        r m4 $col_x0 [expr {$y0 - 0.3}] $col_x1 [expr {$y1 + 0.3}]
        set ym [expr {($y0 + $y1) / 2.0}]
        r m4 0.6 [expr {$ym - 0.5}] $col_x1 [expr {$ym + 0.5}]
    }
}
r m4 $col_x0 [expr {$y_e - 0.3}] $col_x1 [expr {$y_u + 0.3}]

# Two vss lines of metal3 keep col's lane apart from inn's and from the lanes on the right,
# at about 1 um from each. They start above the jogs and are tied to the covers, the
# dummies and the gaps.
set wall_inn 2.5
set wall_right 5.2
set wall_y0 [expr {$end_bottom + 5.0}]
r m3 [expr {$wall_inn - 0.1}] $wall_y0 [expr {$wall_inn + 0.1}] [expr {$inn_via_high + 1.0}]
r m4 $inn_cover_x1 $wall_y0 [expr {$wall_inn + 0.25}] [expr {$inn_via_high + 1.0}]
r m3 [expr {$wall_right - 0.1}] $wall_y0 [expr {$wall_right + 0.1}] [expr {$end_top - 3.0}]
for {set y [expr {$wall_y0 + 1.0}]} {$y < $inn_via_high} {set y [expr {$y + 40.0}]} {
    place $via(34) $wall_inn $y
}
foreach y [list [expr {$end_bottom + 7.0}] [expr {$y_e + 3.98}] [expr {$y_t + 1.66}] [expr {$end_top - 5.0}]] {
    vias 3 5 $wall_right $y
}

# bus taps; a tap in a cover gets a hole around its pad
set taps {}
lappend taps [list inn $inn_via_low] [list inn $inn_via_high] [list out $out_via]
proc runs {net} {
    # middle unit of each run of units whose bottom plate is on net
    global slots bottom_net enclosure
    set result {}
    set run {}
    foreach entry [concat $slots [list {x 0 0}]] {
        lassign $entry kind y0 length
        if {[info exists bottom_net($kind)] && $bottom_net($kind) eq $net} {
            lappend run [expr {$y0 + $length / 2.0 + $enclosure}]
        } elseif {[llength $run] > 0} {
            lappend result [lindex $run [expr {[llength $run] / 2}]]
            set run {}
        }
    }
    return $result
}
foreach net {col ota cser_b} {
    foreach y [runs $net] {
        lappend taps [list $net $y]
    }
}
foreach entry $taps {
    lassign $entry net y
    set x [dict get $lane $net]
    if {$net eq "inn"} {
        hole m4 $x $y 0.45
    }
    r m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    if {$net in {ota cser_b}} {
        r m5 $m5_x1 [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    }
    if {$net in {col ota cser_b}} {
        vias 3 5 $x $y
    }
    lappend reach($net) $y
}

# Each bus leaves its place in the zone for its lane by a metal4 jog over the bottom
# dummy. The jogs go in this order, so that no lane starts where another bus still runs.
set y_jog [expr {$end_bottom + 1.0}]
foreach net {out ota cser_b col} {
    set x0 [dict get $bus_x $net]
    set x1 [dict get $lane $net]
    vias 3 4 $x0 $y_jog
    vias 3 4 $x1 $y_jog
    r m4 [expr {$x0 - 0.2}] [expr {$y_jog - 0.2}] [expr {$x1 + 0.2}] [expr {$y_jog + 0.2}]
    r m3 [expr {$x0 - 0.15}] $stack_y [expr {$x0 + 0.15}] [expr {$y_jog + 0.15}]
    set start($net) [expr {$y_jog - 0.15}]
    set y_jog [expr {$y_jog + 1.0}]
}
set start(inn) $stack_y

# buses, each from its jog up to its highest tap; col goes on to the top edge
foreach net {inn ota cser_b out} {
    set x [dict get $lane $net]
    r m3 [expr {$x - 0.1}] $start($net) [expr {$x + 0.1}] [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.15}]
}
set y_entry [expr {$height - 0.9}]
r m3 [expr {$x_col - 0.1}] $start(col) [expr {$x_col + 0.1}] $y_entry
place $via(23) $x_col $y_entry
r m2 [expr {$x_col - 0.1}] [expr {$y_entry - 0.25}] 4.25 [expr {$y_entry + 0.25}]
r m2 3.75 [expr {$y_entry - 0.25}] 4.25 $height

# metal2 vss lines along both side edges
r m2 0 0 $edge $height
r m2 [expr {$pitch - $edge}] 0 $pitch $height


######## ports, size and output

proc port_label {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}
port_label col m2 3.75 [expr {$height - 0.3}] 4.25 $height
port_label inn m2 1.75 0 2.25 0.3
port_label ota m2 3.75 0 4.25 0.3
port_label out m4 $out_x0 0 $out_x1 0.3
port_label ph_rst m3 0 [expr {$y_ph_rst - 0.15}] 0.3 [expr {$y_ph_rst + 0.15}]
port_label ph_out m3 0 [expr {$y_ph_out - 0.15}] 0.3 [expr {$y_ph_out + 0.15}]
port_label ph_ls m3 0 [expr {$y_ph_ls - 0.15}] 0.3 [expr {$y_ph_ls + 0.15}]
port_label vdd m7 0 [expr {$y_vdd - 1.0}] 0.3 [expr {$y_vdd + 1.0}]
port_label vss m7 0 [expr {$y_vss - 1.0}] 0.3 [expr {$y_vss + 1.0}]

select top cell
units internal
property FIXED_BBOX "0 0 [magic::u2i $pitch] [magic::u2i $height]"
units microns
puts [format "sc_net: width %.2f um, height %.2f um, area %.0f um2" $pitch $height [expr {$pitch * $height}]]

gds write build/layout/sc_net.gds
cd build/layout
writeall force
quit -noprompt
