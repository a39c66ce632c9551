# StrongARM comparator from the kit's device generators; writes build/layout/comparator.gds (run from the project root)
# finger budget: 33 (4 input halves, 4 input dummies, 25 other devices, one finger each)

source [file join [file dirname [info script]] paint.tcl]

# ---------------------------------------------------------------------------
# Device cells
#
# Every device has one finger. Devices with one gate contact are shifted by
# the generator away from that contact, so ::geo(cell) keeps the offset of
# the cell's origin from the diffusion centre and the pad's distance from it.

array set geo {}

proc cell {name model w l contact} {
    set params {}
    if {$contact eq "top"} { set params {botc 0} }
    if {$contact eq "bottom"} { set params {topc 0} }
    set nmos [string match n* $model]
    set shift [expr {$contact eq "both" ? 0.0 : ($nmos ? 0.155 : 0.18)}]
    set pad [expr {$w / 2.0 + ($nmos ? 0.275 : 0.32)}]
    set sign [expr {$contact eq "bottom" ? -1 : 1}]
    set hw [expr {max($l / 2.0 - 0.02, 0.145)}]
    set yc [expr {$sign * ($pad - $shift)}]
    mos $name $model $w $l 1 $params [expr {$yc - 0.115}] [expr {$yc + 0.115}] $hw
    set ::geo($name) [list $w $l $sign $shift $pad]
}

cell cmp_in    pfet_01v8_lvt 7.5  2    both
cell cmp_tail  pfet_01v8     0.5  4    both
cell cmp_lp    pfet_01v8_lvt 2    0.35 bottom
cell cmp_ln    nfet_01v8     1    0.15 top
cell cmp_rx    nfet_01v8     0.42 4    bottom
cell cmp_ro    nfet_01v8     0.5  0.15 bottom
cell cmp_n1    nfet_01v8     1    0.15 bottom
cell cmp_p1    pfet_01v8     1    0.15 top
cell cmp_p2    pfet_01v8     2    0.15 top

load comparator -silent
box values 0 0 0 0

# ---------------------------------------------------------------------------
# Placing and wiring. A device is placed by the centre of its diffusion;
# strips are its source and drain columns of metal1.

proc put {cell x y {orient 0}} {
    lassign $::geo($cell) w l sign shift
    box values 0 0 0 0
    if {$orient} {
        getcell $cell $orient child 0 0 parent [um $x] [um [expr {$y + $sign * $shift}]]
    } else {
        getcell $cell child 0 0 parent [um $x] [um [expr {$y + $sign * $shift}]]
    }
}
proc strip {cell x side} {
    lassign $::geo($cell) w l
    return [expr {$x + $side * ($l / 2.0 + 0.145)}]
}
proc pad {cell y} {
    lassign $::geo($cell) w l sign shift pad
    return [expr {$y + $sign * $pad}]
}
proc edge {cell y side} {
    lassign $::geo($cell) w
    return [expr {$y + $side * $w / 2.0}]
}

# metal1 from y0 to a via at y
proc drop {net x y0 y} {
    rect m1 [expr {$x - 0.115}] [expr {min($y0, $y)}] [expr {$x + 0.115}] [expr {max($y0, $y)}]
    via1 $net $x $y
}
proc track {y x0 x1} {
    rect m2 [expr {min($x0, $x1) - 0.16}] [expr {$y - 0.16}] [expr {max($x0, $x1) + 0.16}] [expr {$y + 0.16}]
}
proc bus {x y0 y1} {
    rect m3 [expr {$x - 0.25}] [expr {min($y0, $y1) - 0.25}] [expr {$x + 0.25}] [expr {max($y0, $y1) + 0.25}]
}

# A side on the left (-1), B side on the right (+1)
proc pick {s a b} { return [expr {$s < 0 ? $a : $b}] }

# ---------------------------------------------------------------------------
# Plan. x = 0 is the centre line; y rises from the bottom block to the pair.

