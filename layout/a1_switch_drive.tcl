# A1 switch drive from the kit's device generators; writes build/layout/a1_switch_drive.gds (run from the project root)
# finger budget a pair: 60 transistor fingers (the replica 8), 12 resistor segments, 2 MIM capacitors, no dummies
#
# Pins: sel12 and sel3 on the top edge, ser12, shu12, ser3 and shu3 on the
# bottom edge toward the core's switch gates, vcm, vdd and vss on the right
# edge, every one on metal3.
#
# Plan, with the core below and the centre line at |. The 12 pair's drivers
# (left) are the mirror image of the 3 pair's; only the resistor bars, too
# long for one side, share one array across the leaf.
#
#   a a a a a a a a a a a a a a a a a a a            12 pair's bars
#             b b b b b b b b b b b b b b b b b b b  3 pair's bars
#   P P P P P P P P P P P    h | h    P P P P P P P P P P P
#     N N N N N N N N N Q    H | H    Q N N N N N N N N N
#                          o o | o o
#
# P pMOS row, N nMOS row, Q the replica, H ramp capacitor, h shunt
# capacitor, o the ser and shu buses down to the core.

source [file join [file dirname [info script]] paint.tcl]

# ---------------------------------------------------------------------------
# Device cells
#
# Every device but the replica has one finger, with its gate contact toward
# the gate channel between the rows (nMOS on top, pMOS below). The generator
# shifts such a device away from its contact, so ::geo(cell) keeps the shift,
# the pad's distance from the diffusion centre and the contact's side.

array set geo {}

proc cell {name model w l} {
    set nmos [string match n* $model]
    set params [expr {$nmos ? "botc 0" : "topc 0"}]
    set sign [expr {$nmos ? 1 : -1}]
    set shift [expr {$nmos ? 0.155 : 0.18}]
    set pad [expr {$w / 2.0 + ($nmos ? 0.275 : 0.32)}]
    set hw [expr {max($l / 2.0 - 0.02, 0.145)}]
    set yc [expr {$sign * ($pad - $shift)}]
    mos $name $model $w $l 1 $params [expr {$yc - 0.115}] [expr {$yc + 0.115}] $hw
    set ::geo($name) [list $w $l $sign $shift $pad]
}

cell sd_n042  nfet_01v8     0.42 0.15
cell sd_n084  nfet_01v8     0.84 0.15
cell sd_n1    nfet_01v8     1    0.15
cell sd_n2    nfet_01v8     2    0.15
cell sd_ndio  nfet_01v8_lvt 0.42 4
cell sd_p042  pfet_01v8     0.42 0.15
cell sd_p1    pfet_01v8     1    0.15
cell sd_p2    pfet_01v8     2    0.15
cell sd_ppre  pfet_01v8     0.42 0.5
cell sd_plev  pfet_01v8     0.42 1
cell sd_pld   pfet_01v8_lvt 0.42 20

# replica: 8 fingers of 5 um, gate contacts alternating top and bottom
mos sd_rep nfet_01v8_lvt 5 0.15 8 {} 2.66 2.89 1.85
rect m1 -1.85 -2.89 1.85 -2.66
rect m1 -2.55 -2.89 -2.3 2.89
rect m1 -2.55 -2.89 -1.85 -2.66
rect m1 -2.55 2.66 -1.85 2.89

# resistor segments, 0.35 um wide
poly_res sd_r200 0p35 200
poly_res sd_r150 0p35 150

# ramp capacitor (1 pF) and shunt capacitor (0.2 pF)
mim_cap sd_cramp 22
mim_cap sd_cshu 10

load a1_switch_drive -silent
box values 0 0 0 0

# ---------------------------------------------------------------------------
# Heights. From the bottom: the vss tap, channel C (nMOS sources and
# drains), the nMOS row, channel B (gates), the pMOS row, channel A (pMOS
# sources and drains) and the vdd tap. Each net has one metal2 track in each
# channel it uses, in the order listed (- a free track). Channel B is split,
# nMOS gates below and pMOS gates above, so that no two gate stubs of the
# rows can meet. The level detectors' outputs (ser_low, shu_low) take the
# tracks next to the rows, with a free track beside them where there is
# room: their weak pMOS loads make them the nodes most sensitive to wiring.

