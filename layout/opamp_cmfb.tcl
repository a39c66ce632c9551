# Op-amp CMFB amplifier from the kit's device generators; writes build/layout/opamp_cmfb.gds (run from the project root)
# finger budget: 12 transistor fingers (tails 4 and 2 dummies, sense and reference 4, diodes 2), 10 resistor segments with 2 dummies

source [file join [file dirname [info script]] paint.tcl]

# ---------------------------------------------------------------------------
# Device cells

mos oc_tail pfet_01v8_lvt 12 1 1 {} 6.205 6.435 0.48
mos oc_sense pfet_01v8_lvt 8 1 1 {} 4.205 4.435 0.48
mos oc_diode nfet_01v8 6 2 1 {} 3.16 3.39 0.98
set half(oc_tail) 5.7
set half(oc_sense) 3.7
set half(oc_diode) 2.7

# one segment of xrca or xrcb: a quarter of 141.5 um
set lseg 35.375
poly_res oc_rseg 1p41 $lseg

load opamp_cmfb -silent
box values 0 0 0 0

# ---------------------------------------------------------------------------
# Heights and widths

set xring 25.0
set yr    22.5          ;# resistor arrays
set yd    9.0           ;# diodes
set yi    20.0          ;# sense and reference islands
set yt    34.0          ;# tails

foreach {net x} {vcmfb -9.9 sa2 -11.3 sa1 -12.7  vref 9.9 sb2 11.3 sb1 12.7} {
    lappend bus($net) $x
}

# ---------------------------------------------------------------------------
# Sense and reference devices, each in an n-well tied to its own source:
# A xma1 (sense, outp), C xma2 (reference), D xmb2 (reference), B xmb1
# (sense, outn). The n side is the mirror image of the p side, so both
# centroids sit on the centre line. An island: source, drain, gate, and the
# side of its well tap.

set plan {A C D B}
array set island {
    A {sa1 vcmfb outp -1}
    C {sa2 vref vcm -1}
    D {sb2 vref vcm 1}
    B {sb1 vcmfb outn 1}
}
set sd [tracks $yi {sa1 -3.0 sb1 -3.0 sa2 -1.0 sb2 -1.0 vcmfb 1.0 vref 3.0}]
set gt [dict create outp [expr {$yi + 5.2}] outn [expr {$yi + 5.2}] vcm [expr {$yi + 6.0}]]
foreach name $plan xc {-6.685 -1.87 1.87 6.685} {
    lassign $island($name) s d g side
    # source strip next to the tap
    if {$side < 0} {
        device oc_sense $xc $yi $s $d $g
    } else {
        device oc_sense $xc $yi $d $s $g
    }
    set xt [expr {$xc + $side * 1.645}]
    tap_column n $xt [expr {$yi - 3.9}] [expr {$yi + 3.9}] $s [dict get $sd $s]
    set x0 [expr {$side < 0 ? $xt - 0.6 : $xc - 1.17}]
    set x1 [expr {$side < 0 ? $xc + 1.17 : $xt + 0.6}]
    rect nwell $x0 [expr {$yi - 4.6}] $x1 [expr {$yi + 4.6}]
}
foreach net {outp outn} x {-15.0 15.0} { lappend reach($net|[expr {$yi + 5.2}]) $x }

# ---------------------------------------------------------------------------
# Tails, copies of the main amplifier's bias diode, in the islands' order
# with a dummy at each end, one vdd well

set sd [tracks $yt {sa1 -3.0 sb1 -3.0 sa2 -1.0 sb2 -1.0 vdd {2.0 4.5}}]
set gt [dict create ib [expr {$yt + 7.2}]]
set tailplan [concat x $plan x]
for {set c 0} {$c < 6} {incr c} {
    set x [expr {($c - 2.5) * 2.0}]
    set name [lindex $tailplan $c]
    if {$name eq "x"} {
        device oc_tail $x $yt vdd vdd vdd 1
        continue
    }
    set net [lindex $island($name) 0]
    if {$x < 0} {
        device oc_tail $x $yt vdd $net ib
    } else {
        device oc_tail $x $yt $net vdd ib
    }
}
foreach x {-7.0 7.0} {
    tap_column n $x [expr {$yt - 5.9}] [expr {$yt + 5.9}] vdd [dict get $sd vdd]
}
rect nwell -7.6 [expr {$yt - 6.7}] 7.6 [expr {$yt + 6.7}]

