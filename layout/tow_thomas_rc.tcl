# Tow-Thomas biquad's resistors and capacitors from the kit's device generators; writes build/layout/tow_thomas_rc.gds (run from the project root)
# device budget: 12 resistor segments with 2 dummies, 16 MIM units

source [file join [file dirname [info script]] paint.tcl]

# Pins, all on metal3 at the cell's edge: sp and o1p above and sn and o1n
# below the centre line on the left (op-amp 1), i2p and outp above and i2n
# and outn below on the right (op-amp 2), vss on the bottom edge.

# ---------------------------------------------------------------------------
# Device cells

# resistor segment: half of R_FB, R2 or R_Q
set lseg 85.67
poly_res tt_rseg 2p85 $lseg

# C1 and C2 unit, trimmed for the fringe that the extraction adds
set wcap 22.325
mim_cap tt_cunit $wcap

load tow_thomas_rc -silent
box values 0 0 0 0

# ---------------------------------------------------------------------------
# Heights and widths

# unit geometry as the generator draws it about the unit's centre: the
# bottom plate on metal3 with its via3 strip at the right, the top plate
# under metal4. Every coordinate must sit on the 5 nm grid, because a via
# that rounds below its minimum size is lost in the GDS.
set m3x 12.095
set top0 -11.70
# bus channels of 4.1 um left and 3.0 um right of a column keep metal3 of
# another net 1.34 um from each MIM (capm.11)
set cpitch [expr {2 * $m3x + 7.6}]
set rowpitch 24.6

set rpitch [expr {2.85 + 0.48}]
set ypad [expr {$lseg / 2.0 + 1.0}]

# metal2 tracks above and below the devices, p nets above
array set ytop {o1p 50.2 sp 51.1 o1n 52.0 sn 52.9 i2p 53.8 outp 54.7}
array set ybot {o1n -50.2 sn -51.1 o1p -52.0 sp -52.9 i2n -53.8 outn -54.7}
set ytap -56.5

set xc1 0.0
set xleft [expr {$xc1 - $m3x - 4.1 - 1.2}]
set xr0 [expr {$xc1 + $cpitch + $m3x + 3.0 + 3.5}]
set xc2 [expr {$xr0 + 13 * $rpitch + 1.425 + 1.5 + 4.1 + $m3x}]
set xright [expr {$xc2 + $cpitch + $m3x + 3.0 + 1.2}]

# a vertical bus on metal3 or metal4 at x, past every row of units and onto
# the tracks of net at ys
proc bus_to_tracks {net layer x ys} {
    set reach [expr {1.5 * $::rowpitch}]
    set span [lsort -real [concat $ys -$reach $reach]]
    rect $layer [expr {$x - 0.4}] [expr {[lindex $span 0] - 0.4}] [expr {$x + 0.4}] [expr {[lindex $span end] + 0.4}]
    foreach y $ys {
        via2 $x $y
        # a via3 painted onto a via2 would replace it, so it sits beside it, toward the units
        if {$layer eq "m4"} {
            set yv [expr {$y > 0 ? $y - 0.6 : $y + 0.6}]
            rect m3 [expr {$x - 0.2}] [expr {min($y, $yv) + 0.15}] [expr {$x + 0.2}] [expr {max($y, $yv) - 0.15}]
            via3 $x $yv
        }
        lappend ::reach($net|$y) $x
    }
}

# the track heights of net in the regions listed
proc heights {net regions} {
    set ys {}
    foreach region $regions {
        upvar #0 $region table
        if {[info exists table($net)]} { lappend ys $table($net) }
    }
    return $ys
}