set ytapp 1.0
set ytapl 14.6          ;# li-only tap under the nMOS row, for latch-up
set ynb   15.4          ;# bottom of every nMOS diffusion
set ypt   47.0          ;# top of every pMOS diffusion
set ytapn 59.8

proc channel {y0 nets} {
    set d {}
    set k 0
    foreach net $nets {
        if {$net ne "-"} { dict set d $net [format %.2f [expr {$y0 + 0.6 * $k}]] }
        incr k
    }
    return $d
}
set chanC [channel 2.0 {ser vcm roff8 shd_o hard dn sel_b det_b det ser_low_b shu_low_b
                        shd shd_b up up_b load_b pre_b - ser_low shu_low}]
set chanBn [channel 21.8 {ser_low shu_low - sel sel_b det_b det sense ser ser_low_b shu
                          shu_low_b up shd shd_b dn hard}]
set chanBp [channel 32.6 {sel sel_b det_b det sense ser ser_low_b shu shu_low_b up up_b
                          shd shd_b pre_b load_b - ser_low shu_low}]
set chanA [channel 47.8 {shu_low ser_low ser ron0 sense ser_low_b shu_low_b det_b det sel_b
                         hard dn shd up up_b load_b pre_b shd_b shd_o}]

# ---------------------------------------------------------------------------
# Rows, from the centre line outward. An entry is the cell, the
# nets of its left and right strips and its gate; j_ nets are joined between
# neighbours on metal1, vdd and vss run straight to their taps.

set nrow {
    sd_rep   sense  vcm        ser
    sd_n1    ser    vss        hard
    sd_n042  ser    j_dio      dn
    sd_ndio  j_dio  vcm        ser
    sd_n042  roff8  vcm        dn
    sd_n042  ser_low vss       ser
    sd_n042  vss    ser_low_b  ser_low
    sd_n084  pre_b  j_pre      up
    sd_n084  j_pre  vss        ser_low
    sd_n2    shu_low vss       shu
    sd_n042  vss    shu_low_b  shu_low
    sd_n042  det_b  vss        sense
    sd_n042  vss    det        det_b
    sd_n042  sel_b  vss        sel
    sd_n042  up_b   vss        up
    sd_n042  shd_b  vss        shd
    sd_n042  shd_o  vcm        shd_b
    sd_n042  hard   vss        sel
    sd_n042  vss    hard       det_b
    sd_n042  dn     vss        sel
    sd_n042  vss    dn         det
    sd_n042  shd    vss        sel
    sd_n042  vss    shd        ser_low_b
    sd_n042  up     vss        sel_b
    sd_n042  vss    up         shu_low_b
    sd_n042  load_b vss        sel_b
    sd_n042  vss    load_b     det
}
set prow {
    sd_ppre  ser    vdd        pre_b
    sd_p042  ron0   vdd        up_b
    sd_p2    vdd    j_hard     sel
    sd_p2    j_hard hard       det_b
    sd_p2    vdd    j_dn       sel
    sd_p2    j_dn   dn         det
    sd_p2    vdd    j_shd      sel
    sd_p2    j_shd  shd        ser_low_b
    sd_p2    vdd    j_up       sel_b
    sd_p2    j_up   up         shu_low_b
    sd_p2    vdd    j_load     sel_b
    sd_p2    j_load load_b     det
    sd_plev  ser_low vdd       ser
    sd_p1    vdd    ser_low_b  ser_low
    sd_p1    pre_b  vdd        up
    sd_p1    vdd    pre_b      ser_low
    sd_plev  shu_low vdd       shu
    sd_p1    vdd    shu_low_b  shu_low
    sd_p1    det_b  vdd        sense
    sd_p1    vdd    det        det_b
    sd_p1    sel_b  vdd        sel
    sd_p1    up_b   vdd        up
    sd_p1    shd_b  vdd        shd
    sd_p1    shd_o  vdd        shd_b
    sd_pld   sense  j_ld       load_b
    sd_pld   j_ld   vdd        load_b
}

# slot widths: diffusion plus 0.9 um, and 0.6 um more beside an lvt device
proc slot {cell} {
    if {$cell eq "sd_rep"} { return 7.0 }
    lassign $::geo($cell) w l
    set extra [expr {[string match *ld* $cell] || [string match *dio* $cell] ? 1.2 : 0.0}]
    return [expr {$l + 0.58 + 0.9 + $extra}]
}
proc width {row} {
    set x 0.5
    foreach {cell left right gate} $row { set x [expr {$x + [slot $cell]}] }
    return $x
}
set wblock [expr {max([width $nrow], [width $prow])}]

