# A1 core from the kit's device generators; writes build/layout/a1_core.gds (run from the project root)

source [file join [file dirname [info script]] paint.tcl]

# Wide rows need well taps within 15 um of every p diffusion: an li-only tap
# strip along the channel at height y, joined to tap columns at +-x that run
# from y0 to y1.
proc tapgrid {x y0 y1 ys} {
    foreach side [list -$x $x] {
        tap n [expr {$side - 0.085}] $y0 [expr {$side + 0.085}] $y1
    }
    foreach y $ys {
        tap n -$x [expr {$y - 0.085}] $x [expr {$y + 0.085}] 0
    }
}

# A well tap column beside a row, tied to net on the row's tracks.
proc tapcol {kind x yc h net} {
    tap $kind [expr {$x - 0.085}] [expr {$yc - $h}] [expr {$x + 0.085}] [expr {$yc + $h}]
    if {[dict exists $::sd $net]} {
        foreach y [dict get $::sd $net] { via1 $net $x $y }
    }
}

# ---------------------------------------------------------------------------
# Device cells

# pair unit: 8 fingers of 8 um; half unit: 4 fingers; tail: 4 fingers of L = 4 um
mos a1_unit pfet_01v8_lvt 8 1 8 {} 4.205 4.435 4.995
mos a1_half pfet_01v8_lvt 8 1 4 {} 4.205 4.435 2.415
mos a1_tail pfet_01v8_lvt 8 4 4 {} 4.205 4.435 8.415
# switch: L = 0.15 um is too short for a contact on each finger from the
# generator's default alternate sides, so both contacts go on top and a
# poly and li bridge joins them.
mos a1_switch nfet_01v8_lvt 5 0.15 2 {botc 0 min_allc 0} 2.505 2.735 0.385
rect poly -0.405 2.455 0.405 2.785
rect li -0.405 2.535 0.405 2.705
set dev(a1_switch) [list 2 0.48 2.505 2.735 0.385]

# one R_D segment, 1.41 um wide, l = 3.6 um; its end pads are metal1
poly_res a1_rseg 1p41 3.6

load a1_core -silent
box values 0 0 0 0

# ---------------------------------------------------------------------------
# Placing devices in rows. ::sd maps each net to the y of its tracks over the current
# row, ::gt each gate net to its track in the channel above.

proc row_device {cell x y s d g {dummy 0}} {
    lassign $::dev($cell) nf pitch barlo barhi barhw
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    if {$dummy} { set d $s }
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$x + ($k - $nf / 2.0) * $pitch}]
        set net [expr {$k % 2 ? $d : $s}]
        foreach ty [dict get $::sd $net] { via1 $net $sx $ty }
    }
    if {$dummy} {
        # gate to the first strip, so every terminal is on the well's net
        set sx [expr {$x - $nf / 2.0 * $pitch}]
        rect m1 [expr {$sx - 0.115}] [expr {$y + 3.9}] [expr {$x - $barhw + 0.1}] [expr {$y + $barhi}]
    } else {
        set gy [dict get $::gt $g]
        rect m1 [expr {$x - 0.13}] [expr {$y + $barlo}] [expr {$x + 0.13}] $gy
        via1 $g $x $gy
    }
}

# ---------------------------------------------------------------------------
# Heights (device centres) and widths

set xring 84.5          ;# centre of the vss ring's sides
set yr    8.0           ;# R_D array
set ys    16.0          ;# switches
set yb    27.0          ;# lower island row
set y12b  39.8          ;# pair 12, row b
set y12a  51.0          ;# pair 12, row a
set yt    63.8          ;# upper island row (the pair rows' centre is (yb + yt) / 2)
set ytail 76.6          ;# first tail row; rows are 10.4 um apart
set ntail 5