set xbus(xa) -8.0;   set xbus(xb) 8.0
set xbus(outa) -8.85; set xbus(outb) 8.85
set xbus(inp) -9.7;  set xbus(inn) 9.7
set xvdd 10.6
set xring 11.6
set xntap 7.2

set ya 17.8         ;# pair, row a
set yb 8.8          ;# pair, row b
set y3 0.0          ;# latch pMOS
set yt 0.145        ;# tail switch (rotated)
set y5 -5.855       ;# latch nMOS, gate pads as far below g2 as row 3's are above g1
set y6 -9.0         ;# top of the reset nMOS
set ybn -13.6       ;# top of the bottom nMOS
set ybp -19.0       ;# top of the bottom pMOS
set ytop 23.8
set ybot -24.0

# gate tracks of the pair (row a above it, inp and inn across the width below
# row b, between vdd shields) and the clkb track of the reset devices
set yga [expr {$ya + 5.0}]
set ygp 4.0; set ygn 3.2
set yshield {2.4 4.8}
set yclkb -10.6

# ---------------------------------------------------------------------------
# Input pair: each side in two halves of w = 7.5 um, a cross-quad between a
# dummy at each row end. Drains are the outer strips, the tail the inner ones.

set quadplan {
    {x A B x}
    {x B A x}
}
foreach g {A B} {
    set n 0; set sr 0; set sc 0
    for {set r 0} {$r < 2} {incr r} {
        for {set c 0} {$c < 4} {incr c} {
            if {[lindex $quadplan $r $c] eq $g} { incr n; incr sr $r; incr sc $c }
        }
    }
    puts [format "pair half %s: %d units, centroid row %.2f column %.2f" $g $n [expr {double($sr) / $n}] [expr {double($sc) / $n}]]
}

array set half {A {xa inp} B {xb inn}}
foreach row {0 1} yc [list $ya $yb] {
    for {set c 0} {$c < 4} {incr c} {
        set x [expr {($c - 1.5) * 3.4}]
        put cmp_in $x $yc
        set s [expr {$x < 0 ? -1 : 1}]
        set outer [strip cmp_in $x $s]
        set inner [strip cmp_in $x [expr {-$s}]]
        set letter [lindex $quadplan $row $c]
        if {$letter eq "x"} {
            # gate to the outer strip at both ends, so every terminal is on vdd
            foreach v {1 -1} {
                set y0 [expr {$yc + $v * 3.6}]
                set y1 [expr {$yc + $v * 4.185}]
                rect m1 [expr {min($outer - 0.115, $outer - $s * 0.46)}] [expr {min($y0, $y1)}] \
                        [expr {max($outer + 0.115, $outer - $s * 0.46)}] [expr {max($y0, $y1)}]
            }
            foreach dy {2.0 -2.0} { via1 vdd $outer [expr {$yc + $dy}]; via1 vdd $inner [expr {$yc + $dy}] }
        } else {
            lassign $half($letter) drain gate
            foreach dy {1.2 -1.2} { via1 tail $inner [expr {$yc + $dy}] }
            if {$row == 0} {
                via1 $drain $outer [expr {$yc + 0.4}]
                drop $gate $x [pad cmp_in $yc] $yga
            } else {
                via1 $drain $outer [expr {$yc + ($drain eq "xa" ? 0.4 : -0.4)}]
                # Both stubs run down to the lower gate track, so that the
                # two halves stay mirror images.
                drop $gate $x [expr {$yc - 4.07}] [expr {$gate eq "inp" ? $ygp : $ygn}]
                rect m1 [expr {$x - 0.115}] $ygn [expr {$x + 0.115}] $ygp
            }
        }
    }
}