set xedge [expr {$wblock + 2.0}]

# ---------------------------------------------------------------------------
# One pair, drawn at local x (0 at the block's edge toward the centre line)
# and mirrored for the 12 pair. The block starts x0 from the centre line.

set x0 28.5

proc gx {x} { return [expr {$::mirror * ($::x0 + $x)}] }
proc name {net} {
    if {$net in {vdd vss vcm}} { return $net }
    if {$net in {sel ser shu}} { return $net$::tag }
    return ${net}_$::tag
}

proc drop {net x y0 y} {
    rect m1 [expr {$x - 0.115}] [expr {min($y0, $y)}] [expr {$x + 0.115}] [expr {max($y0, $y)}]
    via1 [name $net] $x $y
}
proc place {cell x y} {
    lassign $::geo($cell) w l sign shift
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um [expr {$y + $sign * $shift}]]
}

# a strip to its track, its tap or its neighbour
proc strip {net x nmos w} {
    if {[string match j_* $net]} {
        lappend ::joins($net) $x
        set ::joinw($net) $w
        return
    }
    if {$nmos} {
        if {$net eq "vss"} {
            rect m1 [expr {$x - 0.115}] $::ytapp [expr {$x + 0.115}] $::ynb
            rect mcon [expr {$x - 0.085}] [expr {$::ytapl - 0.085}] [expr {$x + 0.085}] [expr {$::ytapl + 0.085}]
            return
        }
        drop $net $x $::ynb [dict get $::chanC $net]
    } else {
        if {$net eq "vdd"} { rect m1 [expr {$x - 0.115}] $::ypt [expr {$x + 0.115}] $::ytapn; return }
        drop $net $x $::ypt [dict get $::chanA $net]
    }
}

proc row {devices nmos} {
    array unset ::joins
    array unset ::joinw
    set x 0.5
    foreach {cell left right gate} $devices {
        set xc [expr {$x + [slot $cell] / 2.0}]
        set x [expr {$x + [slot $cell]}]
        set g [gx $xc]
        # the mirrored pair has its strips the other way round
        if {$::mirror < 0} { lassign [list $right $left] left right }
        if {$cell eq "sd_rep"} {
            replica $g
            continue
        }
        lassign $::geo($cell) w l sign shift pad
        set yc [expr {$nmos ? $::ynb + $w / 2.0 : $::ypt - $w / 2.0}]
        place $cell $g $yc
        set dx [expr {$l / 2.0 + 0.145}]
        strip $left [expr {$g - $dx}] $nmos $w
        strip $right [expr {$g + $dx}] $nmos $w
        set chan [expr {$nmos ? $::chanBn : $::chanBp}]
        drop $gate $g [expr {$yc + $sign * $pad}] [dict get $chan $gate]
    }
    foreach net [array names ::joins] {
        lassign [lsort -real $::joins($net)] xa xb
        set w $::joinw($net)
        set y0 [expr {$nmos ? $::ynb : $::ypt - $w}]
        rect m1 [expr {$xa - 0.115}] $y0 [expr {$xb + 0.115}] [expr {$y0 + $w}]
    }
}

# The replica's sources and drains reach their tracks over the device, as
# its bottom gate contacts leave no way down.
proc replica {x} {
    set yc [expr {$::ynb + 2.5}]
    box values 0 0 0 0
    if {$::mirror < 0} {
        getcell sd_rep h child 0 0 parent [um $x] [um $yc]
    } else {
        getcell sd_rep child 0 0 parent [um $x] [um $yc]
    }
    for {set k 0} {$k <= 8} {incr k} {
        set sx [expr {$x + ($k - 4) * 0.48}]
        if {$k % 2} {
            via1 [name sense] $sx [expr {$::ynb + 3.5}]
        } else {
            via1 vcm.$::tag $sx [expr {$::ynb + 1.5}]
        }
    }
    drop ser $x [expr {$yc + 2.775}] [dict get $::chanBn ser]
}