# Flank buses (metal3): p side at -x, n side at +x
foreach {net x} {outp -58.0 s12 -59.6 s3p -61.2 s1p -62.8 g12p -64.4 g3p -66.0 inp -67.6
                 outn  58.0 s12  59.6 s3n  61.2 s1n  62.8 g12n  64.4 g3n  66.0 inn  67.6
                 vbp  -77.4 vbp  77.4 vdd -79.0 vdd  79.0} {
    lappend bus($net) $x
}

# S/D track heights over a pMOS row, relative to its centre
set sdrow {-3.15 -2.25 -1.35 -0.45 0.45 1.35 2.25 3.15}
proc row_tracks {yc nets} {
    set d {}
    foreach net $nets dy $::sdrow {
        if {$net ne "-"} { dict lappend d $net [expr {$yc + $dy}] }
    }
    return $d
}
proc gates {yc nets} {
    set d {}
    set dy 5.0
    foreach net $nets {
        dict set d $net [expr {$yc + $dy}]
        set dy [expr {$dy + 0.8}]
    }
    return $d
}

# ---------------------------------------------------------------------------
# Tails: 5 x 7 grid about the centre plus a dummy at each row end, column 3 of
# the 7 is dummies (x). A s12 (16), B s3p (4), C s3n (4), D s1p (3), E s1n (3):
# each group's centroid is the grid centre, and B/C, D/E are mirror images.

set tailplan {
    {A B E x D C A}
    {A A C x B A A}
    {A D A x A E A}
    {A A B x C A A}
    {A C E x D B A}
}
array set tailnet {A s12 B s3p C s3n D s1p E s1n}
foreach g {A B C D E} {
    set n 0; set sr 0; set sc 0
    for {set r 0} {$r < 5} {incr r} {
        for {set c 0} {$c < 7} {incr c} {
            if {[lindex $tailplan $r $c] eq $g} { incr n; incr sr $r; incr sc $c }
        }
    }
    puts [format "tail group %s (%s): %d units, centroid row %.2f column %.2f" $g $tailnet($g) $n [expr {double($sr) / $n}] [expr {double($sc) / $n}]]
}

for {set r 0} {$r < $ntail} {incr r} {
    set yc [expr {$ytail + 10.4 * $r}]
    set sd [row_tracks $yc {vdd s12 s3p s1p s1n s3n s12 vdd}]
    set gt [gates $yc {vbp}]
    set row [concat x [lindex $tailplan $r] x]
    for {set c 0} {$c < 9} {incr c} {
        set x [expr {($c - 4) * 18.2}]
        set g [lindex $row $c]
        if {$g eq "x"} {
            row_device a1_tail $x $yc vdd vdd vdd 1
        } else {
            row_device a1_tail $x $yc vdd $tailnet($g) vbp
        }
    }
    foreach x {-82.38 82.38} { tapcol n $x $yc 3.9 vdd }
}
set ys_ {}
for {set r 0} {$r < $ntail - 1} {incr r} { lappend ys_ [expr {$ytail + 10.4 * $r + 5.2}] }
tapgrid 82.38 [expr {$ytail - 3.9}] [expr {$ytail + 10.4 * ($ntail - 1) + 3.9}] $ys_
rect nwell -82.9 [expr {$ytail - 4.5}] 82.9 [expr {$ytail + 10.4 * ($ntail - 1) + 4.5}]

# ---------------------------------------------------------------------------
# Pair 12: two rows of 8 units and 2 dummies, one n-well on s12.
# A = p side (outp, g12p), B = n side (outn, g12n).

foreach {yc plan} [list $y12a {A B B A A B B A} $y12b {B A A B B A A B}] {
    set sd [row_tracks $yc {s12 outp outn s12 outp outn s12 -}]
    set gt [gates $yc {g12p g12n}]
    set row [concat x $plan x]
    for {set c 0} {$c < 10} {incr c} {
        set x [expr {($c - 4.5) * 11.0}]
        switch [lindex $row $c] {
            x { row_device a1_unit $x $yc s12 s12 s12 1 }
            A { row_device a1_unit $x $yc s12 outp g12p }
            B { row_device a1_unit $x $yc s12 outn g12n }
        }
    }
    foreach x {-55.66 55.66} { tapcol n $x $yc 3.9 s12 }
}
tapgrid 55.66 [expr {$y12b - 3.9}] [expr {$y12a + 3.9}] [expr {$y12b + 6.2}]
rect nwell -56.2 [expr {$y12b - 4.5}] 56.2 [expr {$y12a + 4.5}]