# ---------------------------------------------------------------------------
# C1 and C2: four units a side in two columns, p and n common-centroid.
# Each column has two buses at its left for the top plates (inner on
# metal4, outer on metal3) and two at its right for the bottom plates
# (inner on metal3, outer on metal4); the two columns swap the layers of
# each net so that every net has one bus on each.
#
# The top plate faces the summing node (sp, sn for C1; i2p, i2n for C2) and
# the bottom plate the op-amp output, which drives the bottom plate's
# parasitic to the substrate (about 50 fF), while the summing node carries
# only the top plate. No supply metal crosses C1 or C2, because metal5 would
# couple to the top plate at about 68 aF/um2.
#
#   C1 (A = xc1p, B = xc1n)    C2 (A = xc2p, B = xc2n)
#     A B                        A B
#     B A                        B A
#     B A                        B A
#     A B                        A B

set colplan {{A B B A} {B A A B}}

# per capacitor: A's top and bottom nets, B's top and bottom nets, and the
# track regions that each net's buses reach
set caps [list \
    $xc1 {sn o1p sp o1n} {sn {ytop ybot} o1p {ytop ybot} sp {ytop ybot} o1n {ytop ybot}} \
    $xc2 {i2n outp i2p outn} {i2n ybot outp ytop i2p ytop outn ybot}]

foreach {xbase nets regions} $caps {
    lassign $nets atop abot btop bbot
    for {set col 0} {$col < 2} {incr col} {
        set xc [expr {$xbase + $col * $cpitch}]
        set xl [expr {$xc - $m3x}]
        set xr [expr {$xc + $m3x}]
        # inner top bus, outer top bus, inner bottom bus, outer bottom bus
        if {$col == 0} {
            set chan [list $atop $btop $abot $bbot]
        } else {
            set chan [list $btop $atop $bbot $abot]
        }
        lassign $chan inner_top outer_top inner_bottom outer_bottom
        foreach name [lindex $colplan $col] row {0 1 2 3} {
            set yc [expr {($row - 1.5) * $rowpitch}]
            box values 0 0 0 0
            getcell tt_cunit child 0 0 parent [um $xc] [um $yc]
            set tnet [expr {$name eq "A" ? $atop : $btop}]
            set bnet [expr {$name eq "A" ? $abot : $bbot}]
            # top plate out to the left
            if {$tnet eq $inner_top} {
                rect m4 [expr {$xl - 2.8}] [expr {$yc - 0.4}] [expr {$xc + $top0 + 0.6}] [expr {$yc + 0.4}]
            } else {
                rect m4 [expr {$xl - 1.7}] [expr {$yc - 0.4}] [expr {$xc + $top0 + 0.6}] [expr {$yc + 0.4}]
                via3 [expr {$xl - 1.5}] $yc
                rect m3 [expr {$xl - 4.1}] [expr {$yc - 0.4}] [expr {$xl - 1.3}] [expr {$yc + 0.4}]
            }
            # bottom plate out to the right
            if {$bnet eq $inner_bottom} {
                rect m3 [expr {$xr - 0.5}] [expr {$yc - 0.4}] [expr {$xr + 1.6}] [expr {$yc + 0.4}]
            } else {
                rect m4 [expr {$xr - 0.5}] [expr {$yc - 0.4}] [expr {$xr + 3.0}] [expr {$yc + 0.4}]
            }
        }
        bus_to_tracks $inner_top m4 [expr {$xl - 2.4}] [heights $inner_top [dict get $regions $inner_top]]
        bus_to_tracks $outer_top m3 [expr {$xl - 3.7}] [heights $outer_top [dict get $regions $outer_top]]
        bus_to_tracks $inner_bottom m3 [expr {$xr + 1.2}] [heights $inner_bottom [dict get $regions $inner_bottom]]
        bus_to_tracks $outer_bottom m4 [expr {$xr + 2.6}] [heights $outer_bottom [dict get $regions $outer_bottom]]
    }
}

