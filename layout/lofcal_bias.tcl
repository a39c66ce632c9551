# Constant-gm bias from the kit's device generators; writes build/layout/lofcal_bias.gds (run from the project root)
# finger budget: 103 transistor fingers (4 of them nMOS dummies), 34 resistor segments with 2 dummies

source [file join [file dirname [info script]] paint.tcl]

# Pins, every one on metal3 at the cell's edge: the I channel sits above and
# the Q channel below in the pair, so the I lines leave at the top and the Q
# lines at the bottom; vbp serves both and runs from edge to edge.
#   top     vbp ib_op1 ib_op2 ib_cm ib_dac en
#   bottom  vbp ib_op1_q ib_op2_q ib_cm_q ib_dac_q
#   left    vdd
#   right   vss

# ---------------------------------------------------------------------------
# Device cells

# beta-multiplier unit: two fingers of 32 um; cascode: eight of 32 um
mos bias_unit pfet_01v8_lvt 32 1 2 {} 16.205 16.435 1.125
mos bias_cas pfet_01v8_lvt 32 0.5 8 {} 16.205 16.435 2.995
# nMOS mirror finger and 10 uA sink: one finger of 8 um, L = 4 um
mos bias_sink nfet_01v8_lvt 8 4 1 {} 4.16 4.39 1.98
# tail reference and DAC sources (A1's tail unit), start-up sense copy
mos bias_tail pfet_01v8_lvt 8 4 4 {} 4.205 4.435 8.415
mos bias_sense pfet_01v8_lvt 8 1 8 {} 4.205 4.435 4.995
foreach cell {bias_unit bias_cas} { set half($cell) 15.5 }
foreach cell {bias_sink bias_tail bias_sense} { set half($cell) 3.6 }

# Start-up and power-down devices have one gate contact, on top. The
# generator then shifts the cell away from that contact, so ::geo keeps the
# shift of the origin above the diffusion centre and the contact's height
# above that centre.
array set geo {}
proc small {name model w l} {
    set nmos [string match n* $model]
    set shift [expr {$nmos ? 0.155 : 0.18}]
    set pad [expr {$w / 2.0 + ($nmos ? 0.275 : 0.32)}]
    set hw [expr {max($l / 2.0 - 0.02, 0.145)}]
    set yc [expr {$pad - $shift}]
    mos $name $model $w $l 1 {botc 0} [expr {$yc - 0.115}] [expr {$yc + 0.115}] $hw
    set ::geo($name) [list $l $shift $pad]
}
small bias_pd_n nfet_01v8 1 0.15
small bias_pd_p1 pfet_01v8 1 0.15
small bias_pd_p2 pfet_01v8 2 0.15
small bias_pull nfet_01v8 0.5 20
small bias_push pfet_01v8 1 1

# one R_B segment, 1.41 um wide, l = 3.6 um; its end pads are metal1
poly_res bias_rseg 1p41 3.6

load lofcal_bias -silent
box values 0 0 0 0

# ---------------------------------------------------------------------------
# Heights (device centres) and widths

set xring 50.5
set yr    8.0           ;# R_B array
set yb2   31.0          ;# beta multiplier, lower row (xm1cas)
set yb1   68.0          ;# beta multiplier, upper row (xm2cas)
set yn2   92.0          ;# nMOS, lower row (Q sinks)
set yn1   103.0         ;# nMOS, upper row (I sinks and xm17)
set yp    114.0         ;# tail reference and DAC sources
set ysm   127.0         ;# start-up and power-down
set ytop  132.0
set xedge [expr {$xring + 0.5}]
set ytopedge [expr {$ytop + 0.5}]
set ybotedge 0.5

# Flank buses (metal3): Q lines and the core's nets on the left, I lines,
# vss and the start-up nets on the right
foreach {net x} {ib_op1_q -38.0 ib_op2_q -39.2 ib_cm_q -40.4 ib_dac_q -41.6 gn -42.8
                 vcas -44.0 d2 -45.2 g1 -46.4 s2 -47.6 vdd -48.8
                 vbp 38.0 ib_op1 39.2 ib_op2 40.4 ib_cm 41.6 ib_dac 42.8 en 44.0
                 x 45.2 enb 46.4 vss 48.8} {
    lappend bus($net) $x
}

