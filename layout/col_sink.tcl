# col_sink: cascode sink as one cell of the column strip, with its vcs decoupling unit

units microns
drc off
file mkdir build/layout

# strip
set pitch 8.0
set edge 0.4
set rail 0.6
set supply_rail 3.0

# devices (um), w per finger
set cas_w 5.0
set cas_l 2.0
set cas_nf 8
# 6.64u in three fingers, rounded up to the 5 nm grid
set sink_w 2.215
set sink_l 2.0
set sink_nf 3
set decap_w 3.4
set decap_l 9.7

# columns in x
set cas_centre 4.15
set sink_centre 5.7
set col_x 4.0
set tail_x 5.2
set decap_x 4.0
set plate_x 2.0

set tap_gap 0.6
set gate_via 0.29


load col_sink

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

# bottom tap and the sink device, its sources out to the vss edge
set tap0_y 0.8
tap p $tap0_y 0.6 [expr {$pitch - 0.6}] 1
set sink_pitch [expr {$sink_l + 0.38}]
set sink_first [expr {$tap0_y + 0.2 + $tap_gap + 0.15}]
set sink_y [expr {$sink_first + $sink_nf / 2.0 * $sink_pitch}]
device sg13_hv_nmos $sink_w $sink_l $sink_nf 1 0 $sink_centre $sink_y 1
for {set k 0} {$k <= $sink_nf} {incr k} {
    set y [expr {$sink_first + $k * $sink_pitch}]
    if {$k % 2 == 1} {
        via via1 m1 m2 $tail_x $y
    } else {
        hline m1 $y 0.1 [expr {$sink_centre - $sink_w / 2.0 + 0.1}]
        via via1 m1 m2 0.25 $y
    }
}
set sink_top [expr {$sink_first + $sink_nf * $sink_pitch + 0.15}]

# vss metal1 over the sink's gates and between them and col. Magic couples a metal2
# edge to uncovered poly up to 8 um away, and col and tail pass within that.
set plate_x1 [expr {$sink_centre + $sink_w / 2.0 + $gate_via - 0.37}]
rect m1 [expr {$col_x - 0.1}] $sink_first [expr {$sink_centre - $sink_w / 2.0 - 0.17}] $sink_top
for {set k 0} {$k < $sink_nf} {incr k} {
    set y0 [expr {$sink_first + $k * $sink_pitch}]
    set y1 [expr {$y0 + $sink_pitch}]
    if {$k % 2 == 0} {
        set y1 [expr {$y1 - 0.37}]
    } else {
        set y0 [expr {$y0 + 0.37}]
    }
    rect m1 [expr {$col_x - 0.1}] $y0 $plate_x1 $y1
}

# tap, then the cascode with col on its inner strips
set tap1_y [expr {$sink_top + $tap_gap + 0.2}]
tap p $tap1_y 0.6 [expr {$pitch - 0.6}] 1
set cas_pitch [expr {$cas_l + 0.38}]
set cas_first [expr {$tap1_y + 0.2 + $tap_gap + 0.15}]
set cas_y [expr {$cas_first + $cas_nf / 2.0 * $cas_pitch}]
device sg13_hv_nmos $cas_w $cas_l $cas_nf 1 0 $cas_centre $cas_y 1
for {set k 0} {$k <= $cas_nf} {incr k} {
    set y [expr {$cas_first + $k * $cas_pitch}]
    via via1 m1 m2 [expr {$k % 2 ? $col_x : $tail_x}] $y
}
set cas_top [expr {$cas_first + $cas_nf * $cas_pitch + 0.15}]
set tap2_y [expr {$cas_top + $tap_gap + 0.2}]
tap p $tap2_y 0.6 [expr {$pitch - 0.6}] 1
set height [expr {$tap2_y + 0.8}]


######## decoupling unit over the cascode

set decap_plate_h [expr {$decap_l + 1.2}]
set vcs_y [expr {$cas_first + 0.6}]
set decap_y [expr {$vcs_y + 0.52 + $decap_plate_h / 2.0}]
place [magic::gencell_makecell sg13g2::cap_cmim w $decap_w l $decap_l] $decap_x $decap_y
place [kit_via metal3 metal6 1 1] $decap_x $vcs_y
rect m6 [expr {$decap_x - 0.82}] $vcs_y [expr {$decap_x + 0.82}] $decap_y

