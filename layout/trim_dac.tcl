# Trim DAC from the kit's device generators; writes build/layout/trim_dac.gds (run from the project root)
# finger budget: 241 (151 units, 58 dummies, 16 switches, 16 inverter devices)

source [file join [file dirname [info script]] paint.tcl]

# ---------------------------------------------------------------------------
# Device cells, one finger each, with one gate contact (above an nMOS, below
# a pMOS)

proc cell {name model w l topc botc} {
    load $name -silent
    box values 0 0 0 0
    set p [sky130::sky130_fd_pr__${model}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf 1
    dict set p guard 0
    dict set p topc $topc
    dict set p botc $botc
    sky130::sky130_fd_pr__${model}_draw $p
}

# Magic takes a dot in a cell name as a file suffix, so 0.5 becomes 05.
proc swcell {w} { return trim_dac_sw[string map {. {}} $w] }

cell trim_dac_unit nfet_01v8 1 16 1 0
foreach w {8 4 2 1 0.5} { cell [swcell $w] nfet_01v8 $w 0.15 1 0 }
cell trim_dac_invn nfet_01v8 0.5 0.15 1 0
cell trim_dac_invp pfet_01v8 1 0.15 0 1

load trim_dac -silent
box values 0 0 0 0

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orient child 0 0 parent [um $x] [um $y]
    }
}

# a vertical metal2 line, 0.32 wide
proc vline {x y0 y1} {
    if {$y0 > $y1} { lassign [list $y0 $y1] y1 y0 }
    rect m2 [expr {$x - 0.16}] [expr {$y0 - 0.16}] [expr {$x + 0.16}] [expr {$y1 + 0.16}]
}

# ---------------------------------------------------------------------------
# Floorplan, top down: unit array, buses, switch rows and inverters, d rows.
# A unit placed at (x, y) has its diffusion from y - 0.655 to y + 0.345, its
# gate contact bar from y + 0.505 to y + 0.735, its source strip at x - 8.15
# and its drain strip at x + 8.15.

set pitchx 18.0
set pitchy 1.85
set xring 99.0          ;# vss ring sides, also the outer tap strips
set ybot  -17.6         ;# vss ring bottom
set ysw   -9.0          ;# switch rows
set yout  -10.0         ;# output lines
set yn    -11.93        ;# inverter nMOS
set yp    [expr {$yn + 1.7}]
set ytapn -9.0          ;# inverter n-well tap strip (vdd)

proc colx {c} { return [expr {($c - 5) * $::pitchx}] }
proc rowy {r} { return [expr {$r * $::pitchy}] }

# ---------------------------------------------------------------------------
# Plan, top row first: a to g are bits 0 to 6 (1 to 64 units), R the
# reference diode (23 units), C the rounding unit, x dummies. Every group is
# point-symmetric about the centre R (row 9, column 5), apart from a and C,
# which take the slots just below and above it.

set plan {
    {x x x x x x x x x x x}
    {x f g g f g g e f x x}
    {x R g f R d e g R g x}
    {x g g e d R f g c g x}
    {x R g g R g g f b g x}
    {x f e g f g R g f e x}
    {x R d f g g f c e f x}
    {x g g g g R g f g g x}
    {x d R g f C e R g f x}
    {x g e f g R g f e g x}
    {x f g R e a f g R d x}
    {x g g f g R g g g g x}
    {x f e c f g g f d R x}
    {x e f g R g f g e f x}
    {x g b f g g R g g R x}
    {x g c g f R d e g g x}
    {x g R g e d R f g R x}
    {x x f e g g f g g f x}
    {x x x x x x x x x x x}
}
set nrow [llength $plan]
set ncol [llength [lindex $plan 0]]
array set groupnet {a s0 b s1 c s2 d s3 e s4 f s5 g s6 R ib_dac C sc}

proc letter {r c} { return [lindex $::plan [expr {$::nrow - 1 - $r}] $c] }