# centroid of each letter of a plan (a list of rows)
proc centroids {what plan pitch} {
    foreach letter [lsort -unique [concat {*}$plan]] {
        set n 0; set sx 0.0
        foreach row $plan {
            set c0 [expr {([llength $row] - 1) / 2.0}]
            for {set c 0} {$c < [llength $row]} {incr c} {
                if {[lindex $row $c] eq $letter} { incr n; set sx [expr {$sx + ($c - $c0) * $pitch}] }
            }
        }
        puts [format "%s %s: %d, centroid x %.2f" $what $letter $n [expr {$sx / $n}]]
    }
}

# ---------------------------------------------------------------------------
# Beta multiplier: two rows of ten units, each row three n-well islands
# B B B B | A A | B B B B (A diode unit xm1, well vdd; B K unit xm2, well s2),
# so that the K units' centroid is the diode units'. The cascodes sit in
# islands of their own at the row ends, xm2cas (well d2) right of the upper
# row and xm1cas (well g1) left of the lower one.

set betaplan {
    {B B B B A A B B B B}
    {B B B B A A B B B B}
}
centroids "beta multiplier" $betaplan 1.0

# An island from its left well edge xl: n devices of cell at unit pitch
# between two well taps on the well's net.
proc island {cell n unit xl yc s d g well} {
    lassign $::dev($cell) nf pitch
    set span [expr {2.0 + ($n - 1) * $unit + $nf * $pitch}]
    set left [expr {$xl + 0.48}]
    set right [expr {$left + $span}]
    foreach x [list $left $right] {
        tap_column n $x [expr {$yc - 15.9}] [expr {$yc + 15.9}] $well [dict get $::sd $well]
    }
    for {set i 0} {$i < $n} {incr i} {
        device $cell [expr {$left + 1.0 + $nf / 2.0 * $pitch + $i * $unit}] $yc $s $d $g
    }
    rect nwell $xl [expr {$yc - 16.8}] [expr {$right + 0.48}] [expr {$yc + 16.8}]
}

foreach {yc casnet cas} [list $yb1 gn {24.46 d2 gn vcas d2} $yb2 vcas {-33.74 g1 vcas vcas g1}] {
    set sd [tracks $yc [list vdd -12.0 s2 -6.0 d2 0.0 g1 6.0 $casnet 12.0]]
    set gt [dict create g1 [expr {$yc + 17.2}] vcas [expr {$yc + 18.0}]]
    island bias_unit 4 3.7 -22.86 $yc s2 d2 g1 s2
    island bias_unit 2 3.7 -4.62 $yc vdd g1 g1 vdd
    island bias_unit 4 3.7 6.22 $yc s2 d2 g1 s2
    lassign $cas xl s d g well
    island bias_cas 1 0.0 $xl $yc $s $d $g $well
}

# ---------------------------------------------------------------------------
# nMOS mirror and sinks: one-finger cells, xm4 (A, the diode) and xm3 (B)
# interdigitated about the centre, the seven 10 uA sinks (s) between them and
# a dummy (D) at each row end. A substrate tap strip runs between the rows.

set nplan {
    {D A B s s s s B A D}
    {D B A s s s A B D}
}
centroids "nMOS" $nplan 5.0
array set nnet {A {gn gn} B {vcas gn}}
set sinks [list {ib_op1 ib_op2 ib_cm vbp} {ib_op1_q ib_op2_q ib_cm_q}]