# Row a: drains to their own side. Row b: each drain track runs the whole
# width so that xa and xb see the same wiring, between tail tracks.
foreach s {-1 1} {
    set node [pick $s xa xb]
    track [expr {$ya + 0.4}] [strip cmp_in [expr {$s * 1.7}] $s] $xbus($node)
    via2 $xbus($node) [expr {$ya + 0.4}]
    set y [expr {$yb - $s * 0.4}]
    track $y $xbus(xa) $xbus(xb)
    via2 $xbus($node) $y

    # gates: row a to its own side, row b across the width
    set input [pick $s inp inn]
    track $yga [expr {$s * 1.7}] $xbus($input)
    via2 $xbus($input) $yga
    set y [pick $s $ygp $ygn]
    track $y $xbus(inp) $xbus(inn)
    via2 $xbus($input) $y
    bus $xbus($input) $ygn $yga
}
foreach y $yshield {
    track $y -$xvdd $xvdd
    foreach x [list -$xntap $xntap] { via1 vdd $x $y }
    foreach x [list -$xvdd $xvdd] { via2 $x $y }
}
foreach yc [list $ya $yb] {
    foreach dy {1.2 -1.2} {
        track [expr {$yc + $dy}] -8.4 8.4
        via1 tail 0 [expr {$yc + $dy}]
    }
    foreach dy {2.0 -2.0} {
        track [expr {$yc + $dy}] -$xvdd $xvdd
        foreach x [list -$xntap $xntap] { via1 vdd $x [expr {$yc + $dy}] }
        foreach x [list -$xvdd $xvdd] { via2 $x [expr {$yc + $dy}] }
    }
}

# ---------------------------------------------------------------------------
# Tail switch on the centre line, turned so that its drain (tail, up) and
# source (vdd, down) both sit on x = 0; its gate bars are either side.

put cmp_tail 0 $yt 90
rect m1 -0.115 [expr {$yt + 2.145}] 0.115 [expr {$ya + 1.2}]
foreach x {-0.57 0.57} { via1 clkb $x $yt }
track $yt -0.57 0.57
via2 0 $yt
via1 vdd 0 [expr {$yt - 2.145}]

# ---------------------------------------------------------------------------
# Latch, mirrored: pMOS over nMOS in one column each side, their gates joined
# by a metal1 jumper that crosses the latch channel.
#   latch channel: s0 vdd, g1 outa, g2 outb, s3 vss, all across the width

set ys0 -2.0; set yg1 -2.8; set yg2 -3.6; set ys3 -4.4
track $ys0 -$xvdd $xvdd
foreach x [list -$xvdd $xvdd] { via2 $x $ys0 }
track $yg1 $xbus(outa) $xbus(outb)
track $yg2 $xbus(outa) $xbus(outb)
via2 $xbus(outa) $yg1
via2 $xbus(outb) $yg2
track $ys3 -$xring $xring
foreach x [list -$xring $xring] { via1 vss $x $ys3 }

# lane between the nMOS rows: L1 out pair, L2 vss, L3 x pair
set yl1 -6.6; set yl2 -7.4; set yl3 -8.2
track $yl2 -$xring $xring
foreach x [list -$xring $xring] { via1 vss $x $yl2 }

