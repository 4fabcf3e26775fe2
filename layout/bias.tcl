# growrange-column bias block, placed once at the array's end

units microns
drc off
file mkdir build/layout
load bias

# devices in row order: name, w per finger, l, fingers, drain, gate, source (um)
# Each mirror's master sits beside its copies in the same row and orientation.
set nmos_row {
    MREF  2.0 4.0  4 ref   ref   vss
    MNV   2.0 4.0  2 vpc   ref   vss
    MNM   1.9 4.0  8 vpm   ref   vss
    MBS   2.0 2.0  4 vbd   vbd   vss
    MBT   2.0 2.0 24 vbt   vbt   vss
    MNP   2.0 2.0 15 vcp   vbt   vss
    MTR   2.0 2.0 31 tr    vbt   vss
    MINR 10.0 0.5 50 dr    vclamp tr
    MCNF 10.42 2.0 12 vdd  vcn   dr
    MCNR 10.0 2.0 12 vcn   vcn   cnm
    MX    5.25 4.0 2 cnm   vcn   tr
    MCS2 20.0 2.0 20 vcs   vcs   csm
    MCS1  7.5 4.0  2 csm   vcs   vss
    MIN1  1.0 0.6  1 standby en  vss
    MIN2  1.0 0.6  1 active standby vss
    MCUT  2.0 0.6  1 ibias active ref
    MREFOFF 1.0 0.6 1 ref  standby vss
    MBTOFF 1.0 0.6 1 vbt   standby vss
    MCNOFF 1.0 0.6 1 vcn   standby vss
    MCSOFF 1.0 0.6 1 vcs   standby vss
    MBDOFF 1.0 0.6 1 vbd   standby vss
    MHOLD1 8.0 0.6 2 vbd   en    mid
    MHOLD2 8.0 0.6 2 mid   en    vbr
    MBYP  4.0 0.6  2 vbr   kick  vbs
    MCLAMP 1.0 0.6 1 kick  vss   vss
}
set pmos_row {
    MPV   1.0 20.0 1 vpc   vpc   vdd
    MPMC  2.0 2.0  2 vpm   vpc   pm
    MPM   2.0 2.0  2 pm    vpm   vdd
    MPS   2.0 2.0  5 mpsx  vpm   vdd
    MPSC  2.0 2.0  4 vbd   vpc   mpsx
    MPT   2.0 2.0 24 mptx  vpm   vdd
    MPTC  2.0 2.0 24 vbt   vpc   mptx
    MPN   2.0 2.0 15 mpnx  vpm   vdd
    MPNC  2.0 2.0 15 vcn   vpc   mpnx
    MPC   2.0 2.0 30 mpcx  vpm   vdd
    MPCC  2.0 2.0 30 vcs   vpc   mpcx
    MPA   5.5 4.0  2 pa    vcp   vdd
    MPB   9.0 4.0  4 vcp   vcp   pa
    MIP1  2.0 0.5  1 standby en  vdd
    MIP2  2.0 0.5  1 active standby vdd
    MPMOFF 1.0 0.5 1 vpm   active vdd
    MCPOFF 1.0 0.5 1 vcp   active vdd
    MGUARD 1.0 0.5 1 mid   active vdd
}
# kick falls by volts through the wake, so its bus sits beside active, which a gate drives,
# and far from vbr and ref
set nets {vss ibias vpc vpm vbd vbs vbt vcp tr dr vclamp vdd vcn cnm vcs csm pm mpsx mptx mpnx mpcx pa vbr mid ref standby active kick}

# filter: rhigh and a 6 x 6 array of 30 um MIMs; the wake bypass's timing: six bars of the
# same rhigh beside it and two 60 um MIMs over the PMOS row
set res_w 0.5
set res_l 106.0
set mim_w 30.0
set mim_n 6
set kick_bars 6
set bar_pitch 2.5
set kick_w 60.0