# ---------------------------------------------------------------------------
# Capacitors beside the gate lines: the ramp capacitor at the bottom, the
# shunt's above it, bottom plates on vss through the tap, top plates on
# metal4 over to the ser and shu buses

set xser 0.1
set xshu -2.3
set xcap -16.0
set ycramp 12.7
set ycshu 32.5

proc lrect {layer x0 y0 x1 y1} {
    set xa [gx $x0]
    set xb [gx $x1]
    rect $layer [expr {min($xa, $xb)}] $y0 [expr {max($xa, $xb)}] $y1
}
proc put_cap {cell yc} {
    box values 0 0 0 0
    if {$::mirror < 0} {
        getcell $cell h child 0 0 parent [um [gx $::xcap]] [um $yc]
    } else {
        getcell $cell child 0 0 parent [um [gx $::xcap]] [um $yc]
    }
}

proc capacitors {} {
    # ramp capacitor
    put_cap sd_cramp $::ycramp
    put_cap sd_cshu $::ycshu

    # bottom plates to the tap below the ramp capacitor; the shunt
    # capacitor's comes down along the ramp capacitor's far edge
    set xc $::xcap
    lrect m3 [expr {$xc - 11.93}] [expr {$::ytapp - 0.4}] [expr {$xc + 3.5}] 2.0
    lrect m3 [expr {$xc - 11.93}] 0.6 [expr {$xc - 9.93}] 28.0
    lrect m3 [expr {$xc - 11.93}] 25.5 [expr {$xc - 3.5}] 28.0
    foreach dx {-9.0 -5.0 -1.0 3.0} {
        set x [gx [expr {$xc + $dx}]]
        via1 vss $x $::ytapp
        via2 $x $::ytapp
    }

    # top plates up out of the plate and across to the buses
    foreach {yc top bus} [list $::ycramp 10.8 $::xser $::ycshu 4.8 $::xshu] {
        set ylo [expr {$yc + $top - 0.5}]
        set yhi [expr {$yc + $top + 2.0}]
        lrect m4 [expr {$xc + 2.0}] $ylo [expr {$xc + 5.0}] $yhi
        lrect m4 [expr {$xc + 2.0}] [expr {$yhi - 0.6}] [expr {$bus + 0.4}] $yhi
        via3 [gx $bus] [expr {$yhi - 0.3}]
        lrect m3 [expr {$bus - 0.4}] 0 [expr {$bus + 0.4}] [expr {$yhi - 0.3}]
    }
}

# ---------------------------------------------------------------------------
# Resistors: one array of 0.35 um bars across the leaf above the blocks, the
# 3 pair's twelve below the 12 pair's. Bars from the bottom: 0 R_shu, 1 to 8
# R_off (xroff7 to xroff0), 9 to 11 R_on (xron2 to xron0). Every bar starts
# at its pair's side, and each chain alternates ends, so neighbours meet on
# metal1; the ends run on metal2 along their bars to the buses. The ends
# driven by a switch or a gate (ron0, shd_o) take the far side, so the long
# tracks stay off the slow nodes ser and shu.

set yres [expr {$ytapn + 3.0}]
set xnear [expr {$x0 + $wblock - 0.5}]

proc resistors {} {
    set base [expr {$::yres + ($::mirror < 0 ? 14.4 : 0.0)}]
    for {set i 0} {$i <= 11} {incr i} {
        set l [expr {$i == 0 || $i >= 9 ? 200 : 150}]
        set y [expr {$base + 1.2 * $i}]
        set half [expr {$l / 2.0 + 2.08}]
        set xn [expr {$::mirror * $::xnear}]
        box values 0 0 0 0
        getcell sd_r$l 90 child 0 0 parent [um [expr {$xn - $::mirror * $half}]] [um $y]
        set ::ybar($i) $y
        set ::pad($i|near) [expr {$xn - $::mirror * 1.08}]
        set ::pad($i|far) [expr {$xn - $::mirror * (2.0 * $half - 1.08)}]
    }
    foreach {a b end} {1 2 far 2 3 near 3 4 far 4 5 near 5 6 far 6 7 near 7 8 far
                       8 9 near 9 10 far 10 11 near} {
        set x $::pad($a|$end)
        rect m1 [expr {$x - 1.05}] [expr {$::ybar($a) - 0.125}] [expr {$x + 1.05}] [expr {$::ybar($b) + 0.125}]
    }
    foreach {i end net} {0 near shu 1 near roff8 8 near ser 11 far ron0} {
        via1 [name $net] $::pad($i|$end) $::ybar($i)
    }
    # shd_o's track passes shu's, so it runs half a pitch higher
    set x $::pad(0|far)
    set y [expr {$::ybar(0) + 0.6}]
    rect m1 [expr {$x - 0.125}] $::ybar(0) [expr {$x + 0.125}] $y
    via1 [name shd_o] $x $y
}

