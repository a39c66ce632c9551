# Painting helpers shared by the layout scripts (um, at the box); the GDS goes to build/layout

set out build/layout
file mkdir $out
drc off
units internal
snap internal

proc um {v} { return [format %.3fum $v] }

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# Tracks: ::track(net|y) collects the x of each via1 onto the metal2 track of
# net at height y, for the script to join.
array set track {}
array set span {}

# ::reach(net|y) more x that a track must reach, ::bus(net) the x of its
# metal3 buses, ::half(cell) how far from a device cell's centre its tracks
# may sit
array set reach {}
array set bus {}
array set half {}

proc via1 {net x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    lappend ::track($net|$y) $x
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# A tap: contact region x0 y0 x1 y1 (0.17 across), kind n (well) or p
# (substrate), with metal1 over it unless metal is 0 (then li alone, which
# gate stubs may cross).
proc tap {kind x0 y0 x1 y1 {metal 1}} {
    rect ${kind}sd [expr {$x0 - 0.12}] [expr {$y0 - 0.12}] [expr {$x1 + 0.12}] [expr {$y1 + 0.12}]
    rect ${kind}sc $x0 $y0 $x1 $y1
    rect li [expr {$x0 - 0.08}] [expr {$y0 - 0.08}] [expr {$x1 + 0.08}] [expr {$y1 + 0.08}]
    if {$metal} {
        rect mcon $x0 $y0 $x1 $y1
        rect m1 [expr {$x0 - 0.06}] [expr {$y0 - 0.06}] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}]
    }
}