foreach s {-1 1} {
    set node [pick $s xa xb]
    set output [pick $s outa outb]
    set gate [pick $s outb outa]
    set x [expr {$s * 2.0}]

    put cmp_lp $x $y3
    set source [strip cmp_lp $x $s]
    set drain [strip cmp_lp $x [expr {-$s}]]
    via1 $node $source [expr {$y3 + 0.4}]
    via1 $output $drain [expr {$y3 - 0.4}]
    track [expr {$y3 + 0.4}] $source $xbus($node)
    track [expr {$y3 - 0.4}] $drain $xbus($output)
    via2 $xbus($node) [expr {$y3 + 0.4}]
    via2 $xbus($output) [expr {$y3 - 0.4}]

    put cmp_ln $x $y5
    rect m1 [expr {$x - 0.115}] [pad cmp_ln $y5] [expr {$x + 0.115}] [pad cmp_lp $y3]
    via1 $gate $x [expr {$gate eq "outa" ? $yg1 : $yg2}]
    set drain [strip cmp_ln $x [expr {-$s}]]
    drop $output $drain [edge cmp_ln $y5 -1] $yl1
    drop vss [strip cmp_ln $x $s] [edge cmp_ln $y5 -1] $yl2
    track $yl1 $drain $xbus($output)
    via2 $xbus($output) $yl1

    # reset devices: x node (long, slow) and out node
    set x [expr {$s * 3.0}]
    set y [expr {$y6 - 0.21}]
    put cmp_rx $x $y
    drop $node [strip cmp_rx $x $s] $y6 $yl3
    drop vss [strip cmp_rx $x [expr {-$s}]] $y6 $yl2
    drop clkb $x [pad cmp_rx $y] $yclkb
    track $yl3 [strip cmp_rx $x $s] $xbus($node)
    via2 $xbus($node) $yl3
    bus $xbus($node) $yl3 [expr {$ya + 0.4}]

    set x [expr {$s * 6.2}]
    set y [expr {$y6 - 0.25}]
    put cmp_ro $x $y
    drop $output [strip cmp_ro $x [expr {-$s}]] $y6 $yl1
    drop vss [strip cmp_ro $x $s] $y6 $yl2
    drop clkb $x [pad cmp_ro $y] $yclkb
}
track $yclkb -6.2 6.2
via2 0 $yclkb

# ---------------------------------------------------------------------------
# Bottom block: load inverters and the two NANDs of the SR latch mirrored,
# output buffer and clock inverter near the centre. nMOS on top with gates
# down, pMOS below with gates up, a metal1 jumper per column; sources and
# drains go out to the lanes above and below.
#   column: x, pMOS cell, nMOS cell, gate, pMOS strips left/right, nMOS strips left/right

set columns {
    -6.0 cmp_p1 cmp_ro outa  vdd rb   vss rb
    -4.5 cmp_p1 cmp_n1 rb    qr  vdd  qr  nr
    -3.0 cmp_p1 cmp_n1 qs    qr  vdd  nr  vss
    -1.5 cmp_p2 cmp_n1 qr    vdd q    vss q
     0.0 cmp_p2 cmp_n1 clk   clkb vdd clkb vss
     3.0 cmp_p1 cmp_n1 qr    vdd qs   vss ns
     4.5 cmp_p1 cmp_n1 sb    vdd qs   ns  qs
     6.0 cmp_p1 cmp_ro outb  sb  vdd  sb  vss
}

# lanes: nMOS U1, U2, U3 (vss) above; pMOS D1 and the n-tap bar (vdd) below
set yu1 -13.0; set yu2 -12.2; set yu3 -11.4
set yd1 -21.6; set ybar -22.4
# middle channel tracks
set ym(1) -15.6; set ym(2) -16.4; set ym(3) -17.2; set ym(4) -18.0
array set upper {q yu1 rb yu1 qr yu1 clkb yu1 qs yu1 sb yu1 nr yu2 ns yu2 vss yu3}

track $yu3 -$xring $xring
foreach x [list -$xring $xring] { via1 vss $x $yu3 }

foreach {x pcell ncell gate pleft pright nleft nright} $columns {
    set yp [expr {$ybp - [lindex $::geo($pcell) 0] / 2.0}]
    set yn [expr {$ybn - [lindex $::geo($ncell) 0] / 2.0}]
    put $pcell $x $yp
    put $ncell $x $yn
    rect m1 [expr {$x - 0.115}] [pad $pcell $yp] [expr {$x + 0.115}] [pad $ncell $yn]
    foreach net [list $pleft $pright] side {-1 1} {
        drop $net [strip $pcell $x $side] [edge $pcell $yp -1] [expr {$net eq "vdd" ? $ybar : $yd1}]
    }
    foreach net [list $nleft $nright] side {-1 1} {
        drop $net [strip $ncell $x $side] $ybn [set $upper($net)]
    }
}

