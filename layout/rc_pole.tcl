# RC pole ahead of A1 from the kit's device generators; writes build/layout/rc_pole.gds (run from the project root)
# device budget: 4 resistor segments with 2 dummies, 12 MIM units

source [file join [file dirname [info script]] paint.tcl]

# Pins, all on metal3 at the cell's edge: inp above and inn below the centre
# line on the left (from the source), outp above and outn below on the right
# (to the A1 core), vss on the bottom edge.

# ---------------------------------------------------------------------------
# Device cells

# R_P segment: half of a side, 5.73 um wide
set lseg 14.565
poly_res rp_seg 5p73 $lseg

# C_P unit: a sixth of a half
set wcap 27.49
mim_cap cp_unit $wcap

load rc_pole -silent
box values 0 0 0 0

# ---------------------------------------------------------------------------
# Heights and widths

# unit geometry as the generator draws it about the unit's centre
set hw [expr {$wcap / 2.0}]
set m3x [expr {$hw + 0.93}]
set m3y [expr {$hw + 0.2}]
set top0 [expr {-$hw - 0.535}]
set top1 [expr {$hw - 0.925}]

set ncol 6
set pitch [expr {2 * $m3x + 0.5}]
set xa0 0.0
set ya [expr {$m3y + 0.6}]
set xw [expr {$xa0 - $m3x}]
set xe [expr {$xa0 + ($ncol - 1) * $pitch + $m3x}]
set ybus0 [expr {2 * $m3y + 0.6 + 0.5}]
set ybus1 [expr {$ybus0 + 1.2}]

# metal3 of another net keeps 1.34 um from a MIM (capm.11)
set rpitch [expr {5.73 + 0.48}]
set xv [expr {$xw - 1.8}]
set xr5 [expr {$xv - 1.6 - 2.865}]
set ypad [expr {$lseg / 2.0 + 1.0}]
set ytap -16.0

# right-hand verticals: outn then outp
set x2 [expr {$xe + 1.4}]
set x1 [expr {$xe + 3.0}]

# ---------------------------------------------------------------------------
# C_P: half A above the centre line (top plate on outp, bottom plate on outn)
# and half B its mirror image below (top plate on outn, bottom plate on
# outp), so that each side carries six bottom plates. Top plates join the
# metal4 bus beyond their row; each row's bottom plates are one metal3 plate.
#
#   A A A A A A
#   B B B B B B

foreach side {1 -1} {
    set yc [expr {$side * $ya}]
    for {set k 0} {$k < $ncol} {incr k} {
        set xc [expr {$xa0 + $k * $pitch}]
        box values 0 0 0 0
        getcell cp_unit child 0 0 parent [um $xc] [um $yc]
        set y0 [expr {$yc + $side * ($hw - 0.195 - 1.0)}]
        set y1 [expr {$side * $ybus0 + $side * 0.2}]
        rect m4 [expr {$xc + $top0}] [expr {min($y0, $y1)}] [expr {$xc + $top1}] [expr {max($y0, $y1)}]
    }
    rect m3 $xw [expr {$yc - $m3y}] $xe [expr {$yc + $m3y}]
}
rect m4 $xv $ybus0 [expr {$x1 + 0.4}] $ybus1
rect m4 $xv -$ybus1 [expr {$x2 + 0.4}] -$ybus0

# outn: bottom bus up to row A's plate
rect m4 [expr {$x2 - 0.4}] -$ybus1 [expr {$x2 + 0.4}] [expr {$ya + 0.4}]
rect m3 [expr {$xe - 0.5}] [expr {$ya - 0.4}] [expr {$x2 + 0.4}] [expr {$ya + 0.4}]
via3 $x2 $ya

# outp: top bus down to row B's plate
set yb [expr {-$ya + 5.0}]
rect m4 [expr {$x1 - 0.4}] [expr {$yb - 0.4}] [expr {$x1 + 0.4}] $ybus1
rect m3 [expr {$xe - 0.5}] [expr {$yb - 0.4}] [expr {$x1 + 0.4}] [expr {$yb + 0.4}]
via3 $x1 $yb

# ---------------------------------------------------------------------------
# R_P: p segments A outside, n segments B inside, a dummy at each end. A
# turns at the bottom and B at the top, so inp and outp leave from the top
# pads and inn and outn from the bottom ones.
#
#   x A B B A x