# ---------------------------------------------------------------------------
# R_Q, R2 and R_FB: two segments each, p and n interleaved in one group a
# resistor, a dummy at each end. The outer pair of a group (capitals for
# the p side) turns at the bottom on metal2 and leaves from the top pads,
# the inner pair turns at the top on metal1 and leaves from the bottom pads.
#
#   x Q q q Q t T T t F f f F x
#
# Q xrqp (o1p to sn), q xrqn (o1n to sp), T xr2p (o1p to i2n), t xr2n (o1n
# to i2p), F xrfp (outp to sp), f xrfn (outn to sn)

set plan {x Q q q Q t T T t F f f F x}
# each group: outer ends (first, last), its turn, inner ends (first, last)
set groups {
    1 {o1p sn} rqp {o1n sp}
    5 {o1n i2p} r2n {o1p i2n}
    9 {outp sp} rfp {outn sn}
}
proc rxpos {k} { return [expr {$::xr0 + $k * $::rpitch}] }

set k 0
foreach name $plan {
    set x [rxpos $k]
    box values 0 0 0 0
    getcell tt_rseg child 0 0 parent [um $x] 0
    if {$name eq "x"} {
        rect m1 [expr {$x - 1.405}] [expr {$ytap}] [expr {$x - 0.6}] [expr {$ypad}]
    }
    incr k
}

foreach {first outer turn inner} $groups {
    set xo0 [rxpos $first]
    set xi0 [rxpos [expr {$first + 1}]]
    set xi1 [rxpos [expr {$first + 2}]]
    set xo1 [rxpos [expr {$first + 3}]]

    # outer pair: turn under the bottom pads, ends up to the top tracks
    via1 $turn $xo0 -$ypad
    via1 $turn $xo1 -$ypad
    foreach net $outer x [list $xo0 $xo1] {
        rect m1 [expr {$x - 0.16}] $ypad [expr {$x + 0.16}] $ytop($net)
        via1 $net $x $ytop($net)
    }

    # inner pair: turn between the top pads, ends down to the bottom tracks
    rect m1 $xi0 [expr {$ypad - 0.5}] $xi1 [expr {$ypad + 0.5}]
    foreach net $inner x [list $xi0 $xi1] {
        rect m1 [expr {$x - 0.16}] $ybot($net) [expr {$x + 0.16}] -$ypad
        via1 $net $x $ybot($net)
    }
}

# substrate tap under the resistors, which ties the dummies
tap p [expr {[rxpos 0] - 1.405}] [expr {$ytap - 0.085}] [expr {[rxpos 13] + 1.405}] [expr {$ytap + 0.085}]

# ---------------------------------------------------------------------------
# Pins

foreach net {sp o1p} { lappend reach($net|$ytop($net)) [expr {$xleft + 0.4}] }
foreach net {sn o1n} { lappend reach($net|$ybot($net)) [expr {$xleft + 0.4}] }
foreach net {i2p outp} { lappend reach($net|$ytop($net)) [expr {$xright - 0.4}] }
foreach net {i2n outn} { lappend reach($net|$ybot($net)) [expr {$xright - 0.4}] }

join_tracks

foreach {net region edge} {sp ytop 0 o1p ytop 0 sn ybot 0 o1n ybot 0 i2p ytop 1 outp ytop 1 i2n ybot 1 outn ybot 1} {
    set y [set ${region}($net)]
    set x0 [expr {$edge ? $xright - 0.8 : $xleft}]
    rect m3 $x0 [expr {$y - 0.2}] [expr {$x0 + 0.8}] [expr {$y + 0.2}]
    via2 [expr {$x0 + 0.4}] $y
    port $net m3 [expr {$x0 + 0.4}] $y
}

set xm [expr {([rxpos 6] + [rxpos 7]) / 2.0}]
via1 vss $xm $ytap
via2 $xm $ytap
rect m3 [expr {$xm - 0.4}] [expr {$ytap - 0.6}] [expr {$xm + 0.4}] [expr {$ytap + 0.4}]
port vss m3 $xm [expr {$ytap - 0.3}]

finish tow_thomas_rc $out
quit -noprompt