foreach yc [list $yn1 $yn2] row $nplan outs $sinks {
    set sd [tracks $yc [concat {vss -3.15 gn -2.25 vcas -1.35} [join [lmap net $outs dy {-0.45 0.45 1.35 2.25} {
        if {$net eq ""} continue; list $net $dy }]]]]
    set gt [dict create gn [expr {$yc + 5.0}]]
    set c0 [expr {([llength $row] - 1) / 2.0}]
    set k 0
    for {set c 0} {$c < [llength $row]} {incr c} {
        set x [expr {($c - $c0) * 5.0}]
        switch [lindex $row $c] {
            D { device bias_sink $x $yc vss vss vss 1 }
            s { device bias_sink $x $yc vss [lindex $outs $k] gn; incr k }
            default {
                lassign $nnet([lindex $row $c]) d g
                device bias_sink $x $yc vss $d $g
            }
        }
    }
    foreach x [list -$xring $xring] { via1 vss $x [expr {$yc - 3.15}] }
}
foreach x {-25.8 25.8} {
    tap_column p $x [expr {$yn2 - 4.0}] [expr {$yn1 + 4.0}] vss [list [expr {$yn2 - 3.15}] [expr {$yn1 - 3.15}]]
}
tap p -25.8 [expr {($yn1 + $yn2) / 2.0 + 0.5 - 0.085}] 25.8 [expr {($yn1 + $yn2) / 2.0 + 0.5 + 0.085}] 0

# ---------------------------------------------------------------------------
# Tail reference xm18 between the DAC sources xm16q and xm16, then the
# start-up sense copy xm5, one vdd well with a tap between devices

set sd [tracks $yp {vdd -3.15 vbp -2.25 ib_dac -1.35 ib_dac_q -0.45 x 0.45}]
set gt [dict create vbp [expr {$yp + 5.0}] g1 [expr {$yp + 5.8}]]
set x -34.9
tap_column n $x [expr {$yp - 3.9}] [expr {$yp + 3.9}] vdd [dict get $sd vdd]
foreach {cell d g} {bias_tail ib_dac_q vbp  bias_tail vbp vbp  bias_tail ib_dac vbp  bias_sense x g1} {
    lassign $dev($cell) nf pitch
    set xc [expr {$x + 1.0 + $nf / 2.0 * $pitch}]
    device $cell $xc $yp vdd $d $g
    set x [expr {$xc + $nf / 2.0 * $pitch + 1.0}]
    tap_column n $x [expr {$yp - 3.9}] [expr {$yp + 3.9}] vdd [dict get $sd vdd]
}
rect nwell -35.38 [expr {$yp - 5.0}] [expr {$x + 0.48}] [expr {$yp + 5.0}]

# ---------------------------------------------------------------------------
# Start-up and power-down: pMOS in a vdd well on the left, nMOS on the right.
# Source and drain run down on metal1 stubs to the tracks below the row,
# the gates up to the tracks above it.

set low [tracks $ysm {vdd -1.8 vss -2.4 x -3.0 enb -3.6 g1 -4.2 gn -4.8 vbp -5.4}]
set high [tracks $ysm {en 2.2 enb 2.8 x 3.4}]

proc drop {net x y0 y} {
    rect m1 [expr {$x - 0.115}] [expr {min($y0, $y)}] [expr {$x + 0.115}] [expr {max($y0, $y)}]
    via1 $net $x $y
}
proc put_small {cell x y s d g} {
    lassign $::geo($cell) l shift pad
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um [expr {$y + $shift}]]
    foreach net [list $s $d] side {-1 1} {
        drop $net [expr {$x + $side * ($l / 2.0 + 0.145)}] $y [dict get $::low $net]
    }
    drop $g $x [expr {$y + $pad}] [dict get $::high $g]
}

foreach {cell x s d g} {bias_push -18.5 vdd gn x   bias_pd_p2 -16.0 vdd enb en   bias_pd_p2 -13.5 vdd g1 en
                        bias_pd_p1 -11.0 vdd x en  bias_pd_p2 -8.5 vdd vbp en
                        bias_pd_n -2.0 vss enb en  bias_pd_n 0.5 vss gn enb  bias_pull 14.0 vss x en} {
    put_small $cell $x $ysm $s $d $g
}
tap n -21.085 [expr {$ysm - 0.5}] -20.915 [expr {$ysm + 0.5}]
drop vdd -21.0 $ysm [dict get $low vdd]
rect nwell -21.6 [expr {$ysm - 1.7}] -7.4 [expr {$ysm + 2.0}]
foreach x [list -$xring $xring] { via1 vss $x [dict get $low vss] }