set plan {x A B B A x}
proc rxpos {k} { return [expr {$::xr5 - (5 - $k) * $::rpitch}] }
foreach name $plan k {0 1 2 3 4 5} {
    set x [rxpos $k]
    box values 0 0 0 0
    getcell rp_seg child 0 0 parent [um $x] 0
    if {$name eq "x"} {
        rect m1 [expr {$x - 2.845}] [expr {$ytap}] [expr {$x - 2.0}] [expr {$ypad}]
    }
}
set xa1 [rxpos 1]
set xb1 [rxpos 2]
set xb2 [rxpos 3]
set xa2 [rxpos 4]

# the turns: A under the bottom pads on metal2, B between the top pads
via1 rpp $xa1 -$ypad
via1 rpp $xa2 -$ypad
rect m2 [expr {$xa1 - 0.2}] [expr {-$ypad - 0.2}] [expr {$xa2 + 0.2}] [expr {-$ypad + 0.2}]
rect m1 $xb1 [expr {$ypad - 0.5}] $xb2 [expr {$ypad + 0.5}]

# ends on metal2 tracks
set ylow -11.5
set xl [expr {[rxpos 0] - 2.865 - 1.2}]
via1 inp $xa1 $ypad
rect m2 $xl [expr {$ypad - 0.2}] [expr {$xa1 + 0.2}] [expr {$ypad + 0.2}]
via1 outp $xa2 $ypad
rect m2 [expr {$xa2 - 0.2}] [expr {$ypad - 0.2}] [expr {$xv + 0.2}] [expr {$ypad + 0.2}]
foreach net {inn outn} x [list $xb1 $xb2] {
    rect m1 [expr {$x - 0.16}] [expr {$ylow}] [expr {$x + 0.16}] [expr {-$ypad}]
    via1 $net $x $ylow
}
rect m2 $xl [expr {$ylow - 0.2}] [expr {$xb1 + 0.2}] [expr {$ylow + 0.2}]
rect m2 [expr {$xb2 - 0.2}] [expr {$ylow - 0.2}] [expr {$xv + 0.2}] [expr {$ylow + 0.2}]

# outp and outn up and down to the buses
via2 $xv $ypad
rect m3 [expr {$xv - 0.4}] [expr {$ypad - 0.4}] [expr {$xv + 0.4}] $ybus1
via3 $xv [expr {$ybus0 + 0.6}]
via2 $xv $ylow
rect m3 [expr {$xv - 0.4}] -$ybus1 [expr {$xv + 0.4}] [expr {$ylow + 0.4}]
via3 $xv [expr {-$ybus0 - 0.6}]

# substrate tap under the resistors, which ties the dummies
set xt0 [expr {[rxpos 0] - 2.845}]
set xt1 [expr {[rxpos 5] + 2.845}]
tap p $xt0 [expr {$ytap - 0.085}] $xt1 [expr {$ytap + 0.085}]

# ---------------------------------------------------------------------------
# Pins

set xm [expr {($xb1 + $xb2) / 2.0}]
via1 vss $xm $ytap
via2 $xm $ytap
rect m3 [expr {$xm - 0.4}] -$ybus1 [expr {$xm + 0.4}] [expr {$ytap + 0.4}]

rect m3 $xl [expr {$ypad - 0.4}] [expr {$xl + 0.8}] [expr {$ypad + 0.4}]
via2 [expr {$xl + 0.4}] $ypad
rect m3 $xl [expr {$ylow - 0.4}] [expr {$xl + 0.8}] [expr {$ylow + 0.4}]
via2 [expr {$xl + 0.4}] $ylow

rect m3 [expr {$x1 - 0.4}] 9.6 [expr {$x1 + 0.4}] 10.4
via3 $x1 10.0
rect m3 [expr {$x2 - 0.4}] [expr {-$ya - 0.4}] [expr {$x1 + 0.4}] [expr {-$ya + 0.4}]
via3 $x2 -$ya

port inp m3 [expr {$xl + 0.4}] $ypad
port inn m3 [expr {$xl + 0.4}] $ylow
port outp m3 $x1 10.0
port outn m3 $x1 -$ya
port vss m3 $xm [expr {-$ybus1 + 0.4}]

finish rc_pole $out
quit -noprompt