foreach g {g f e d c b a R C} {
    set n 0; set sr 0; set sc 0
    for {set r 0} {$r < $nrow} {incr r} {
        for {set c 0} {$c < $ncol} {incr c} {
            if {[letter $r $c] eq $g} { incr n; incr sr $r; incr sc $c }
        }
    }
    puts [format "group %s (%s): %d units, centroid row %.2f column %.2f" $g $groupnet($g) $n [expr {double($sr) / $n}] [expr {double($sc) / $n}]]
}

# ---------------------------------------------------------------------------
# Buses (metal3) below the array; ::reach(net) the x of their via2s

set busnets {ib_dac s6 s5 s4 s3 s2 s1 s0 sc}
array set busy {}
array set reach {}
set k 0
foreach net $busnets {
    set busy($net) [expr {-1.4 - 0.8 * $k}]
    incr k
}

# Column tracks (metal2) run over the gates, on the half of each unit nearer
# the centre, which leaves the bus region under the outer columns free for
# the switches' source drops.
array set trackx {}
for {set c 1} {$c < $ncol - 1} {incr c} {
    set present {}
    for {set r 0} {$r < $nrow} {incr r} {
        set g [letter $r $c]
        if {$g ne "x"} { lappend present $groupnet($g) }
    }
    set side [expr {$c > 5 ? -1 : 1}]
    set k 0
    foreach net $busnets {
        if {$net eq "ib_dac" || $net in $present} {
            set trackx($c|$net) [expr {[colx $c] + $side * (1.0 + 0.7 * $k)}]
            incr k
        }
    }
}

# ::top(c|net) the highest via on each column track
array set top {}
proc hook {c net y} {
    via1 $net $::trackx($c|$net) $y
    if {![info exists ::top($c|$net)] || $y > $::top($c|$net)} { set ::top($c|$net) $y }
}

# ---------------------------------------------------------------------------
# Unit array

for {set r 0} {$r < $nrow} {incr r} {
    for {set c 0} {$c < $ncol} {incr c} {
        set x [colx $c]
        set y [rowy $r]
        set yd [expr {$y - 0.155}]
        set g [letter $r $c]
        place trim_dac_unit $x $y
        # source to the tap strip on its left
        rect m1 [expr {$x - 9.145}] [expr {$yd - 0.2}] [expr {$x - 8.03}] [expr {$yd + 0.2}]
        if {$g eq "x"} {
            # gate to source and drain
            rect m1 [expr {$x - 8.26}] [expr {$y + 0.2}] [expr {$x - 7.9}] [expr {$y + 0.735}]
            rect m1 [expr {$x + 7.9}] [expr {$y + 0.2}] [expr {$x + 8.26}] [expr {$y + 0.735}]
        } else {
            set net $groupnet($g)
            hook $c ib_dac [expr {$y + 0.62}]
            hook $c $net $yd
            rect m1 $trackx($c|$net) [expr {$yd - 0.16}] [expr {$x + 8.26}] [expr {$yd + 0.16}]
        }
    }
}

foreach key [array names top] {
    lassign [split $key |] c net
    set x $trackx($key)
    vline $x $busy($net) $top($key)
    via2 $x $busy($net)
    lappend reach($net) $x
}

# ---------------------------------------------------------------------------
# Switch rows: the outp switches below the left columns and their mirror
# images (outn) below the right ones, largest outermost. Each switch is
# turned so that its source faces the buses and its drain the output line,
# with its gate contact towards the centre. ::pin(net) holds the x of each
# gate drop onto the d rows.

array set pin {}
set row {}
set x0 94.115
set prev 0
foreach {bit w} {6 8 5 4 4 2 3 1 2 0.5 1 0.5 0 0.5 c 0.5} {
    if {$prev} { set x0 [expr {$x0 - ($prev + $w) / 2.0 - 1.0}] }
    set prev $w
    lappend row [list $bit $w $x0]
}