# ---------------------------------------------------------------------------
# Diodes, mirror images about the centre line

set sd [tracks $yd {vss.l -2.0 vss.r -2.0 vcmfb 1.5 vref 1.5}]
set gt [dict create vcmfb [expr {$yd + 4.2}] vref [expr {$yd + 4.2}]]
device oc_diode -3.0 $yd vss.l vcmfb vcmfb
device oc_diode 3.0 $yd vref vss.r vref
foreach net {vss.l vss.r} x [list -$xring $xring] { via1 $net $x [expr {$yd - 2.0}] }

# ---------------------------------------------------------------------------
# xrca and xrcb: four segments each, xrca on the p side and xrcb its mirror
# image, a dummy segment outside each. Position 0 is the dummy and 1 the
# outer segment; both ends of a resistor leave from the bottom pads.

proc rx {side p} { return [expr {$side * (14.0 + (4 - $p) * 1.89)}] }
# the end pads' inner edges, as the generator draws them for this length
set ptop [expr {$yr + 17.635}]
set pbot [expr {$yr - 19.74}]
# join the end pads (top 1, bottom 0) of positions a and b
proc padjoin {side a b top} {
    set y0 [expr {$top ? $::ptop : $::pbot}]
    set xa [rx $side $a]
    set xb [rx $side $b]
    if {$xa > $xb} { lassign [list $xb $xa] xa xb }
    rect m1 [expr {$xa + 0.6}] $y0 [expr {$xb - 0.6}] [expr {$y0 + 2.105}]
}
foreach {side outer inner} {-1 sa1 sa2  1 sb1 sb2} {
    for {set p 0} {$p <= 4} {incr p} {
        box values 0 0 0 0
        getcell oc_rseg child 0 0 parent [um [rx $side $p]] [um $yr]
    }
    padjoin $side 1 2 1
    padjoin $side 2 3 0
    padjoin $side 3 4 1
    via1 $outer [rx $side 1] [expr {$pbot + 0.6}]
    via1 $inner [rx $side 4] [expr {$pbot + 1.5}]

    # the dummy and its substrate tap, which runs down to the ring
    set x [expr {[rx $side 0] + $side * 1.9}]
    tap p [expr {$x - 0.085}] [expr {$yr - 19.6}] [expr {$x + 0.085}] [expr {$yr + 19.6}]
    rect m1 [expr {$x - 0.115}] 1.0 [expr {$x + 0.115}] [expr {$yr - 19.6}]
    foreach y0 [list $ptop $pbot] {
        set xa [expr {$side < 0 ? $x : [rx $side 0]}]
        set xb [expr {$side < 0 ? [rx $side 0] : $x}]
        rect m1 $xa $y0 $xb [expr {$y0 + 2.105}]
    }
}

# ---------------------------------------------------------------------------
# vss ring

set ytop [expr {$yr + 21.5}]
tap p -$xring 0.915 $xring 1.085
tap p -$xring [expr {$ytop - 0.085}] $xring [expr {$ytop + 0.085}]
tap p [expr {-$xring - 0.085}] 1.0 [expr {-$xring + 0.085}] $ytop
tap p [expr {$xring - 0.085}] 1.0 [expr {$xring + 0.085}] $ytop

# ---------------------------------------------------------------------------
# Metal2 tracks, via2 onto the buses, metal3 buses

join_tracks

# ---------------------------------------------------------------------------
# Ports

port outp m2 -15.0 [expr {$yi + 5.2}]
port outn m2 15.0 [expr {$yi + 5.2}]
port vcm m2 0.0 [expr {$yi + 6.0}]
port vcmfb m3 [lindex $bus(vcmfb) 0] [expr {$yi + 1.0}]
port ib m2 0.0 [expr {$yt + 7.2}]
port vdd m2 0.0 [expr {$yt + 4.5}]
port vss m1 -$xring [expr {$ytop / 2.0}]

finish opamp_cmfb $out
quit -noprompt