# bottom plate down to the tap over the cascode
set plate_y [expr {$decap_y + $decap_plate_h / 2.0 - 0.4}]
stack $plate_x $plate_y 5 2
vline m2 $plate_x $plate_y $tap2_y
via via1 m1 m2 $plate_x $tap2_y


######## lines along the strip

# vss edges, col straight through, tail from the cascode down to the sink
rect m2 0 0 $edge $height
rect m2 [expr {$pitch - $edge}] 0 $pitch $height
rect m2 [expr {$col_x - 0.25}] 0 [expr {$col_x + 0.25}] $height
vline m2 $tail_x [expr {$sink_first + $sink_pitch}] [expr {$cas_first + $cas_nf * $cas_pitch}]


######## rails

proc bias_rail {name y x} {
    global pitch rail
    rect m3 0 [expr {$y - $rail / 2}] $pitch [expr {$y + $rail / 2}]
    via via1 m1 m2 $x $y
    via via2 m2 m3 $x $y 0.2
    port_label $name m3 0 [expr {$y - $rail / 2}] 0.3 [expr {$y + $rail / 2}]
}

# vbs runs on metal4 over the sink's first gate, below tail and under the vss rail,
# with a vss patch of metal3 between it and col. The charge that 159 columns couple
# into vbs moves every sink of the array at once.
set vbs_y [expr {$sink_first + $sink_pitch / 2.0}]
set gate_x [expr {$sink_centre + $sink_w / 2.0 + $gate_via}]
rect m4 0 [expr {$vbs_y - $rail / 2}] $pitch [expr {$vbs_y + $rail / 2}]
via via1 m1 m2 $gate_x $vbs_y
via via2 m2 m3 $gate_x $vbs_y 0.2
via via3 m3 m4 $gate_x $vbs_y 0.2
port_label vbs m4 0 [expr {$vbs_y - $rail / 2}] 0.3 [expr {$vbs_y + $rail / 2}]

# the patch drops to the sink's first source line
set patch_via_x [expr {$col_x - 0.7}]
rect m3 0.15 [expr {$sink_first - 0.2}] [expr {$gate_x - 0.45}] [expr {$vbs_y + $rail / 2 + 0.3}]
via via1 m1 m2 $patch_via_x $sink_first
via via2 m2 m3 $patch_via_x $sink_first 0.2

# vss metal2 fills the sink between col, tail and the gate's via stack, over the poly
# that the gate plates leave open
set screen_x [expr {$gate_x - 0.7}]
set fill_x0 [expr {$col_x + 0.49}]
set fill_x1 [expr {$screen_x + 0.15}]
set tail_y0 [expr {$sink_first + $sink_pitch - 0.15}]
rect m2 $fill_x0 [expr {$sink_first - 0.2}] $fill_x1 [expr {$tail_y0 - 0.24}]
rect m2 $fill_x0 $sink_first [expr {$tail_x - 0.39}] $sink_top
rect m2 [expr {$tail_x + 0.39}] $sink_first $fill_x1 $sink_top
via via1 m1 m2 $screen_x $vbs_y
via via2 m2 m3 $screen_x $vbs_y 0.2

bias_rail vcs $vcs_y [expr {$cas_centre + $cas_w / 2.0 + $gate_via}]

# the stack sits low enough for its metal4 to clear vbs
set vss_x 1.2
set vss_y 2.3
set vss_stack_y 2.0
place [kit_via metal1 metal7 1 1] $vss_x $vss_stack_y
vline m1 $vss_x $tap0_y $vss_stack_y
rect m7 0 [expr {$vss_y - $supply_rail / 2}] $pitch [expr {$vss_y + $supply_rail / 2}]
port_label vss m7 0 [expr {$vss_y - $supply_rail / 2}] 0.3 [expr {$vss_y + $supply_rail / 2}]

port_label col m2 [expr {$col_x - 0.25}] [expr {$height - 0.3}] [expr {$col_x + 0.25}] $height


######## outline, size and views

units internal
property FIXED_BBOX "0 0 [magic::u2i $pitch] [magic::u2i $height]"
units microns
puts [format "col_sink: width %.2f um, height %.2f um, area %.1f um2" $pitch $height [expr {$pitch * $height}]]

gds write build/layout/col_sink.gds

# The .mag is flat, so that the strip can place it without the generated device cells.
cellname rename col_sink col_sink_drawn
flatten col_sink
load col_sink
units internal
property FIXED_BBOX "0 0 [magic::u2i $pitch] [magic::u2i $height]"
units microns
save build/layout/col_sink.mag
quit -noprompt