# ---------------------------------------------------------------------------
# Buses on metal3 (local x): the outputs' beside the capacitors, every other
# one over the block near its net's devices; vcm joins the replica's track to
# channel C

set busx {
    ser 0.1  shu -2.3  ron0 1.3  vcm 2.5  sense 17.3  pre_b 19.2  ser_low 22.9
    hard 25.3  up_b 26.5  dn 27.7  ser_low_b 28.9  sel 30.1  shu_low 32.5
    det_b 34.9  shu_low_b 36.1  det 37.3  sel_b 38.5  up 39.7  shd 40.9
    shd_b 42.1  shd_o 43.3  load_b 51.0  roff8 52.2
}

proc buses {} {
    foreach {net x} $::busx {
        if {$net eq "vcm"} {
            lappend ::bus(vcm.$::tag) [gx $x]
            via2 [gx $x] [dict get $::chanC vcm]
        } else {
            lappend ::bus([name $net]) [gx $x]
        }
    }
}

# ---------------------------------------------------------------------------
# The pairs: 12 to the left of the centre line, 3 its mirror image to the right

foreach tag {12 3} mirror {-1 1} {
    row $nrow 1
    row $prow 0
    capacitors
    resistors
    buses
}

# ---------------------------------------------------------------------------
# Taps, well and supplies

set xtap [expr {$x0 + $wblock + 0.6}]
set xptap [expr {$x0 + $xedge - 1.0}]
tap p -$xptap [expr {$ytapp - 0.085}] $xptap [expr {$ytapp + 0.085}]
tap n -$xtap [expr {$ytapn - 0.085}] $xtap [expr {$ytapn + 0.085}]
foreach s {-1 1} {
    set xa [expr {$s * $x0}]
    set xb [expr {$s * ($x0 + $wblock)}]
    tap p [expr {min($xa, $xb)}] [expr {$ytapl - 0.085}] [expr {max($xa, $xb)}] [expr {$ytapl + 0.085}] 0
}
rect nwell [expr {-$xtap - 0.6}] [expr {$ypt - 2.8}] [expr {$xtap + 0.6}] [expr {$ytapn + 0.7}]

set xpin [expr {$x0 + $xedge - 0.4}]
via1 vss [expr {$x0 + $xedge - 1.4}] $ytapp
lappend reach(vss|$ytapp) $xpin
via1 vdd $xtap $ytapn
lappend reach(vdd|$ytapn) $xpin
lappend reach(vcm|[dict get $chanC vcm]) $xpin

# ---------------------------------------------------------------------------
# Metal2 tracks, via2 onto the buses, metal3 buses

join_tracks [dict create ser12 0 shu12 0 ser3 0 shu3 0 vcm [expr {[dict get $chanC vcm] - 0.4}]]

# ---------------------------------------------------------------------------
# Ports

set ytop [expr {$yres + 14.4 + 11 * 1.2 + 1.0}]
foreach tag {12 3} s {-1 1} {
    set x [lindex $bus(sel$tag) 0]
    rect m3 [expr {$x - 0.4}] [dict get $chanBp sel] [expr {$x + 0.4}] $ytop
    port sel$tag m3 $x [expr {$ytop - 0.3}]
    port ser$tag m3 [expr {$s * ($x0 + $xser)}] 0.3
    port shu$tag m3 [expr {$s * ($x0 + $xshu)}] 0.3
}
foreach {net y} [list vss $ytapp vdd $ytapn vcm [dict get $chanC vcm]] {
    via2 $xpin $y
    rect m3 [expr {$xpin - 0.4}] [expr {$y - 0.4}] [expr {$x0 + $xedge}] [expr {$y + 0.4}]
    port $net m3 [expr {$xpin + 0.1}] $y
}

finish a1_switch_drive $out
quit -noprompt