# A tap column from y0 to y1 at x, tied to net with a via1 at each height in ys
proc tap_column {kind x y0 y1 net ys} {
    tap $kind [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
    foreach y $ys { via1 $net $x $y }
}

# A device cell, drawn once by the kit's generator at its origin (the
# generators always draw there), with a metal1 bar of half width barhw over
# the top gate contacts from barlo to barhi. ::dev(cell) holds the fingers,
# the strip pitch, the bar's bottom and top and its half width.
array set dev {}

proc mos {name model w l nf params barlo barhi barhw} {
    load $name -silent
    box values 0 0 0 0
    set p [sky130::sky130_fd_pr__${model}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    foreach {key value} $params { dict set p $key $value }
    sky130::sky130_fd_pr__${model}_draw $p
    rect m1 -$barhw $barlo $barhw $barhi
    set ::dev($name) [list $nf [expr {$l + 0.29}] $barlo $barhi $barhw]
}

# A p+ poly resistor cell of one of the kit's widths (0p35, 0p69, 1p41, 2p85,
# 5p73) and length l, and a square MIM capacitor cell of side w, each drawn
# once by the kit's generator at its origin
proc poly_res {name width l} {
    load $name -silent
    box values 0 0 0 0
    set p [sky130::sky130_fd_pr__res_high_po_${width}_defaults]
    dict set p l $l
    dict set p guard 0
    sky130::sky130_fd_pr__res_high_po_${width}_draw $p
}

proc mim_cap {name w} {
    load $name -silent
    box values 0 0 0 0
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $w
    dict set p l $w
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
}

# The metal1 join of the top (top 1) or bottom end pads of two neighbouring
# 1.41 x 3.6 um poly segments (the R_D unit) centred at height yc, at xa < xb
proc rseg_join {xa xb yc top} {
    set y0 [expr {$top ? $yc + 1.745 : $yc - 3.85}]
    rect m1 [expr {$xa + 0.6}] $y0 [expr {$xb - 0.6}] [expr {$y0 + 2.105}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Placing a device cell at x y (its centre) with vias from each strip onto
# the tracks of its net within ::half(cell) of the centre: ::sd maps each
# track name to its heights over the device, ::gt each gate net to its track.
# A track name is the net, or the net with a suffix (vss.l) where two pieces
# of one net must stay apart. A dummy has every terminal on its source.
proc device {cell x y s d g {dummy 0}} {
    lassign $::dev($cell) nf pitch barlo barhi barhw
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    if {$dummy} { set d $s }
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$x + ($k - $nf / 2.0) * $pitch}]
        set net [expr {$k % 2 ? $d : $s}]
        set n 0
        foreach ty [dict get $::sd $net] {
            if {abs($ty - $y) <= $::half($cell)} { via1 $net $sx $ty; incr n }
        }
        if {$n == 0} { error "no $net track over $cell at $x $y" }
    }
    if {$dummy} {
        # gate to the first strip, so every terminal is on the well's net
        set sx [expr {$x - $nf / 2.0 * $pitch}]
        rect m1 [expr {$sx - 0.115}] [expr {$y + $barlo - 0.3}] [expr {$x - $barhw + 0.1}] [expr {$y + $barhi}]
    } else {
        set gy [dict get $::gt $g]
        rect m1 [expr {$x - 0.13}] [expr {$y + $barlo}] [expr {$x + 0.13}] $gy
        via1 $g $x $gy
    }
}

# Track heights over a device at yc: spec lists each track name with its offsets
proc tracks {yc spec} {
    set d {}
    foreach {net dys} $spec {
        foreach dy $dys { dict lappend d $net [expr {$yc + $dy}] }
    }
    return $d
}

# Joining the tracks: each metal2 track of ::track runs over its vias, the
# ::reach points and the via2 onto each metal3 bus of ::bus; each bus runs
# over its tracks, from the height in low (a dict by net) where one is given.
# A track name may carry a suffix (vss.l) that keeps two pieces of one net
# apart. Tracks of two nets that meet stop the script. ::span(name|x) is left
# with the heights that each bus reaches.
proc join_tracks {{low {}}} {
    array set extent {}
    foreach key [lsort [array names ::track]] {
        lassign [split $key |] name y
        set net [lindex [split $name .] 0]
        set xs $::track($key)
        if {[info exists ::reach($key)]} { set xs [concat $xs $::reach($key)] }
        if {[info exists ::bus($name)]} {
            foreach bx $::bus($name) {
                lappend xs $bx
                via2 $bx $y
                lappend ::span($name|$bx) $y
            }
        }
        set xs [lsort -real $xs]
        set x0 [expr {[lindex $xs 0] - 0.2}]
        set x1 [expr {[lindex $xs end] + 0.2}]
        rect m2 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
        lappend extent($net) [list $x0 $x1 $y]
    }
    foreach key [array names ::span] {
        lassign [split $key |] name x
        set net [lindex [split $name .] 0]
        set ys [lsort -real $::span($key)]
        set y0 [expr {[dict exists $low $net] ? [dict get $low $net] : [lindex $ys 0] - 0.4}]
        rect m3 [expr {$x - 0.4}] $y0 [expr {$x + 0.4}] [expr {[lindex $ys end] + 0.4}]
    }
    set nets [array names extent]
    foreach a $nets {
        foreach b $nets {
            if {[string compare $a $b] >= 0} continue
            foreach ta $extent($a) {
                foreach tb $extent($b) {
                    lassign $ta a0 a1 ay
                    lassign $tb b0 b1 by
                    if {abs($ay - $by) < 0.54 && $a0 < $b1 + 0.14 && $b0 < $a1 + 0.14} {
                        error "tracks of $a and $b meet at y $ay $by"
                    }
                }
            }
        }
    }
}

# a port label on metal, in the top cell
proc port {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name center $layer
}

# the top cell's size, printed for the log, then the GDS
proc finish {cell out} {
    select top cell
    set bb [box values]
    puts [format "%s: %.2f x %.2f um" $cell [expr {([lindex $bb 2] - [lindex $bb 0]) * 0.005}] [expr {([lindex $bb 3] - [lindex $bb 1]) * 0.005}]]
    gds write $out/$cell.gds
}

# A pin on metal3 that ends on the cell's edge (side left, right, bottom or
# top, edge its coordinate), drawn from a via2 at x y on the net's metal2
# track unless via is 0 (a metal3 bus already there), labelled at the edge
proc edge_pin {net x y side edge {via 1}} {
    if {$via} { via2 $x $y }
    switch $side {
        left   { rect m3 $edge [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]; set lx [expr {$edge + 0.2}]; set ly $y }
        right  { rect m3 [expr {$x - 0.2}] [expr {$y - 0.3}] $edge [expr {$y + 0.3}]; set lx [expr {$edge - 0.2}]; set ly $y }
        bottom { rect m3 [expr {$x - 0.3}] $edge [expr {$x + 0.3}] [expr {$y + 0.2}]; set lx $x; set ly [expr {$edge + 0.2}] }
        top    { rect m3 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] $edge; set lx $x; set ly [expr {$edge - 0.2}] }
        default { error "edge_pin: no side $side" }
    }
    port $net m3 $lx $ly
}