foreach item $row {
    lassign $item bit w x0
    set src [expr {$bit eq "c" ? "sc" : "s$bit"}]
    foreach side {-1 1} {
        if {$bit eq "c"} {
            set gate [expr {$side < 0 ? "calb" : "cal"}]
        } else {
            set gate [expr {$side < 0 ? "d$bit" : "d${bit}b"}]
        }
        place [swcell $w] [expr {$side * $x0}] $ysw [expr {$side < 0 ? 90 : "90h"}]
        # source up to its bus
        set xs [expr {$side * ($x0 + 0.155)}]
        via1 $src $xs [expr {$ysw + 0.22}]
        vline $xs [expr {$ysw + 0.22}] $busy($src)
        via2 $xs $busy($src)
        lappend reach($src) $xs
        # drain down to the output line
        rect m1 [expr {$xs - 0.15}] [expr {$yout - 0.15}] [expr {$xs + 0.15}] [expr {$ysw - 0.2}]
        # gate contact out to its via
        set xa [expr {$side * ($x0 - $w / 2.0 - 0.005)}]
        set xb [expr {$side * ($x0 - $w / 2.0 - 0.61)}]
        rect m1 [expr {min($xa, $xb)}] [expr {$ysw - 0.145}] [expr {max($xa, $xb)}] [expr {$ysw + 0.145}]
        set pin($gate) [expr {$side * ($x0 - $w / 2.0 - 0.45)}]
        via1 $gate $pin($gate) $ysw
    }
}

# output lines; the rounding unit's outp side is its dump to vdd
proc drainx {i} { return [expr {[lindex $::row $i 2] + 0.155}] }
rect m1 [expr {-[drainx 0] - 0.15}] [expr {$yout - 0.15}] [expr {-[drainx end-1] + 0.15}] [expr {$yout + 0.15}]
rect m1 [expr {[drainx end] - 0.15}] [expr {$yout - 0.15}] [expr {[drainx 0] + 0.15}] [expr {$yout + 0.15}]

# ---------------------------------------------------------------------------
# Inverters, centred below the buses: nMOS below, pMOS above in one n-well
# under the vdd tap strip. The cal inverter is the mirror image of the
# others, so that its output (calb) faces the outp side. ::pin(inv|net) holds
# the x of each inverter pin.

set invs {d6 d5 d4 d3 d2 d1 d0 cal}
set yin [expr {$yn + 0.715}]
set i 0
foreach in $invs {
    set x [expr {($i - 3.5) * 2.0}]
    set s [expr {$in eq "cal" ? -1 : 1}]
    set orient [expr {$s > 0 ? "0" : "h"}]
    set outnet ${in}b
    place trim_dac_invn $x $yn $orient
    place trim_dac_invp $x $yp $orient
    # gates joined and out to the input via
    rect m1 [expr {$x - 0.145}] [expr {$yn + 0.255}] [expr {$x + 0.145}] [expr {$yp - 0.525}]
    set pin(inv|$in) [expr {$x - $s * 0.9}]
    rect m1 [expr {min($pin(inv|$in) - 0.16, $x)}] [expr {$yin - 0.16}] [expr {max($pin(inv|$in) + 0.16, $x)}] [expr {$yin + 0.16}]
    via1 $in $pin(inv|$in) $yin
    # drains joined on metal2
    set pin(inv|$outnet) [expr {$x + $s * 0.22}]
    via1 $outnet $pin(inv|$outnet) [expr {$yn - 0.155}]
    via1 $outnet $pin(inv|$outnet) [expr {$yp + 0.18}]
    vline $pin(inv|$outnet) [expr {$yn - 0.155}] [expr {$yp + 0.18}]
    # sources down to the vss ring and up to the tap strip
    set xs [expr {$x - $s * 0.22}]
    rect m1 [expr {$xs - 0.115}] $ybot [expr {$xs + 0.115}] [expr {$yn - 0.3}]
    rect m1 [expr {$xs - 0.115}] [expr {$yp + 0.5}] [expr {$xs + 0.115}] $ytapn
    incr i
}
set xinv [expr {3.5 * 2.0}]
tap n [expr {-$xinv - 1.0}] [expr {$ytapn - 0.085}] [expr {$xinv + 1.0}] [expr {$ytapn + 0.085}]
rect nwell [expr {-$xinv - 1.4}] [expr {$yp - 1.0}] [expr {$xinv + 1.4}] [expr {$ytapn + 0.5}]