# ---------------------------------------------------------------------------
# Pairs 3 and 1: islands, each an n-well tied to its side's source.
# An island: cell, units, source, drain, gate.

array set island {
    P1 {a1_half 3 s1p outp inp}
    N1 {a1_half 3 s1n outn inn}
    P3 {a1_unit 2 s3p outp g3p}
    N3 {a1_unit 2 s3n outn g3n}
}

proc islands {yc order} {
    # width of each island from tap centre to tap centre
    set spans {}
    set total 0.0
    foreach name $order {
        lassign $::island($name) cell n
        lassign $::dev($cell) nf pitch
        set unit [expr {$cell eq "a1_unit" ? 11.0 : 5.8}]
        set span [expr {($n - 1) * $unit + $nf * $pitch + 2.0}]
        lappend spans $span
        set total [expr {$total + $span + 0.96}]
    }
    set gap 1.6
    set x [expr {-($total + $gap * ([llength $order] - 1)) / 2.0}]
    foreach name $order span $spans {
        lassign $::island($name) cell n s d g
        lassign $::dev($cell) nf pitch
        set unit [expr {$cell eq "a1_unit" ? 11.0 : 5.8}]
        set left [expr {$x + 0.48}]
        tapcol n $left $yc 3.9 $s
        for {set i 0} {$i < $n} {incr i} {
            row_device $cell [expr {$left + 1.0 + $nf / 2.0 * $pitch + $i * $unit}] $yc $s $d $g
        }
        tapcol n [expr {$left + $span}] $yc 3.9 $s
        rect nwell $x [expr {$yc - 4.5}] [expr {$left + $span + 0.48}] [expr {$yc + 4.5}]
        set x [expr {$left + $span + 0.48 + $gap}]
    }
}

foreach {yc order} [list $yt {P1 N3 P3 N1} $yb {N1 P3 N3 P1}] {
    set sd [row_tracks $yc {outp s1p s3p outp outn s3n s1n outn}]
    set gt [gates $yc {inp g3p g3n inn}]
    islands $yc $order
}

# ---------------------------------------------------------------------------
# Switches: one row, p side on the left, its mirror image on the right.
# Strips 0 and 2 on the pair's gate node, strip 1 on the input or vcm.

set sd [dict create inp [expr {$ys - 1.9}] inn [expr {$ys - 1.9}] g12p [expr {$ys - 0.95}] g12n [expr {$ys - 0.95}] \
            vcm $ys g3p [expr {$ys + 0.95}] g3n [expr {$ys + 0.95}] vss [expr {$ys + 1.9}]]
set gt [dict create ser12 [expr {$ys + 3.3}] shu12 [expr {$ys + 4.1}] ser3 [expr {$ys + 4.9}] shu3 [expr {$ys + 5.7}]]
set c 0
foreach {node in gate} {g3p vcm shu3  g3p inp ser3  g12p vcm shu12  g12p inp ser12
                        g12n inn ser12  g12n vcm shu12  g3n inn ser3  g3n vcm shu3} {
    row_device a1_switch [expr {($c - 3.5) * 2.0}] $ys $node $in $gate
    incr c
}
foreach x {-8.5 8.5} { tapcol p $x [expr {$ys - 0.155}] 2.4 vss }
foreach x [list -$xring $xring] { via1 vss $x [dict get $sd vss] }
foreach net {vcm ser12 shu12 ser3 shu3} {
    set y [expr {[dict exists $sd $net] ? [dict get $sd $net] : [dict get $gt $net]}]
    lappend reach($net|$y) -83.0
}