# vertical joins on metal1 between columns
foreach {net x} {rb -5.25 qr -3.75 q -0.75 qs 3.75 sb 5.25} {
    rect m1 [expr {$x - 0.115}] $yd1 [expr {$x + 0.115}] $yu1
    via1 $net $x $yu1
    via1 $net $x $yd1
}
foreach {y x0 x1} [list \
        $yu1 -5.78 -5.25   $yu1 -4.72 -3.75   $yu1 -1.28 -0.75   $yu1 -0.22 0 \
        $yu1 3.75 4.72     $yu1 5.25 5.78     $yu2 -4.28 -3.22   $yu2 3.22 4.28 \
        $yd1 -5.78 -5.25   $yd1 -4.72 -3.22   $yd1 -1.28 -0.75   $yd1 -0.22 0 \
        $yd1 3.22 4.72     $yd1 5.25 5.78] {
    track $y $x0 $x1
}
foreach y [list $yu1 $yd1] { via2 0 $y }

# middle channel: gates from the verticals and the out buses
foreach {net y x0 x1 vias} [list \
        outa $ym(1) $xbus(outa) -6.0 {-6.0}   rb $ym(1) -5.25 -4.5 {-5.25 -4.5} \
        sb $ym(1) 4.5 5.25 {4.5 5.25}          outb $ym(1) 6.0 $xbus(outb) {6.0} \
        qr $ym(2) -3.75 3.0 {-3.75 -1.5 3.0}   qs $ym(3) -3.0 3.75 {-3.0 3.75} \
        clk $ym(4) 0 0.85 {0}] {
    track $y $x0 $x1
    foreach x $vias { via1 $net $x $y }
}
foreach s {-1 1} {
    set on [pick $s outa outb]
    via2 $xbus($on) $ym(1)
    bus $xbus($on) $ym(1) [expr {$y3 - 0.4}]
}
# clock input down to the bottom edge
via2 0.85 $ym(4)
bus 0.85 $ym(4) [expr {$ybot + 0.6}]

# clkb spine from the tail switch down to the clock inverter
bus 0 $yd1 $yt

# ---------------------------------------------------------------------------
# Wells, taps and supplies

rect nwell -7.6 -2.6 7.6 22.4
# the tap columns stop above s0, so that none of their metal faces the
# latch channel past the shield
foreach x [list -$xntap $xntap] {
    tap n [expr {$x - 0.085}] -1.4 [expr {$x + 0.085}] 21.7
}
rect nwell -8.9 -23.0 8.9 -18.3
tap n -8.5 [expr {$ybar - 0.085}] 8.5 [expr {$ybar + 0.085}]
foreach s {-1 1} {
    via1 vdd [expr {$s * 8.5}] $ybar
    track $ybar [expr {$s * 8.5}] [expr {$s * $xvdd}]
    via2 [expr {$s * $xvdd}] $ybar
    bus [expr {$s * $xvdd}] $ybar [expr {$ya + 2.0}]
}

tap p -$xring [expr {$ybot - 0.085}] $xring [expr {$ybot + 0.085}]
tap p -$xring [expr {$ytop - 0.085}] $xring [expr {$ytop + 0.085}]
tap p [expr {-$xring - 0.085}] $ybot [expr {-$xring + 0.085}] $ytop
tap p [expr {$xring - 0.085}] $ybot [expr {$xring + 0.085}] $ytop

# ---------------------------------------------------------------------------
# Ports

port inp m3 $xbus(inp) $yga
port inn m3 $xbus(inn) $yga
port clk m3 0.85 [expr {$ybot + 0.6}]
port q m1 -0.75 -16.0
port vdd m3 -$xvdd 0
port vss m1 -$xring 0

finish comparator $out
quit -noprompt