# vdd from the tap strip to the rounding unit's dump switch
set xv [expr {-$xinv - 1.8}]
rect m1 [expr {-[drainx end] - 0.15}] [expr {$yout - 0.15}] [expr {$xv + 0.15}] [expr {$yout + 0.15}]
rect m1 [expr {$xv - 0.15}] [expr {$yout - 0.15}] [expr {$xv + 0.15}] [expr {$ytapn + 0.145}]
rect m1 [expr {$xv - 0.15}] [expr {$ytapn - 0.145}] [expr {-$xinv - 0.9}] [expr {$ytapn + 0.145}]

# ---------------------------------------------------------------------------
# d rows (metal3): each bit's row carries d to the left and its complement
# to the right, the cal row calb to the left and cal to the right. The port
# end of each row runs out to the ring.

array set drowy {}
set k 0
foreach in $invs {
    set y [expr {-11.0 - 0.8 * $k}]
    set drowy($in) $y
    if {$in eq "cal"} {
        set left calb; set right cal
    } else {
        set left $in; set right ${in}b
    }
    set xl0 [expr {$in eq "cal" ? $pin($left) - 0.2 : -$xring + 0.5}]
    set xr1 [expr {$in eq "cal" ? $xring - 0.5 : $pin($right) + 0.2}]
    rect m3 $xl0 [expr {$y - 0.2}] [expr {$pin(inv|$left) + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$pin(inv|$right) - 0.2}] [expr {$y - 0.2}] $xr1 [expr {$y + 0.2}]
    foreach net [list $left $right] {
        set ypin [expr {$net in $invs ? $yin : $yn - 0.155}]
        vline $pin($net) $ysw $y
        vline $pin(inv|$net) $ypin $y
        via2 $pin($net) $y
        via2 $pin(inv|$net) $y
    }
    incr k
}

# ---------------------------------------------------------------------------
# Buses

foreach net $busnets {
    set xs [lsort -real $reach($net)]
    set y $busy($net)
    set x0 [expr {$net eq "ib_dac" ? -$xring + 0.5 : [lindex $xs 0] - 0.2}]
    rect m3 $x0 [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.2}]
}

# ---------------------------------------------------------------------------
# Substrate taps: a strip beside every column, the outer two running down to
# the ring's bottom side

set ytop [expr {[rowy [expr {$nrow - 1}]] + 1.385}]
for {set j 0} {$j <= $ncol} {incr j} {
    set x [expr {[colx $j] - 9.0}]
    set y0 [expr {$j == 0 || $j == $ncol ? $ybot : -0.9}]
    tap p [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $ytop
}
tap p -$xring [expr {$ytop - 0.085}] $xring [expr {$ytop + 0.085}]
tap p -$xring [expr {$ybot - 0.085}] $xring [expr {$ybot + 0.085}]

# ---------------------------------------------------------------------------
# Ports

port ib_dac m3 [expr {-$xring + 0.7}] $busy(ib_dac)
foreach net {d0 d1 d2 d3 d4 d5 d6} { port $net m3 [expr {-$xring + 0.7}] $drowy($net) }
port cal m3 [expr {$xring - 0.7}] $drowy(cal)
port outp m1 [expr {-[drainx 0]}] $yout
port outn m1 [drainx 0] $yout
port vdd m1 $xinv $ytapn
port vss m1 -$xring [expr {$ytop / 2.0}]

finish trim_dac $out
quit -noprompt