# ---------------------------------------------------------------------------
# R_D array: position 0 and 18 dummies, R_D3 at 4, 9, 14 and R_D1 at the other
# 14, both centred on position 9. Each chain alternates ends, so a segment's
# far end meets the next one's near end: on metal1 where they are neighbours,
# else on a metal2 jumper. Tracks over the end pads: t1, t2 on top, b1, b2
# below.

set t1 [expr {$yr + 2.25}]; set t2 [expr {$yr + 3.35}]
set b1 [expr {$yr - 2.25}]; set b2 [expr {$yr - 3.35}]
proc rx {i} { return [expr {($i - 9) * 1.89}] }
for {set i 0} {$i <= 18} {incr i} {
    box values 0 0 0 0
    getcell a1_rseg child 0 0 parent [um [rx $i]] [um $yr]
}
# join the end pads (top 1, bottom 0) of neighbouring positions a and b
proc padjoin {a b top} {
    rseg_join [rx $a] [rx $b] $::yr $top
}
proc chain {name positions first last jumpers} {
    set top 0
    lassign $first net y
    via1 $net [rx [lindex $positions 0]] $y
    for {set k 0} {$k < [llength $positions] - 1} {incr k} {
        set top [expr {1 - $top}]
        set a [lindex $positions $k]
        set b [lindex $positions [expr {$k + 1}]]
        if {$b == $a + 1} {
            padjoin $a $b $top
        } else {
            set y [lindex $jumpers $top]
            via1 $name$k [rx $a] $y
            via1 $name$k [rx $b] $y
        }
    }
    lassign $last net y
    via1 $net [rx [lindex $positions end]] $y
}
chain rd1_ {1 2 3 5 6 7 8 10 11 12 13 15 16 17} [list s1p $b1] [list s1n $b1] [list $b1 $t1]
chain rd3_ {4 9 14} [list s3p $b2] [list s3n $t2] [list $b1 $t2]
# dummies and their substrate taps, which run down to the ring
foreach {i side} {0 -1 18 1} {
    set x [expr {[rx $i] + $side * 1.9}]
    tap p [expr {$x - 0.085}] [expr {$yr - 4.2}] [expr {$x + 0.085}] [expr {$yr + 4.2}]
    rect m1 [expr {$x - 0.115}] 1.0 [expr {$x + 0.115}] [expr {$yr - 4.2}]
    foreach y0 [list [expr {$yr + 1.745}] [expr {$yr - 3.85}]] {
        set xa [expr {$side < 0 ? $x : [rx $i]}]
        set xb [expr {$side < 0 ? [rx $i] : $x}]
        rect m1 $xa $y0 $xb [expr {$y0 + 2.105}]
    }
}

# ---------------------------------------------------------------------------
# vss ring

set ytop [expr {$ytail + 10.4 * ($ntail - 1) + 6.8}]
tap p -$xring 0.915 $xring 1.085
tap p -$xring [expr {$ytop - 0.085}] $xring [expr {$ytop + 0.085}]
tap p [expr {-$xring - 0.085}] 1.0 [expr {-$xring + 0.085}] $ytop
tap p [expr {$xring - 0.085}] 1.0 [expr {$xring + 0.085}] $ytop

# ---------------------------------------------------------------------------
# Metal2 tracks, via2 onto the buses, metal3 buses

join_tracks

# ---------------------------------------------------------------------------
# Ports

foreach net {outp outn inp inn vbp vdd} {
    set x [lindex $bus($net) 0]
    port $net m3 $x [lindex [lsort -real $span($net|$x)] 0]
}
foreach net {vcm ser12 shu12 ser3 shu3} {
    set key [lindex [array names reach $net|*] 0]
    port $net m2 -82.9 [lindex [split $key |] 1]
}
port vss m1 -$xring [expr {$ytop / 2.0}]

finish a1_core $out
quit -noprompt