# ---------------------------------------------------------------------------
# R_B: 32 segments in one row, positions 1 to 32, four strings of eight
# adjacent segments (vdd at the bottom pad of the first, s2 at the bottom pad
# of the last), a dummy at positions 0 and 33. Neighbours within a string
# meet on metal1, top and bottom pads in turn.

set b1 [expr {$yr - 2.25}]; set b2 [expr {$yr - 3.35}]
proc rx {i} { return [expr {($i - 16.5) * 1.89}] }
for {set i 0} {$i <= 33} {incr i} {
    box values 0 0 0 0
    getcell bias_rseg child 0 0 parent [um [rx $i]] [um $yr]
}
proc padjoin {a b top} {
    rseg_join [rx $a] [rx $b] $::yr $top
}
foreach first {1 9 17 25} {
    via1 vdd [rx $first] $b1
    for {set k 0} {$k < 7} {incr k} {
        padjoin [expr {$first + $k}] [expr {$first + $k + 1}] [expr {1 - $k % 2}]
    }
    via1 s2 [rx [expr {$first + 7}]] $b2
}
# dummies and their substrate taps, which run down to the ring
foreach {i side} {0 -1 33 1} {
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

tap p -$xring 0.915 $xring 1.085
tap p -$xring [expr {$ytop - 0.085}] $xring [expr {$ytop + 0.085}]
tap p [expr {-$xring - 0.085}] 1.0 [expr {-$xring + 0.085}] $ytop
tap p [expr {$xring - 0.085}] 1.0 [expr {$xring + 0.085}] $ytop

# ---------------------------------------------------------------------------
# Metal2 tracks, via2 onto the buses, metal3 buses

join_tracks

# ---------------------------------------------------------------------------
# Pins: each bus runs on to its edge, labelled there

proc edge_pin {net side {y {}}} {
    set x [lindex $::bus($net) 0]
    set ys [lsort -real $::span($net|$x)]
    switch $side {
        top    { rect m3 [expr {$x - 0.4}] [lindex $ys end] [expr {$x + 0.4}] $::ytopedge
                 port $net m3 $x [expr {$::ytopedge - 0.2}] }
        bottom { rect m3 [expr {$x - 0.4}] $::ybotedge [expr {$x + 0.4}] [lindex $ys 0]
                 port $net m3 $x [expr {$::ybotedge + 0.2}] }
        left   { rect m3 -$::xedge [expr {$y - 0.4}] $x [expr {$y + 0.4}]
                 port $net m3 [expr {0.2 - $::xedge}] $y }
        right  { rect m3 $x [expr {$y - 0.4}] $::xedge [expr {$y + 0.4}]
                 port $net m3 [expr {$::xedge - 0.2}] $y }
    }
}
foreach net {vbp ib_op1 ib_op2 ib_cm ib_dac en} { edge_pin $net top }
foreach net {ib_op1_q ib_op2_q ib_cm_q ib_dac_q} { edge_pin $net bottom }
# vbp leaves at both edges, the bus running on from its lowest track
set x [lindex $bus(vbp) 0]
rect m3 [expr {$x - 0.4}] $ybotedge [expr {$x + 0.4}] [lindex [lsort -real $span(vbp|$x)] 0]
port vbp m3 $x [expr {$ybotedge + 0.2}]
edge_pin vdd left [expr {$yp - 3.15}]
edge_pin vss right [expr {$yn1 - 3.15}]

# Internal nets that the testbenches probe by name
foreach net {g1 gn s2 x} {
    set x [lindex $bus($net) 0]
    port $net m3 $x [lindex [lsort -real $span($net|$x)] 0]
}

finish lofcal_bias $out
quit -noprompt
