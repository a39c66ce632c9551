# Op-amp main amplifier from the kit's device generators; writes build/layout/opamp_main.gds (run from the project root)
# finger budget: 56 transistor fingers (mirror 36, input pair 12, loads 4, output 4, dummies among them), 2 resistors, 2 MIM

source [file join [file dirname [info script]] paint.tcl]

# ---------------------------------------------------------------------------
# Device cells

# unit pMOS of the mirror and the input pair, one finger of 24 um; half
# unit for the bias diode and the pull-ups
mos om_unit pfet_01v8_lvt 24 1 1 {} 12.205 12.435 0.48
mos om_half pfet_01v8_lvt 12 1 1 {} 6.205 6.435 0.48
mos om_load nfet_01v8 12 2 2 {} 6.16 6.39 2.125
mos om_out nfet_01v8_lvt 30 0.5 2 {} 15.16 15.39 0.625
set half(om_unit) 11.7
set half(om_half) 5.7
set half(om_load) 5.7
set half(om_out) 14.7

load om_rz -silent
box values 0 0 0 0
set p [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set p l 3.54
dict set p guard 0
sky130::sky130_fd_pr__res_high_po_1p41_draw $p

# Miller capacitor, square; its wiring follows the side
set wcc 22.59
load om_cc -silent
box values 0 0 0 0
set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w $wcc
dict set p l $wcc
sky130::sky130_fd_pr__cap_mim_m3_1_draw $p

load opamp_main -silent
box values 0 0 0 0

# ---------------------------------------------------------------------------
# Heights and widths

set xring 30.5          ;# centre of the vss ring's sides
set ycap  14.7          ;# Miller capacitors
set yb    54.9          ;# centre of the pair rows and of the nMOS beside them
set yp0   [expr {$yb + 14.0}]
set yp1   [expr {$yb - 14.0}]
set ya1   [expr {$yp0 + 30.0}]
set ya0   [expr {$ya1 + 28.0}]
set xcc   13.5          ;# capacitor centres
set xout  11.0          ;# output devices
set xtap  13.5          ;# substrate tap columns
set xload 17.5          ;# loads and nulling resistors

# metal3 buses: p side at -x, n side at +x, the tail on the centre line
foreach {net x} {outp -22.4 x1 -24.0 ib -25.6 inp -27.2 vdd -28.8
                 outn  22.4 x2  24.0 inn 25.6 vdd 28.8 tail 0.0} {
    lappend bus($net) $x
}

# ---------------------------------------------------------------------------
# Mirror: every pMOS on ib, in one vdd well. T tail (xmt, 7), P outp (xmlp,
# 11), N outn (xmln, 11), B the diode (xmb), U and V the pull-ups (xmup1,
# xmup2), x dummies. Each row is its own mirror image with P and N, and U
# and V, exchanged. The diode and the centroids of T, P and N sit on the
# centre line.

set mirplan {
    {P N T P N T N P B N P T P N T P N}
    {U N P T P N N T P P N T N P V}
}
array set mirnet {T tail P outp N outn B ib U x1 V x2}
foreach g {T P N B U V} {
    set n 0; set sr 0; set sx 0.0
    for {set r 0} {$r < 2} {incr r} {
        set row [lindex $mirplan $r]
        set len [llength $row]
        for {set c 0} {$c < $len} {incr c} {
            if {[lindex $row $c] eq $g} { incr n; incr sr $r; set sx [expr {$sx + $c - ($len - 1) / 2.0}] }
        }
    }
    puts [format "mirror group %s (%s): %d fingers, centroid row %.2f, %.2f columns off the centre line" $g $mirnet($g) $n [expr {double($sr) / $n}] [expr {$sx / $n}]]
}

foreach yc [list $ya0 $ya1] plan $mirplan {
    set sd [tracks $yc {vdd {-5.0 5.0} tail {-8.0 8.0} outp {-1.0 -10.5} outn {1.0 10.5} ib -3.0 x1 -3.0 x2 3.0}]
    set gt [dict create ib [expr {$yc + 13.2}]]
    set row [concat x $plan x]
    set len [llength $row]
    for {set c 0} {$c < $len} {incr c} {
        set x [expr {($c - ($len - 1) / 2.0) * 2.0}]
        set g [lindex $row $c]
        switch $g {
            x { device om_unit $x $yc vdd vdd vdd 1 }
            B - U - V { device om_half $x $yc vdd $mirnet($g) ib }
            default { device om_unit $x $yc vdd $mirnet($g) ib }
        }
    }
}
# well taps: columns at the ends, li strips above and below each row
set ylo [expr {$ya1 - 13.2}]
set yhi [expr {$ya0 + 14.8}]
foreach x {-20.0 20.0} {
    tap_column n $x [expr {$ylo - 0.085}] [expr {$yhi + 0.085}] vdd \
        [list [expr {$ya1 - 5.0}] [expr {$ya1 + 5.0}] [expr {$ya0 - 5.0}] [expr {$ya0 + 5.0}]]
}
foreach y [list $ylo [expr {$ya1 + 14.8}] $yhi] {
    tap n -20.0 [expr {$y - 0.085}] 20.0 [expr {$y + 0.085}] 0
}
rect nwell -20.6 [expr {$ylo - 0.6}] 20.6 [expr {$yhi + 0.6}]

# ---------------------------------------------------------------------------
# Input pair: cross-quad of 24 um fingers, A = xm1 (x1, inp), B = xm2 (x2,
# inn), a dummy at each row end, one n-well tied to the tail.

foreach {yc plan} [list $yp0 {A B B A} $yp1 {B A A B}] {
    set sd [tracks $yc {tail {-8.0 8.0} x1 -4.0 x2 4.0}]
    set gt [dict create inp [expr {$yc + 13.2}] inn [expr {$yc + 14.0}]]
    set row [concat x $plan x]
    for {set c 0} {$c < 6} {incr c} {
        set x [expr {($c - 2.5) * 2.0}]
        switch [lindex $row $c] {
            x { device om_unit $x $yc tail tail tail 1 }
            A { device om_unit $x $yc tail x1 inp }
            B { device om_unit $x $yc tail x2 inn }
        }
    }
}
foreach x {-7.0 7.0} {
    tap_column n $x [expr {$yp1 - 11.9}] [expr {$yp0 + 11.9}] tail \
        [list [expr {$yp1 - 8.0}] [expr {$yp1 + 8.0}] [expr {$yp0 - 8.0}] [expr {$yp0 + 8.0}]]
}
rect nwell -7.6 [expr {$yp1 - 12.6}] 7.6 [expr {$yp0 + 12.6}]

# ---------------------------------------------------------------------------
# Output devices, loads and nulling resistors beside the pair, the n side the
# mirror image of the p side. vcmfb crosses between the loads' gates.

foreach {side first drain plate} {-1 x1 outp zp  1 x2 outn zn} {
    set vss vss[expr {$side < 0 ? ".l" : ".r"}]
    set sd [tracks $yb [list $vss {-12.0 6.0 12.0} $drain {-4.0 4.0} $first {10.0 -5.2}]]
    set gt [dict create $first [expr {$yb + 15.8}] vcmfb [expr {$yb + 16.5}]]
    device om_out [expr {$side * $xout}] $yb $vss $drain $first
    device om_load [expr {$side * $xload}] [expr {$yb + 8.0}] $vss $first vcmfb
    tap_column p [expr {$side * $xtap}] [expr {$yb - 15.0}] [expr {$yb + 15.0}] $vss \
        [list [expr {$yb - 12.0}] [expr {$yb + 6.0}] [expr {$yb + 12.0}]]
    foreach y [list [expr {$yb - 12.0}] [expr {$yb + 6.0}] [expr {$yb + 12.0}]] { via1 $vss [expr {$side * $xring}] $y }

    # nulling resistor: top pad on the first-stage output, bottom pad down to
    # the capacitor's top plate through a via stack. The stack's metal3 must
    # keep 1.34 um from the capacitor.
    set xr [expr {$side * $xload}]
    set yr [expr {$yb - 8.0}]
    box values 0 0 0 0
    getcell om_rz child 0 0 parent [um $xr] [um $yr]
    via1 $first $xr [expr {$yb - 5.2}]
    set ys [expr {$ycap + 14.2}]
    rect m1 [expr {$xr - 0.15}] [expr {$ys - 0.16}] [expr {$xr + 0.15}] [expr {$yr - 2.0}]
    via1 $plate $xr $ys
    via2 $xr $ys
    via3 $xr $ys
    rect m3 [expr {$xr - 0.3}] [expr {$ys - 0.3}] [expr {$xr + 0.3}] [expr {$ys + 0.3}]
    rect m4 [expr {$xr - 0.3}] [expr {$ycap + $wcc / 2.0 - 1.0}] [expr {$xr + 0.3}] [expr {$ys + 0.2}]
}

# ---------------------------------------------------------------------------
# Miller capacitors, mirror images. The output buses end on their bottom
# plates (metal3).

box values 0 0 0 0
getcell om_cc child 0 0 parent [um -$xcc] [um $ycap]
box values 0 0 0 0
getcell om_cc h child 0 0 parent [um $xcc] [um $ycap]

# ---------------------------------------------------------------------------
# vss ring

set ytop [expr {$yhi + 1.8}]
tap p -$xring 0.915 $xring 1.085
tap p -$xring [expr {$ytop - 0.085}] $xring [expr {$ytop + 0.085}]
tap p [expr {-$xring - 0.085}] 1.0 [expr {-$xring + 0.085}] $ytop
tap p [expr {$xring - 0.085}] 1.0 [expr {$xring + 0.085}] $ytop

# ---------------------------------------------------------------------------
# Metal2 tracks, via2 onto the buses, metal3 buses; the output buses run down
# to the Miller capacitors' top-plate straps

set low [expr {$ycap + $wcc / 2.0 - 0.5}]
join_tracks [dict create outp $low outn $low]

# ---------------------------------------------------------------------------
# Ports

foreach net {outp outn inp inn ib vdd} {
    set x [lindex $bus($net) 0]
    port $net m3 $x [lindex [lsort -real $span($net|$x)] 0]
}
port vcmfb m2 0.0 [expr {$yb + 16.5}]
port vss m1 -$xring [expr {$ytop / 2.0}]

finish opamp_main $out
quit -noprompt