# spacings (um)
set device_gap 2.0
set row_gap 2.0
set bus_pitch 0.8
set bus_w 0.3
set ring_half 0.2
set tap_gap 0.6
set well_gap 1.7

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# pads of 0.3 by 0.5 um, over the 0.144 um2 minimum area of Metal2 and Metal3
proc via {cut lower upper x y} {
    foreach layer [list $lower $upper] {
        rect $layer [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# device placed by the middle of its channel, gates joined on one side
proc device {type w l nf topc botc x y} {
    set cell [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf \
        topc $topc botc $botc conn_gates [expr {$nf > 1}] viagate 0 doports 0]
    box values 0 0 0 0
    getcell $cell child 0 0 parent $x [expr {$y - 0.095 * ($botc - $topc)}]
}

proc strip {l nf k x} {
    expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}
}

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

proc row_length {row} {
    global device_gap
    set length 0.0
    foreach {name w l nf drain gate source} $row {
        set length [expr {$length + $nf * ($l + 0.38) + $device_gap + 0.9}]
    }
    return $length
}

# rows and buses: NMOS at the bottom, the buses over it, PMOS above them
set nmos_w 20.0
set pmos_w 9.0
set row_start 2.0
set row_end [expr {$row_start + max([row_length $nmos_row], [row_length $pmos_row])}]
set nmos_y [expr {$ring_half + $tap_gap + 0.6 + $nmos_w / 2.0}]
set nmos_ring_top [expr {$nmos_y + $nmos_w / 2.0 + $tap_gap + $ring_half}]
set bus_bottom [expr {$nmos_ring_top + 1.0}]
set k 0
foreach net $nets {
    set bus_y($net) [expr {$bus_bottom + $k * $bus_pitch}]
    incr k
}
set bus_top [expr {$bus_bottom + $k * $bus_pitch}]
# en runs under vss, so that every bus above keeps its place and en's pin sits beside ibias's
set bus_y(en) [expr {$bus_bottom - $bus_pitch}]
lappend nets en
set well_bottom [expr {$bus_top + 1.0}]
set pmos_y [expr {$well_bottom + $ring_half + $tap_gap + $pmos_w / 2.0 + 0.2}]
set well_top [expr {$pmos_y + $pmos_w / 2.0 + 0.6 + $tap_gap + $ring_half}]

# every strip and gate reaches its bus: NMOS on metal2 upwards, PMOS on metal4 downwards
proc drop {row type y} {
    global row_start device_gap bus_y pmos_w nmos_w
    set x $row_start
    foreach {name w l nf drain gate source} $row {
        set half [expr {$nf * ($l + 0.38) / 2.0}]
        set gate_x [expr {$x + 0.15}]
        set centre [expr {$x + 0.9 + $half}]
        set gate_end [expr {[strip $l $nf 0 $centre] + 0.4}]
        if {$type eq "n"} {
            device sg13_hv_nmos $w $l $nf 0 1 $centre $y
            set gate_y [expr {$y - $w / 2.0 - 0.22}]
            rect m1 [expr {$gate_x - 0.15}] [expr {$gate_y - 0.32}] $gate_end [expr {$gate_y + 0.08}]
            via via1 m1 m2 $gate_x [expr {$gate_y - 0.12}]
            rect m2 [expr {$gate_x - 0.15}] [expr {$gate_y - 0.12}] [expr {$gate_x + 0.15}] $bus_y($gate)
            via via2 m2 m3 $gate_x $bus_y($gate)
        } else {
            device sg13_hv_pmos $w $l $nf 1 0 $centre $y
            set gate_y [expr {$y + $w / 2.0 + 0.22}]
            rect m1 [expr {$gate_x - 0.15}] [expr {$gate_y - 0.08}] $gate_end [expr {$gate_y + 0.32}]
            via via1 m1 m2 $gate_x [expr {$gate_y + 0.12}]
            via via2 m2 m3 $gate_x [expr {$gate_y + 0.12}]
            via via3 m3 m4 $gate_x [expr {$gate_y + 0.12}]
            rect m4 [expr {$gate_x - 0.15}] $bus_y($gate) [expr {$gate_x + 0.15}] [expr {$gate_y + 0.12}]
            via via3 m3 m4 $gate_x $bus_y($gate)
        }
        for {set k 0} {$k <= $nf} {incr k} {
            set sx [strip $l $nf $k $centre]
            set net [expr {$k % 2 == 0 ? $drain : $source}]
            if {$type eq "n"} {
                rect m2 [expr {$sx - 0.15}] $y [expr {$sx + 0.15}] $bus_y($net)
                via via2 m2 m3 $sx $bus_y($net)
            } else {
                via via2 m2 m3 $sx $y
                via via3 m3 m4 $sx $y
                rect m4 [expr {$sx - 0.15}] $bus_y($net) [expr {$sx + 0.15}] $y
                via via3 m3 m4 $sx $bus_y($net)
            }
        }
        set x [expr {$centre + $half + $device_gap}]
    }
}
drop $nmos_row n $nmos_y
drop $pmos_row p $pmos_y

# substrate ring round the NMOS row, NWell with its ring round the PMOS row
set ring_left [expr {$row_start - 1.2}]
set ring_right [expr {$row_end + 0.5}]
ring sg13g2::hvsubconn_guard_draw hvpsd $ring_left 0 $ring_right $nmos_ring_top
ring sg13g2::hvnwell_draw hvnsd $ring_left $well_bottom $ring_right $well_top
set margin [expr {$ring_half + 0.65}]
rect nwell [expr {$ring_left - $margin}] [expr {$well_bottom - $margin}] [expr {$ring_right + $margin}] [expr {$well_top + $margin}]
via via1 m1 m2 $ring_right $nmos_ring_top
rect m2 [expr {$ring_right - 0.15}] $nmos_ring_top [expr {$ring_right + 0.15}] $bus_y(vss)
via via2 m2 m3 $ring_right $bus_y(vss)
via via1 m1 m2 $ring_right $well_bottom
via via2 m2 m3 $ring_right $well_bottom
via via3 m3 m4 $ring_right $well_bottom
rect m4 [expr {$ring_right - 0.15}] $bus_y(vdd) [expr {$ring_right + 0.15}] $well_bottom
via via3 m3 m4 $ring_right $bus_y(vdd)

# filter to the right of the rows: resistor, then the MIM array over the vss, vbs and vbd buses
set res_x [expr {$ring_right + 4.0}]
set filter_right [expr {$res_x + 4.0 + $mim_n * ($mim_w + 2.0)}]
set res_y [expr {$bus_top + 2.0 + $res_l / 2.0}]
set res_end [expr {$res_l / 2.0 + 0.33}]
set res [magic::gencell_makecell sg13g2::rhigh w $res_w l $res_l bar 0 guard 0 doports 0]
box values 0 0 0 0
getcell $res child 0 0 parent $res_x $res_y

# Magic writes no nSD (7/0) for an rhigh, and EXTBlock (111/0) only from one mask hint a cell,
# so both rectangles come from a read-only GDS cell written below and placed on every bar.
set marker_x [expr {$res_w / 2.0 + 0.18}]
set marker_y [expr {$res_l / 2.0 + 0.61}]
proc gds_record {type data} {
    binary format Sa* [expr {[string length $data] + 4} & 0xffff] $type$data
}
set nm [list [expr {round(-$marker_x * 1000)}] [expr {round(-$marker_y * 1000)}] \
    [expr {round($marker_x * 1000)}] [expr {round($marker_y * 1000)}]]
lassign $nm x0 y0 x1 y1
set stamp [binary format S12 {0 1 1 0 0 0 0 1 1 0 0 0}]
set gds [gds_record [binary format S 0x0002] [binary format S 600]]
append gds [gds_record [binary format S 0x0102] $stamp]
append gds [gds_record [binary format S 0x0206] "nsd\0"]
append gds [gds_record [binary format S 0x0305] [binary format H32 3E4189374BC6A7EF3944B82FA09B5A51]]
append gds [gds_record [binary format S 0x0502] $stamp]
append gds [gds_record [binary format S 0x0606] "rhigh_nsd\0"]
foreach layer {7 111} {
    append gds [gds_record [binary format S 0x0800] ""]
    append gds [gds_record [binary format S 0x0D02] [binary format S $layer]]
    append gds [gds_record [binary format S 0x0E02] [binary format S 0]]
    append gds [gds_record [binary format S 0x1003] [binary format I10 [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0]]]
    append gds [gds_record [binary format S 0x1100] ""]
}
append gds [gds_record [binary format S 0x0700] ""]
append gds [gds_record [binary format S 0x0400] ""]
set handle [open build/layout/rhigh_nsd.gds wb]
puts -nonewline $handle $gds
close $handle
gds readonly true
gds read build/layout/rhigh_nsd.gds
gds readonly false
load bias
box values 0 0 0 0
getcell rhigh_nsd child 0 0 parent $res_x $res_y
rect m2 [expr {$res_x - 0.15}] $bus_y(vbr) [expr {$res_x + 0.15}] [expr {$res_y - $res_end}]
via via2 m2 m3 $res_x $bus_y(vbr)
set return_x [expr {$res_x + 1.5}]
rect m2 [expr {$res_x - 0.15}] [expr {$res_y + $res_end - 0.15}] [expr {$return_x + 0.15}] [expr {$res_y + $res_end + 0.15}]
rect m2 [expr {$return_x - 0.15}] $bus_y(vbs) [expr {$return_x + 0.15}] [expr {$res_y + $res_end + 0.15}]
via via2 m2 m3 $return_x $bus_y(vbs)

# RKICK: bars joined end to end in turn at the top and the bottom, from kick to vss
set bar_x {}
for {set k 0} {$k < $kick_bars} {incr k} {
    lappend bar_x [expr {$return_x + 3.0 + $k * $bar_pitch}]
}
foreach x $bar_x {
    box values 0 0 0 0
    getcell $res child 0 0 parent $x $res_y
    box values 0 0 0 0
    getcell rhigh_nsd child 0 0 parent $x $res_y
}
for {set k 0} {$k < $kick_bars - 1} {incr k} {
    set y [expr {$k % 2 == 0 ? $res_y + $res_end : $res_y - $res_end}]
    rect m2 [expr {[lindex $bar_x $k] - 0.15}] [expr {$y - 0.15}] [expr {[lindex $bar_x $k+1] + 0.15}] [expr {$y + 0.15}]
}
foreach {x net} [list [lindex $bar_x 0] kick [lindex $bar_x end] vss] {
    rect m2 [expr {$x - 0.15}] $bus_y($net) [expr {$x + 0.15}] [expr {$res_y - $res_end}]
    via via2 m2 m3 $x $bus_y($net)
}

# MIM array: its bottom plates join on metal5 to vss, its top plates on TopMetal1 to vbs,
# each through a via stack beside the array, clear of its metal5
set mim [magic::gencell_makecell sg13g2::cap_cmim w $mim_w l $mim_w nx $mim_n ny $mim_n]
load $mim
select top cell
lassign [box values] mim_x0 mim_y0 mim_x1 mim_y1
load bias
set mim_left [expr {[lindex $bar_x end] + 12.0}]
box values 0 0 0 0
getcell $mim child ${mim_x0}um ${mim_y0}um parent ${mim_left}um 0um
set top_stack [magic::gencell_makecell sg13g2::via metalbot metal3 metaltop metal6 nxcuts 2 nycuts 2]
set bottom_stack [magic::gencell_makecell sg13g2::via metalbot metal3 metaltop metal5 nxcuts 2 nycuts 2]
set vbs_x [expr {$mim_left - 8.0}]
set vss_x [expr {$mim_left - 3.5}]
box values 0 0 0 0
getcell $top_stack child 0 0 parent $vbs_x $bus_y(vbs)
box values 0 0 0 0
getcell $bottom_stack child 0 0 parent $vss_x $bus_y(vss)
set right [expr {$mim_left + $mim_x1 - $mim_x0}]
rect metal6 [expr {$vbs_x - 1.0}] [expr {$bus_y(vbs) - 1.0}] [expr {$right - 2.0}] [expr {$bus_y(vbs) + 1.0}]
rect metal5 [expr {$vss_x - 0.5}] [expr {$bus_y(vss) - 0.5}] [expr {$right - 0.1}] [expr {$bus_y(vss) + 0.5}]

# CKICK over the PMOS row's left end: its bottom plate reaches en on metal5 and its top plate
# kick on TopMetal1, both from stacks on the buses beside MPV's gate, where no metal4 runs
set kick_mim [magic::gencell_makecell sg13g2::cap_cmim w $kick_w l $kick_w nx 2 ny 1]
load $kick_mim
select top cell
lassign [box values] kick_x0 kick_y0 kick_x1 kick_y1
load bias
set kick_left 4.0
set kick_bottom [expr {$well_top + 6.0}]
box values 0 0 0 0
getcell $kick_mim child ${kick_x0}um ${kick_y0}um parent ${kick_left}um ${kick_bottom}um
set en_x 7.0
set kick_x 16.0
box values 0 0 0 0
getcell $bottom_stack child 0 0 parent $en_x $bus_y(en)
box values 0 0 0 0
getcell $top_stack child 0 0 parent $kick_x $bus_y(kick)
rect metal5 [expr {$en_x - 0.5}] [expr {$bus_y(en) - 0.5}] [expr {$en_x + 0.5}] [expr {$kick_bottom + 3.0}]
rect metal6 [expr {$kick_x - 1.0}] [expr {$bus_y(kick) - 1.0}] [expr {$kick_x + 1.0}] [expr {$kick_bottom + 10.0}]

# the generator leaves the two MIMs apart: bottom plates joined along their lower edge, top
# plates by the TopMetal1 feed carried across both
set kick_right [expr {$kick_left + $kick_x1 - $kick_x0}]
rect metal5 $kick_left $kick_bottom $kick_right [expr {$kick_bottom + 0.5}]
rect metal6 [expr {$kick_x - 1.0}] [expr {$kick_bottom + 4.0}] [expr {$kick_right - 10.0}] [expr {$kick_bottom + 10.0}]

# buses, with the ports at their left ends
set bus_left [expr {$ring_left - 2.0}]
foreach net $nets {
    rect m3 $bus_left [expr {$bus_y($net) - $bus_w / 2}] [expr {$vss_x + 0.5}] [expr {$bus_y($net) + $bus_w / 2}]
}
foreach name {ibias en vclamp vbt vcn vcp vbs vcs vdd vss} {
    port_label $name m3 $bus_left [expr {$bus_y($name) - $bus_w / 2}] [expr {$bus_left + 0.3}] [expr {$bus_y($name) + $bus_w / 2}]
}

# Outline with the origin at its lower left corner, as in the core: Magic's bounding box
# leaves out the thick oxide that it grows 0.27 um round hv diffusion in the GDS.
set oxide 0.27
select top cell
lassign [box values] shift_x shift_y
set shift_x [expr {$oxide - $shift_x}]
set shift_y [expr {$oxide - $shift_y}]
select area
move to ${oxide}um ${oxide}um
select clear
select top cell
set width [expr {[box width] + 2 * $oxide}]
set height [expr {[box height] + 2 * $oxide}]
units internal
property FIXED_BBOX "0 0 [magic::u2i $width] [magic::u2i $height]"
units microns
puts [format "bias: width %.2f um, height %.2f um, area %.0f um2" $width $height [expr {$width * $height}]]

gds write build/layout/bias.gds
foreach cell [concat [cellname list children bias] bias] {
    cellname filepath $cell build/layout
}
writeall force
quit -noprompt
